* csa operating-point testbench
* ---------------------------------------------------------------------------
* op.sp    supply current, output baseline and input level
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

.control
save vddp#branch vddb#branch OUT IN VBL
foreach k 0.95 1.0 1.05
  alterparam iref = {1.10e-6*$k}
  reset

  * operating point, from the nodesets
  * The baseline window is 0.2 V: the 500-sample run found good operating points with
  * OUT 50 mV off VBL, while the false roots this check is for sit volts away.
  op
  set op_ok = 1
  if abs(v(OUT)-v(VBL)) > 0.2 or v(IN) < 0.5 or v(IN) > 1.3
    set op_ok = 0
    echo operating point not found: this run prints no figures
  end

  * supply of one pixel and its share of a 64-pixel column
  let idd_ua = (-vddp#branch - vddb#branch/64)*1e6
  if $op_ok = 1
    print idd_ua
  end
  if $k = 1.0 and $op_ok = 1
    let baseline_v = v(OUT)
    let vin_v = v(IN)
    print baseline_v vin_v
  end
end
.endc
.end
