* shaper start-up test deck
* ---------------------------------------------------------------------------
* shaper_startup.sp    a core voltage with a known approach to 70 mV
* ---------------------------------------------------------------------------

* xbias.r2 follows the pwl: 0 until 1 us, 77 mV at 41 us, then straight down to 70 mV
* at 141 us (top, the 77 mV, and final, the end value, are replaced by the tests)
.param top = 0.077
.param final = 0.07
.subckt corebias core
vcore r2   0    pwl(0 0 1u 0 41u {top} 141u {final} 200u {final})
rcore r2   core 1k
.ends
xbias core corebias
rload core 0    1meg
