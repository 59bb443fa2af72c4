* recovery ramp test deck
* ---------------------------------------------------------------------------
* recovery_ramp.sp    a 100 mV step that ramps back down in 5 us
* ---------------------------------------------------------------------------
.param top = 0.9

* OUT: 0.8 V, up to top at 20 to 21 ns, straight back to 0.8 V at 5021 ns
vout OUT 0 pwl(0 0.8 20n 0.8 21n {top} 5021n 0.8 6000n 0.8)
rout OUT 0 1meg
