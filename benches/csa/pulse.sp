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
vbldac vbl_dac 0 0.7
rbldac vbl_dac VBL 10k
vinj INJ 0 0.9
xbias VBN VBP VCN VCP VFB VREFIN VREF vddb 0 csa_bias
xcsa IN OUT INJ VREF VBL VBP VBN VCN VCP VFB vddp 0 csa
cd IN 0 200f
cl OUT 0 20f
* detector: qe electrons in 1 ns starting at 20 ns
iq IN 0 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
.control
save OUT
foreach k 0.95 1.0 1.05
  alterparam iref = {1.15e-6*$k}
  foreach q 4000 10000
    alterparam qe = $q
    reset
    tran 0.1n 420n 0 2n
    let qc = $q*1.602176634e-19
* measure: gain (amplitude of OUT above its baseline before the charge, per fC)
    meas tran base_v find v(OUT) at=19n
    meas tran peak_v max v(OUT) from=20n to=420n
    let amp_v = peak_v - base_v
    let gain_mv_per_fc = amp_v*1e3/(qc*1e15)
* end measure
    print gain_mv_per_fc
    if $q = 4000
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
