* shaper bias start-up testbench
* ---------------------------------------------------------------------------
* startup.sp    PTAT core settling from a zero start
* ---------------------------------------------------------------------------

* Supplies, VBS and the CSA's baseline ramp from 0 V in 1 us, the shorter of the first
* cut's two ramps (it settled 1 us later than after 10 us). The operating point takes
* their dc values.
.param ramp = 1u
vdds    vdds     0    dc {vdd}  pwl(0 0 {ramp} {vdd})
vddb    vddb     0    dc {vdd}  pwl(0 0 {ramp} {vdd})
vvbs    VBS      0    dc 1.35   pwl(0 0 {ramp} 1.35)
vcsa    csa      0    dc 0.8    pwl(0 0 {ramp} 0.8)
rcsa    csa      IN   252k

* column bias and pixel
xbias   VGN VTN VSP VCN VCP vddb 0 shaper_bias
xshaper IN OUT VBS VGN VTN VSP VCN VCP vdds 0 shaper
cdisc   OUT      0    10f

* The working point's search starts here. From no start it was seen to step the resistor's
* body model out of range at four corners (an ngspice error voids the run) before gmin
* stepping found the point. The transient starts from 0 V (uic), which these leave alone.
.nodeset v(xbias.VBN)=0.51 v(xbias.VBP)=0.57 v(xbias.r2)=0.07 v(xbias.VRN)=0.74 v(xbias.su)=0.02
.nodeset v(VGN)=0.88 v(VTN)=0.94 v(VSP)=0.43 v(VCN)=0.89 v(VCP)=0.76
.nodeset v(OUT)=1.35 v(xshaper.sum)=0.91 v(xshaper.ts)=0.44

.options klu

.control
save xbias.r2

* final value: the core's resistor voltage at the working point
op
let final_v = v(xbias.r2)
set final_text = "$&final_v"

* Every node starts at 0 V. 200 us holds the first cut's slowest settling (98 us at
* ss_cold) twice over. The 5 us maximum step moved the settling time by 0.01 us against
* 2 us at tt; most points fall in the first microseconds anyway.
tran 0.1u 200u 0 5u uic
* measure: settle (last time the core lies 2% from its final value, after the ramp)
let deviation = abs(v(xbias.r2)/$final_text - 1)
meas tran settled_s when deviation=0.02 cross=last
let end_v = v(xbias.r2)[length(time) - 1]
let settle_us = (settled_s - 1e-6)*1e6
let core_mv = $final_text*1e3
let core_end_mv = end_v*1e3
print core_mv core_end_mv

* A core that is still 2% away at the end (or never started) gives no settling time.
if abs(end_v/$final_text - 1) > 0.02
  echo core not within 2% of its working point at 200 us: this run prints no settling time
else
  print settle_us
end
* end measure
.endc
.end
