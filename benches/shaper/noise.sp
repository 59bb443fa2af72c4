* shaper noise testbench
* ---------------------------------------------------------------------------
* noise.sp    added ENC: output noise over the peak of one electron
* ---------------------------------------------------------------------------

.param step_capacitance = 10.3f
.include bench.inc

* The other 63 pixels of the column load each bias line with their gate capacitance,
* lumped here (cgg of one pixel's devices on the line at tt, times 63), in place of the
* first cut's full column of 64 pixels (2.5 minutes a run). Added ENC on the schematic
* (signoff sim --schematic, work tree of c6b15fe with this deck):
*   lumped lines, 10 points a decade     36.94 e- at tt   45.83 e- at ss_hot
*   lumped lines, 20 points a decade     37.03 e- at tt
*   bare lines                           37.67 e- at tt   46.57 e- at ss_hot
*   full column, first cut (noise_v2)    37.0 e- at tt    46.0 e- at ss_hot
* The lumped loads are kept: they stay within 0.4% of the full column, while the bare
* lines read 1.2 to 1.8% above it.
cgn     VGN      0    11.9p
ctn     VTN      0    5.95p
csp     VSP      0    5.75p
ccn     VCN      0    1.54p
ccp     VCP      0    0.78p

* ngspice runs no .noise under KLU, so this deck keeps the default solver.

.control
save OUT xbias.VBN xbias.VBP xbias.r2 xbias.VRN xbias.su
save VGN VTN VSP VCN VCP xshaper.sum xshaper.ts

* working point, passed on to the later analyses
op
foreach node vbn vbp r2 vrn su
  let ns_v = v(xbias.$node)
  alterparam ns_$node = $&ns_v
end
foreach node vgn vtn vsp vcn vcp out
  let ns_v = v($node)
  alterparam ns_$node = $&ns_v
end
foreach node sum ts
  let ns_v = v(xshaper.$node)
  alterparam ns_$node = $&ns_v
end
reset

* peak of 4 ke-, 2 ns maximum step
tran 0.5n 220n 0 2n
* measure: peak of one electron
meas tran base_v find v(OUT) at=19n
meas tran low_v min v(OUT) from=20n to=220n
let peak_uv_per_e = (base_v - low_v)/4000*1e6
* end measure
print peak_uv_per_e
set peak_text = "$&peak_uv_per_e"

* Output noise from 100 Hz to 1 GHz, the first cut's band, 10 points a decade. The CSA's
* output resistance is noiseless, so this is the shaper's and its bias cell's own noise.
noise v(OUT) vcsa dec 10 100 1g
* measure: enc (integrated output noise over the peak of one electron)
let onoise_uv = onoise_total*1e6
let enc_added_e = onoise_uv/$peak_text
* end measure
print onoise_uv enc_added_e
.endc
.end
