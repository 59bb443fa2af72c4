* csa bench op: supply current of one pixel, output baseline and input level
* The reference current IREF is run at its nominal value and at the stated tolerance limits
* (-5%, +5%): idd_ua is printed once per value, and every printed value is judged; the baseline
* and the input level are printed at the nominal value only (one value a mismatch sample).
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
.control
save vddp#branch vddb#branch OUT IN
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
