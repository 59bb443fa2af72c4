* shaper testbench, common circuit
* ---------------------------------------------------------------------------
* bench.inc    pixel, column bias and the CSA's output model
* ---------------------------------------------------------------------------

* CSA output: rise, discharge current, output resistance, baseline
* One rise serves every corner: 31.25 ns linear, which is the CSA's 25.0 ns from 10 to 90%
* at tt. The CSA's rise follows its resistor and MIM corner, not the temperature: 18.7 ns at
* ss_cold and sf_cold, 33 ns at ss_hot and sf_hot, 24.0 to 25.6 ns at the other eleven
* corners (doc/prediction.md, section 1). A rise chosen by temperature class would be wrong
* at eight of the ten cold and hot corners. Where the fixed rise differs, it errs toward the
* nearer end of the peak window: at ss_cold the peak came 118.3 ns after the step, against
* 114.4 ns with a rise of 18.7 ns, and at ss_hot 88.3 ns, against 95.9 ns with 34.3 ns
* (signoff sim --schematic); the gain moved by 0.1 and 0.6%.
.param csa_rise      = 31.25n
.param csa_discharge = 0.25n
.param csa_rout      = 252k
.param csa_baseline  = 0.8
.param electron      = 1.602176634e-19
.param t_step        = 20n
.param qe            = 4000

* supplies, VBS from the DAC, column bias
vdds    vdds     0    {vdd}
vddb    vddb     0    {vdd}
vvbs    VBS      0    1.35
xbias   VGN VTN VSP VCN VCP vddb 0 shaper_bias

* pixel and the discriminator's input
xshaper IN OUT VBS VGN VTN VSP VCN VCP vdds 0 shaper
cdisc   OUT      0    10f

* CSA output: step of qe electrons over step_capacitance at t_step, then the discharge ramp
* back to the baseline, through the CSA's output resistance (noiseless)
vcsa    csa      0    dc {csa_baseline} ac 1 pwl(0 {csa_baseline} {t_step} {csa_baseline}
+                         {t_step+csa_rise} {csa_baseline+qe*electron/step_capacitance}
+                         {t_step+csa_rise+qe*electron/csa_discharge} {csa_baseline})
rcsa    csa      IN   {csa_rout} noisy=0

* Working point. The first operating point can take many Newton iterations (1400, with gmin
* stepping, at ff_cold from the values below), so each deck passes its node voltages on
* to the later ones (alterparam and reset), which then take 12 to 20. These nodes are
* those that the layout labels.
.param ns_vbn = 0.51
.param ns_vbp = 0.57
.param ns_r2  = 0.07
.param ns_vrn = 0.74
.param ns_su  = 0.02
.param ns_vgn = 0.88
.param ns_vtn = 0.94
.param ns_vsp = 0.43
.param ns_vcn = 0.89
.param ns_vcp = 0.76
.param ns_out = 1.35
.param ns_sum = 0.91
.param ns_ts  = 0.44
.nodeset v(xbias.VBN)={ns_vbn} v(xbias.VBP)={ns_vbp} v(xbias.r2)={ns_r2}
.nodeset v(xbias.VRN)={ns_vrn} v(xbias.su)={ns_su}
.nodeset v(VGN)={ns_vgn} v(VTN)={ns_vtn} v(VSP)={ns_vsp} v(VCN)={ns_vcn} v(VCP)={ns_vcp}
.nodeset v(OUT)={ns_out} v(xshaper.sum)={ns_sum} v(xshaper.ts)={ns_ts}
