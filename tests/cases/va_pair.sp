* va pair test deck
* ---------------------------------------------------------------------------
* va_pair.sp    two ideal RC steps as cell and model
* ---------------------------------------------------------------------------
.param rcell  = 100k
.param rmodel = 100k
.param cc     = 200f
.param dcell  = 0.064
.param dmodel = 0.064

* steps from 0.8 V at 20 ns
vcell  in_cell  0      pwl(0 0.8 20n 0.8 20.001n {0.8+dcell})
rcell  in_cell  OUT    {rcell}
ccell  OUT      0      {cc}
vmodel in_model 0      pwl(0 0.8 20n 0.8 20.001n {0.8+dmodel})
rmodel in_model OUT_VA {rmodel}
cmodel OUT_VA   0      {cc}
