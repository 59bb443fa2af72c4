* CR-RC noise test deck
* ---------------------------------------------------------------------------
* crrc_noise.sp    1 MOhm thermal noise through an ideal CR-RC
* ---------------------------------------------------------------------------

* source: 1 MOhm and 1 pF at OUT, test current iq
iq   OUT  0    dc 0 ac 1
rn   OUT  0    1meg
cn   OUT  0    1p

* ideal CR-RC, tau = 100 ns, noiseless resistors
ecr1 cra  0    OUT 0  1
ccr1 cra  crb  1p
rcr1 crb  0    100k   noisy=0
ecr2 crc  0    crb 0  1
rcr2 crc  crd  100k   noisy=0
ccr2 crd  0    1p
