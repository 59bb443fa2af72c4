* shaper undershoot test deck
* ---------------------------------------------------------------------------
* shaper_undershoot.sp    a 480 mV pulse and a known return
* ---------------------------------------------------------------------------
.param back = 1.356

* OUT: 1.35 V, down to 0.87 V at 120 ns, up to back at 700 ns, held through the ramp,
* then a 40 mV spike after its end at 12.9 us that the measure must leave out
vout OUT  0    pwl(0 1.35 20n 1.35 120n 0.87 700n {back} 12.88u {back} 12.9u 1.39 12.95u {back})
rout OUT  0    1meg
