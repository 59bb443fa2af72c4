* csa 55Fe-equivalent calibration testbench
* ---------------------------------------------------------------------------
* fe55.sp    injection capacitance: 1619 e- calibration against AC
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
vinj    INJ      0    pwl(0 0.9 20n 0.9 21n {0.9-vstep}) ac 1

* AC holds for the AC run: 1 uF from IN and from OUT each to a source of AC 0, so the
* operating point stays as it is. OUT is held as well: the string couples into the inner plates
* of Cf, and a free OUT returns that charge through Cf, where the loop's output would absorb it.
.param hold_f = 0
chold_in   IN        hold_in   {hold_f}
vhold_in   hold_in   0         0 ac 0
chold_out  OUT       hold_out  {hold_f}
vhold_out  hold_out  0         0 ac 0

.control
save OUT vinj#branch vhold_in#branch

* calibration: an ideal 1619 e- charge, then a 100 mV INJ step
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
let fe55_amplitude_mv = (peak_v - base_v)*1e3
set op_calibration = $op_ok
if $op_ok = 1
  print fe55_amplitude_mv
end
set fe55_amplitude = "$&fe55_amplitude_mv"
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
let step_mv = (peak_v - base_v)*1e3
if $op_ok = 1
  print step_mv
end
* measure: calibration
let cinj_cal_f = 1619*1.602176634e-19*step_mv/($fe55_amplitude*0.1)
* end measure
if $op_ok = 0
  set op_calibration = 0
end
print cinj_cal_f
set cinj_cal = "$&cinj_cal_f"

* the same capacitor by AC: the current into a held IN over 2 pi f V at 1 MHz
alterparam vstep = 0
* measure: injection capacitance
alterparam hold_f = 1u
reset
ac lin 1 1e6 1e6
let cinj_ac_f = abs(imag(vhold_in#branch))/(2*pi*1e6)
let cinj_err_signed_pct = 100*($cinj_cal - cinj_ac_f)/cinj_ac_f
let cinj_err_pct = abs(cinj_err_signed_pct)
* The current into INJ also charges the parasitics of INJ and of the inner plates to VSS.
* That charge never reaches IN, so the calibration is not judged against it.
let cinj_inj_side_f = abs(imag(vinj#branch))/(2*pi*1e6)
* end measure
if $op_calibration = 1
  print cinj_ac_f
  print cinj_inj_side_f
  print cinj_err_signed_pct
  print cinj_err_pct
end
.endc
.end
