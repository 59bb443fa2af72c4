* csa.va alone test deck
* ---------------------------------------------------------------------------
* va_alone.sp    the Verilog-A model with ideal bias and charge
* ---------------------------------------------------------------------------
.param qe = 4000

* supplies and bias lines
vdd    vdd      0      1.8
vbl    VBL      0      0.8
vinj   INJ      0      0.9
vbp    VBP      0      0.67
vbn    VBN      0      1.13
vcn    VCN      0      1.33
vcp    VCP      0      0.47
vfb    VFB      0      1.09

* model, detector and load
nva    IN OUT INJ VBL VBP VBN VCN VCP VFB vdd 0 csa_model
.model csa_model csa_va
cd     IN       0      200f
cl     OUT      0      20f
iq     IN       0      pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
.options rshunt=1e12 reltol=1e-4 abstol=1e-14
