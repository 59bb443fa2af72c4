* csa noise testbench
* ---------------------------------------------------------------------------
* noise.sp    equivalent noise charge under CR-RC, tau = 100 ns
* ---------------------------------------------------------------------------

* reference current and supplies
.param iref = 1.10u
.param qe   = 4000
vddp    vddp     0   {vdd}
vddb    vddb     0   {vdd}

* periphery DAC: ideal reference currents, VBL through its 10 kOhm source
iref    vddb     VBN  {iref}
ifb     VFB      0    0.5n
vbldac  vbl_dac  0    0.8
rbldac  vbl_dac  VBL  10k
vinj    INJ      0    0.9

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

* detector: AC unit current, and qe electrons in 1 ns for the shaper's peak
iq      IN       0    dc 0 ac 1 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)

* Body noise of the sink degeneration resistors. ngspice gives the res_xhigh_po body, a
* voltage-dependent element, no noise, so each is stood in for by a noisy resistor of the
* body's value in parallel with a noiseless negative one: no DC or AC conductance, only the
* noise current 4kT/R. The value comes from a replica unit at this corner, fed the sinks'
* current, before the .noise.
.param rbody3 = 80k
.param rbody4 = 80k
xrrep   rrep     0    0    sky130_fd_pr__res_xhigh_po_0p35 l=10.5 mult=1 m=1
irep    0        rrep 4.4u
rnb3    xcsa.s3  0    {rbody3}
rnc3    xcsa.s3  0    {-rbody3} noisy=0
rnb4    xcsa.s4  0    {rbody4}
rnc4    xcsa.s4  0    {-rbody4} noisy=0

* ideal CR-RC after OUT, tau = 100 ns, noiseless
ecr1    cra      0    OUT  0  1
ccr1    cra      crb  1p
rcr1    crb      0    100k noisy=0
ecr2    crc      0    crb  0  1
rcr2    crc      crd  100k noisy=0
ccr2    crd      0    1p

.control
save OUT crd VBL IN rrep
foreach k 0.95 1.0 1.05
  alterparam iref = {1.10e-6*$k}
  reset

  * transient first, from the nodesets
* measure: peak (CR-RC output peak for one electron)
  tran 0.5n 420n 0 2n
  meas tran sh_base_v find v(crd) at=19n
  meas tran sh_peak_v max v(crd) from=20n to=420n
  let peak_v_per_e = (sh_peak_v - sh_base_v)/4000
  set peak_text = "$&peak_v_per_e"
* end measure
  meas tran base_v find v(OUT) at=19n
  meas tran vbl_v find v(VBL) at=19n
  meas tran vin_v find v(IN) at=19n
  meas tran rrep_v find v(rrep) at=19n
  * The baseline window is 0.2 V: mismatch samples sit up to 50 mV off VBL.
  set op_ok = 1
  if abs(base_v - vbl_v) > 0.2 or vin_v < 0.5 or vin_v > 1.3
    set op_ok = 0
    echo transient away from the working point: this run prints no figures
  end

  * sink resistor bodies, from the replica
  let rbody_ohm = rrep_v/4.4e-6
  alterparam rbody3 = $&rbody_ohm
  alterparam rbody4 = $&rbody_ohm

  * .noise on a fresh load, held to the working point: the charge-to-OUT
  * transimpedance at 1 MHz must give an effective feedback capacitance of 6 to 16 fF
  reset
  noise v(OUT) iq dec 20 1e3 1e9 1
  setplot previous
  let cf_eff_f = inoise_spectrum[60]/(2*pi*frequency[60]*onoise_spectrum[60])
  if cf_eff_f < 6e-15 or cf_eff_f > 16e-15
    set op_ok = 0
    echo noise analysis away from the working point: this run prints no figures
  end

* measure: enc (CR-RC weighted output noise over the shaper's peak for one electron)
  let tau_s = 100e-9
  let wt = (2*pi*frequency*tau_s)^2/(1+(2*pi*frequency*tau_s)^2)^2
  let vn2 = integ(onoise_spectrum^2*wt)
  let nlast = length(vn2) - 1
  let vn_v = sqrt(vn2[nlast])
  set vn_v_text = "$&vn_v"
* end measure
* measure: enc, the ratio
  let enc_e = $vn_v_text/$peak_text
* end measure
  if $op_ok = 1
    print enc_e
  end
end
.endc
.end
