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
vbldac vbl_dac 0 0.7
rbldac vbl_dac VBL 10k
vinj INJ 0 0.9
xbias VBN VBP VCN VCP VFB VREFIN VREF vddb 0 csa_bias
xcsa IN OUT INJ VREF VBL VBP VBN VCN VCP VFB vddp 0 csa
cd IN 0 200f
cl OUT 0 20f
iq IN 0 dc 0 ac 1 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)
* ideal CR-RC, tau = 100 ns, after OUT (bench only; noiseless)
ecr1 cra 0 OUT 0 1
ccr1 cra crb 1p
rcr1 crb 0 100k noisy=0
ecr2 crc 0 crb 0 1
rcr2 crc crd 100k noisy=0
ccr2 crd 0 1p
.control
save OUT crd
foreach k 0.95 1.0 1.05
  alterparam iref = {1.15e-6*$k}
  reset
  tran 0.5n 1020n 0 2n
  meas tran sh_base_v find v(crd) at=19n
  meas tran sh_peak_v max v(crd) from=20n to=1020n
  let peak_v_per_e = (sh_peak_v - sh_base_v)/4000
  set pk_v_per_e = "$&peak_v_per_e"
  noise v(OUT) iq dec 40 100 1e9 1
* measure: enc (CR-RC weighted output noise over the shaper's peak for one electron)
  let tau_s = 100e-9
  let wt = (2*pi*frequency*tau_s)^2/(1+(2*pi*frequency*tau_s)^2)^2
  let vn2 = integ(onoise_spectrum^2*wt)
  let nlast = length(vn2) - 1
  let vn_v = sqrt(vn2[nlast])
  let enc_e = vn_v/$pk_v_per_e
* end measure
  print enc_e
end
.endc
.end
