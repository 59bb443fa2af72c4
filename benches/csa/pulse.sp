* csa pulse testbench
* ---------------------------------------------------------------------------
* pulse.sp    charge gain and rise time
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

* KLU solves the R+C extracted bias cell in about half the time of the default
* solver. The noise bench keeps the default, because ngspice runs no .noise under KLU.
.options klu

* detector: qe electrons in 1 ns from 20 ns; electrons leave IN
iq      IN       0    pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)

.control
save OUT VBL IN
foreach k 0.95 1.0 1.05
  alterparam iref = {1.10e-6*$k}
  foreach q 4000 10000
    alterparam qe = $q
    reset

    * One event, 2 ns maximum step. The transient finds its own operating point from
    * the nodesets: run after an op, its first iteration was seen to fail at sf_cold
    * and source stepping to end on the false root.
    tran 0.1n 420n 0 2n
    let qc = $q*1.602176634e-19
* measure: gain (amplitude of OUT above its baseline before the charge, per fC)
    meas tran base_v find v(OUT) at=19n
    meas tran peak_v max v(OUT) from=20n to=420n
    let amp_v = peak_v - base_v
    let gain_mv_per_fc = amp_v*1e3/(qc*1e15)
* end measure
    meas tran vbl_v find v(VBL) at=19n
    meas tran vin_v find v(IN) at=19n
    * The baseline window is 0.2 V: mismatch samples sit up to 50 mV off VBL.
    set op_ok = 1
    if abs(base_v - vbl_v) > 0.2 or vin_v < 0.5 or vin_v > 1.3
      set op_ok = 0
      echo transient away from the working point: this run prints no figures
    end
    if $op_ok = 1
      print gain_mv_per_fc
    end
    if $q = 4000 and $op_ok = 1
* measure: rise (10-90% of the amplitude, on the first rising edge)
      meas tran t10_s when v(OUT)=base_v+0.1*amp_v rise=1
      meas tran t90_s when v(OUT)=base_v+0.9*amp_v rise=1
      let rise_ns = (t90_s - t10_s)*1e9
* end measure
      print rise_ns
    end
  end
end
.endc
.end
