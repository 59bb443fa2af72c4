* csa bench pulse: charge gain at 4 ke- and 10 ke-, 10-90% rise time at 4 ke-
* An ideal detector charge (electrons: the charge leaves IN) as a 1 ns current pulse into
* Cd = 200 fF, each charge its own short transient with a 2 ns maximum step. The reference
* current IREF is run at its nominal value and at its stated tolerance limits (-5%, +5%).
.param iref = 1.15u
.param qe = 4000
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
iref vddb VBN {iref}
ifb VFB 0 0.5n
vrefdac vref_dac 0 0.4
rrefdac vref_dac VREFIN 10k
vbldac vbl_dac 0 0.8
rbldac vbl_dac VBL 10k
vinj INJ 0 0.9
xbias VBN VBP VCN VCP VFB VREFIN VREF vddb 0 csa_bias
xcsa IN OUT INJ VREF VBL VBP VBN VCN VCP VFB vddp 0 csa
cd IN 0 200f
cl OUT 0 20f
* start the operating-point search near the working point (IN at VREF, OUT at VBL, the bias lines
* and the csa's inner nodes at their typical values)
.nodeset v(IN)=0.4 v(OUT)=0.8 v(VBN)=1.13 v(VCN)=1.13 v(VBP)=0.58 v(VCP)=0.47 v(VFB)=1.09 v(VREF)=0.4
.nodeset v(xcsa.s3)=0.32 v(xcsa.s4)=0.32 v(xcsa.f1)=0.45 v(xcsa.f2)=0.45 v(xcsa.tail)=1.33
.nodeset v(xcsa.c1)=0.75 v(xcsa.a7)=1.5 v(xcsa.a8)=1.5 v(xcsa.ft)=1.54 v(xcsa.fd)=0.38
* no gmin stepping: the kit's res_xhigh_po body resistance falls with voltage and turns negative
* at tens of volts, and gmin stepping was seen to end on such a false root (a sink node at 4e8 V);
* source stepping finds the working point
.options gminsteps=0
* detector: qe electrons in 1 ns starting at 20 ns
iq IN 0 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
.control
save OUT VBL
foreach k 0.95 1.0 1.05
  alterparam iref = {1.15e-6*$k}
  foreach q 4000 10000
    alterparam qe = $q
    reset
    * operating point: source stepping first (see .options); where it ends away from the working
    * point (IN over 50 mV from VREF, or OUT over 50 mV from VBL) it is sought again with gmin
    * stepping, then without the first direct iteration; a point that is still off voids the figures
    op
    if abs(v(IN)-v(VREF)) > 0.05 or abs(v(OUT)-v(VBL)) > 0.05
      option gminsteps=20
      op
    end
    if abs(v(IN)-v(VREF)) > 0.05 or abs(v(OUT)-v(VBL)) > 0.05
      option noopiter
      op
    end
    set op_ok = 1
    if abs(v(IN)-v(VREF)) > 0.05 or abs(v(OUT)-v(VBL)) > 0.05
      set op_ok = 0
      echo operating point not found: this run prints no figures
    end
    tran 0.1n 420n 0 2n
    let qc = $q*1.602176634e-19
* measure: gain (amplitude of OUT above its baseline before the charge, per fC)
    meas tran base_v find v(OUT) at=19n
    meas tran peak_v max v(OUT) from=20n to=420n
    let amp_v = peak_v - base_v
    let gain_mv_per_fc = amp_v*1e3/(qc*1e15)
* end measure
    meas tran vbl_v find v(VBL) at=19n
    if abs(base_v - vbl_v) > 0.05
      set op_ok = 0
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
