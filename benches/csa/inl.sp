* csa integral non-linearity testbench
* ---------------------------------------------------------------------------
* inl.sp    injection calibration, INL and recovery over 0.5 to 20 ke-
* ---------------------------------------------------------------------------

* reference current and supplies
.param iref = 1.10u
vddp    vddp     0   {vdd}
vddb    vddb     0   {vdd}

* periphery DAC: ideal reference currents, VBL through its 10 kOhm source
iref    vddb     VBN  {iref}
ifb     VFB      0    0.5n
vbldac  vbl_dac  0    0.8
rbldac  vbl_dac  VBL  10k

* column bias and pixel
xbias   VBN VBP VCN VCP VFB vddb 0 csa_bias
xcsa    IN OUT INJ VBL VBP VBN VCN VCP VFB vddp 0 csa
cd      IN       0    200f
cl      OUT      0    20f

* working point
.nodeset v(IN)=0.88 v(OUT)=0.8 v(VBN)=1.13 v(VCN)=1.33 v(VBP)=0.67 v(VCP)=0.47 v(VFB)=1.09
.nodeset v(xcsa.s3)=0.35 v(xcsa.s4)=0.35 v(xcsa.f2)=0.61 v(xcsa.a8)=1.5
.nodeset v(xcsa.ft)=1.48 v(xcsa.fd)=0.35

* False-root clamps on the sink sources: the res_xhigh_po body model turns negative past
* about 70 V, and the operating-point search was seen to settle with these nodes at 4e8 V.
* Reverse-biased by about 0.9 V in operation, each diode carries about 1e-18 A.
vclamp  clamp_v  0    1.2
dclamp3 xcsa.s3  clamp_v  dclamp
dclamp4 xcsa.s4  clamp_v  dclamp
.model  dclamp   d    is=1e-18

* Gmin stepping is turned off, and the operating point may take up to 500 Newton
* iterations from the nodesets.
.options gminsteps=0 itl1=500

* KLU solves the R+C extracted bias cell in about half the time of the default
* solver. The noise bench keeps the default, because ngspice runs no .noise under KLU.
.options klu

* detector: qe electrons in 1 ns from 20 ns; electrons leave IN
.param qe    = 0
iq      IN       0    pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)

* test pulse: INJ steps down by vstep from its DC level at 20 ns, in 1 ns
.param vstep = 0
vinj    INJ      0    pwl(0 0.9 20n 0.9 21n {0.9-vstep})

.control
save OUT

* calibration: an ideal 1619 e- charge, then a 100 mV INJ step
* Each transient finds its own operating point from the nodesets, as in the pulse bench.
alterparam qe = 1619
alterparam vstep = 0
reset
tran 0.1n 420n 0 2n
meas tran base_v find v(OUT) at=19n
set op_ok = 1
if abs(base_v - 0.8) > 0.2
  set op_ok = 0
  echo transient away from the working point: this run prints no figures
end
meas tran peak_v max v(OUT) from=20n to=420n
let cal_charge_mv = (peak_v - base_v)*1e3
set op_calibration = $op_ok
if $op_ok = 1
  print cal_charge_mv
end
set cal_charge = "$&cal_charge_mv"
alterparam qe = 0
alterparam vstep = 0.1
reset
tran 0.1n 420n 0 2n
meas tran base_v find v(OUT) at=19n
set op_ok = 1
if abs(base_v - 0.8) > 0.2
  set op_ok = 0
  echo transient away from the working point: this run prints no figures
end
meas tran peak_v max v(OUT) from=20n to=420n
let cal_step_mv = (peak_v - base_v)*1e3
if $op_ok = 1
  print cal_step_mv
end
* measure: calibration
let cinj_f = 1619*1.602176634e-19*cal_step_mv/($cal_charge*0.1)
* end measure
* Without a good calibration cinj stays unset, and the first step fails the run.
if $op_ok = 1 and $op_calibration = 1
  print cinj_f
  set cinj = "$&cinj_f"
end

* amplitudes: INJ steps for 0.5 to 20 ke- by this corner's calibration
foreach q 500 1000 2000 4000 8000 12000 16000 20000
  let step_v = $q*1.602176634e-19/$cinj
  alterparam vstep = $&step_v
  reset
  tran 0.1n 420n 0 2n
  meas tran base_v find v(OUT) at=19n
  set op_ok = 1
  if abs(base_v - 0.8) > 0.2
    set op_ok = 0
    echo transient away from the working point: this run prints no figures
  end
  meas tran peak_v max v(OUT) from=20n to=420n
  let amp_mv_q$q = (peak_v - base_v)*1e3
  if $op_ok = 1
    print amp_mv_q$q
  end
end

* recovery: time over a 10 mV threshold for 2 to 20 ke-
* Small charges decay exponentially through the feedback pair's conductance (3.3 us for
* 2 ke- at tt), large ones at nearly constant current (10.3 us for 20 ke-). Each run lasts
* 6 us plus the charge over 0.25 nA, so that the discharge ends within it.
foreach q 2000 4000 8000 12000 16000 20000
  let step_v = $q*1.602176634e-19/$cinj
  let end_s = 6e-6 + $q*1.602176634e-19/0.25e-9
  alterparam vstep = $&step_v
  reset
  tran 1n $&end_s 0 20n
  meas tran base_v find v(OUT) at=19n
  set op_ok = 1
  if abs(base_v - 0.8) > 0.2
    set op_ok = 0
    echo transient away from the working point: this run prints no figures
  end
* measure: recovery
  meas tran up_s when v(OUT)=base_v+0.01 rise=1
  meas tran down_s when v(OUT)=base_v+0.01 fall=1
  let recovery_ns_q$q = (down_s - up_s)*1e9
* end measure
  if $op_ok = 1
    print recovery_ns_q$q
  end
end
.endc
.end
