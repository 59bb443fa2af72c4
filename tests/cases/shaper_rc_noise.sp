* shaper RC noise test deck
* ---------------------------------------------------------------------------
* shaper_rc_noise.sp    kT/C of 1 MOhm and 1 pF at OUT
* ---------------------------------------------------------------------------

* source and its noiseless coupling, the noisy resistor and the capacitor at OUT
vcsa  csa  0    dc 0 ac 1
rcsa  csa  OUT  1e12 noisy=0
rn    OUT  0    1meg
cn    OUT  0    1p
