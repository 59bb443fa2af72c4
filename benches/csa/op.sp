* csa bench op: supply current of one pixel, output baseline and input level
* The reference current IREF is run at its nominal value and at the stated tolerance limits
* (-5%, +5%); each figure is printed once per value, and every printed value is judged.
* idd_ua = current into the csa's VDD + 1/64 of all that the column bias cell csa_bias draws
* (its VDD, which also feeds the reference currents), for a column of 64 pixels.
.param iref = 1.15u
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
* periphery DAC: reference currents (ideal) and voltages (through their stated 10 kOhm source resistance)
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
.control
save vddp#branch vddb#branch OUT IN
foreach k 0.95 1.0 1.05
  alterparam iref = {1.15e-6*$k}
  reset
  op
  let idd_ua = (-vddp#branch - vddb#branch/64)*1e6
  let baseline_v = v(OUT)
  let vin_v = v(IN)
  print idd_ua baseline_v vin_v
end
.endc
.end
