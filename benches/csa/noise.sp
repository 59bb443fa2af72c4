* csa bench noise: equivalent noise charge at Cd = 200 fF under CR-RC shaping, tau = 100 ns
* .noise at OUT; the control script weights the output noise density by |H|^2 of an ideal CR-RC,
* H = s tau/(1+s tau)^2, integrates it, and divides by the CR-RC peak for one electron, taken from
* a transient of the same cell through the same ideal CR-RC (noiseless resistors), so the
* feedback's ballistic deficit is counted. The VREF and VBL DAC voltages come through their
* stated 10 kOhm source resistance, whose noise counts. IREF at nominal and at -5% and +5%.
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
iq IN 0 dc 0 ac 1 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
* ideal CR-RC, tau = 100 ns, after OUT (bench only; noiseless)
ecr1 cra 0 OUT 0 1
ccr1 cra crb 1p
rcr1 crb 0 100k noisy=0
ecr2 crc 0 crb 0 1
rcr2 crc crd 100k noisy=0
ccr2 crd 0 1p
.control
save OUT crd VBL
foreach k 0.95 1.0 1.05
  alterparam iref = {1.15e-6*$k}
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
* .noise finds its own operating point; its result stands only where the charge-to-OUT
* transimpedance at 1 MHz gives an effective feedback capacitance of 6 to 16 fF (the working
* point); otherwise the analysis is repeated with gmin stepping, then without the first iteration
  set noise_ok = 0
  foreach attempt 1 2 3
    if $noise_ok = 0
      if $attempt = 2
        option gminsteps=20
      end
      if $attempt = 3
        option noopiter
      end
      noise v(OUT) iq dec 40 100 1e9 1
      setplot previous
      let cf_eff_f = inoise_spectrum[160]/(2*pi*frequency[160]*onoise_spectrum[160])
      if cf_eff_f > 6e-15 and cf_eff_f < 16e-15
        set noise_ok = 1
      end
    end
  end
  if $noise_ok = 0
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
  tran 0.5n 1020n 0 2n
  meas tran sh_base_v find v(crd) at=19n
  meas tran base_v find v(OUT) at=19n
  meas tran vbl_v find v(VBL) at=19n
  if abs(base_v - vbl_v) > 0.05
    set op_ok = 0
  end
  meas tran sh_peak_v max v(crd) from=20n to=1020n
  let peak_v_per_e = (sh_peak_v - sh_base_v)/4000
* measure: enc, the ratio
  let enc_e = $vn_v_text/peak_v_per_e
* end measure
  if $op_ok = 1
    print enc_e
  end
end
.endc
.end
