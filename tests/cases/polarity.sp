* csa open-loop polarity test deck
* ---------------------------------------------------------------------------
* polarity.sp    IN to OUT phase at low frequency
* ---------------------------------------------------------------------------

* supplies and reference currents
.param iref = 1.10u
vddp      vddp      0         {vdd}
vddb      vddb      0         {vdd}
iref      vddb      VBN       {iref}
ifb       VFB       0         0.5n

* periphery DAC voltages
vbldac    vbl_dac   0         0.8
rbldac    vbl_dac   VBL       10k
vinj      INJ       0         0.9

* bias cell and amplifier
xbias     VBN VBP VCN VCP VFB vddb 0 csa_bias
xcsa      IN OUT INJ VBL VBP VBN VCN VCP VFB vddp 0 csa
cd        IN        0         200f
cl        OUT       0         20f

* AC drive into IN
iac       0         IN        dc 0 ac 1

* operating-point start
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

* Gmin stepping can end on a false root of the kit's high-value resistors, as in the benches.
.options gminsteps=0 itl1=500

.control
save IN OUT VBL

* operating point, from the nodesets
op
set op_ok = 1
if abs(v(OUT)-v(VBL)) > 0.05 or v(IN) < 0.5 or v(IN) > 1.3
  set op_ok = 0
  echo operating point not found: this run prints no figures
end

* AC sweep and figures at 1 kHz
* The sweep finds its own operating point, with the options left by the retries above.
if $op_ok = 1
  ac dec 5 100 10k
  let h = v(OUT)/v(IN)
  let phase_all_deg = 180/pi*ph(h)
  let gain_all_db = db(h)
  meas ac phase_khz find phase_all_deg at=1k
  meas ac gain_khz find gain_all_db at=1k
  let phase_deg = phase_khz
  let gain_db = gain_khz
  print phase_deg gain_db
end
.endc
.end
