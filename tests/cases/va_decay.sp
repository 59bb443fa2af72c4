* va decay test deck
* ---------------------------------------------------------------------------
* va_decay.sp    charge into parallel RC as cell and model
* ---------------------------------------------------------------------------
.param rcell  = 1meg
.param rmodel = 1meg
.param cc     = 1p
.param qq     = 0.3p

* qq in 1 ns from 20 ns, on 0.8 V
vbase  base     0      0.8
icell  base     OUT    pwl(0 0 20n 0 20.001n {qq/1n} 21n {qq/1n} 21.001n 0)
rcell  OUT      base   {rcell}
ccell  OUT      base   {cc}
imodel base     OUT_VA pwl(0 0 20n 0 20.001n {qq/1n} 21n {qq/1n} 21.001n 0)
rmodel OUT_VA   base   {rmodel}
cmodel OUT_VA   base   {cc}
