* csa Verilog-A model against the transistor cell
* ---------------------------------------------------------------------------
* va.sp    gain, rise and recovery of model and cell
* ---------------------------------------------------------------------------

* reference current and supplies
.param iref = 1.10u
.param qe   = 4000
vddp    vddp     0   {vdd}
vddb    vddb     0   {vdd}
vddm    vddm     0   {vdd}

* periphery DAC: ideal reference currents, VBL through its 10 kOhm source
iref    vddb     VBN  {iref}
ifb     VFB      0    0.5n
vbldac  vbl_dac  0    0.8
rbldac  vbl_dac  VBL  10k
vinj    INJ      0    0.9

* column bias, pixel and its model on the same bias lines
xbias   VBN VBP VCN VCP VFB vddb 0 csa_bias
xcsa    IN OUT INJ VBL VBP VBN VCN VCP VFB vddp 0 csa
cd      IN       0    200f
cl      OUT      0    20f
ncsa    IN_VA OUT_VA INJ VBL VBP VBN VCN VCP VFB vddm 0 csa_model
cdm     IN_VA    0    200f
clm     OUT_VA   0    20f
.model  csa_model csa_va

* working point
.nodeset v(IN)=0.88 v(OUT)=0.8 v(VBN)=1.13 v(VCN)=1.33 v(VBP)=0.67 v(VCP)=0.47 v(VFB)=1.09
.nodeset v(xcsa.s3)=0.35 v(xcsa.s4)=0.35 v(xcsa.f2)=0.61 v(xcsa.a8)=1.5
.nodeset v(xcsa.ft)=1.48 v(xcsa.fd)=0.35
.nodeset v(IN_VA)=0.866 v(OUT_VA)=0.808

* False-root clamps on the sink sources: the res_xhigh_po body model turns negative past
* about 70 V, and the operating-point search was seen to settle with these nodes at 4e8 V.
vclamp  clamp_v  0    1.2
dclamp3 xcsa.s3  clamp_v  dclamp
dclamp4 xcsa.s4  clamp_v  dclamp
.model  dclamp   d    is=1e-18

.options gminsteps=0 itl1=500
.options klu

* detector: qe electrons in 1 ns from 20 ns into cell and model
iq      IN       0    pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
iqm     IN_VA    0    pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)

.control
save OUT OUT_VA VBL IN IN_VA vddp#branch vddm#branch
set wr_singlescale
set wr_vecnames

* 4 ke-: gain and rise as in the pulse bench; supply, baseline and IN before the charge
alterparam qe = 4000
reset
tran 0.1n 6u 0 2n
let qc = 4000*1.602176634e-19
* measure: va gain and rise
meas tran base_v find v(OUT) at=19n
meas tran peak_v max v(OUT) from=20n to=420n
meas tran base_va_v find v(OUT_VA) at=19n
meas tran peak_va_v max v(OUT_VA) from=20n to=420n
let amp_v = peak_v - base_v
let amp_va_v = peak_va_v - base_va_v
meas tran t10_s when v(OUT)=base_v+0.1*amp_v rise=1
meas tran t90_s when v(OUT)=base_v+0.9*amp_v rise=1
meas tran t10_va_s when v(OUT_VA)=base_va_v+0.1*amp_va_v rise=1
meas tran t90_va_s when v(OUT_VA)=base_va_v+0.9*amp_va_v rise=1
let cell_gain_mv_per_fc = amp_v*1e3/(qc*1e15)
let model_gain_mv_per_fc = amp_va_v*1e3/(qc*1e15)
let cell_rise_ns = (t90_s - t10_s)*1e9
let model_rise_ns = (t90_va_s - t10_va_s)*1e9
let gain_err_pct = 100*abs(model_gain_mv_per_fc - cell_gain_mv_per_fc)/cell_gain_mv_per_fc
let rise_err_pct = 100*abs(model_rise_ns - cell_rise_ns)/cell_rise_ns
* end measure
meas tran idd_cell_a find i(vddp) at=19n
meas tran idd_model_a find i(vddm) at=19n
meas tran vbl_v find v(VBL) at=19n
meas tran cell_in_v find v(IN) at=19n
let cell_idd_ua = -idd_cell_a*1e6
let model_idd_ua = -idd_model_a*1e6
let cell_offset_mv = (base_v - vbl_v)*1e3
let model_offset_mv = (base_va_v - vbl_v)*1e3
print cell_gain_mv_per_fc model_gain_mv_per_fc gain_err_pct
print cell_rise_ns model_rise_ns rise_err_pct
print cell_idd_ua model_idd_ua cell_offset_mv model_offset_mv cell_in_v
wrdata out_4ke.txt v(OUT) v(OUT_VA)

* 20 ke-: time over 10 mV
alterparam qe = 20000
reset
tran 0.1n 20u 0 2n
* measure: va recovery
meas tran base_v find v(OUT) at=19n
meas tran base_va_v find v(OUT_VA) at=19n
meas tran t_up_s when v(OUT)=base_v+0.01 rise=1
meas tran t_down_s when v(OUT)=base_v+0.01 fall=1
meas tran t_up_va_s when v(OUT_VA)=base_va_v+0.01 rise=1
meas tran t_down_va_s when v(OUT_VA)=base_va_v+0.01 fall=1
let cell_recovery_us = (t_down_s - t_up_s)*1e6
let model_recovery_us = (t_down_va_s - t_up_va_s)*1e6
let recovery_err_pct = 100*abs(model_recovery_us - cell_recovery_us)/cell_recovery_us
* end measure
print cell_recovery_us model_recovery_us recovery_err_pct
wrdata out_20ke.txt v(OUT) v(OUT_VA)
.endc
.end
