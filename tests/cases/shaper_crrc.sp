* shaper CR-RC test deck
* ---------------------------------------------------------------------------
* shaper_crrc.sp    ideal inverting CR-RC on the pulse bench's input
* ---------------------------------------------------------------------------
.param gain = 1.5
.param tau1 = 120n
.param tau2 = 80n

* input: 62.2 mV step from 0.8 V at 20 ns in 0.1 ns, flat after
vcsa  csa  0    pwl(0 0.8 20n 0.8 20.1n 0.8622 1u 0.8622)
rcsa  csa  0    1meg

* CR then RC, noiseless, each with a unit buffer; OUT inverts about 1.35 V
ecr1  cra  0    csa  0    1
ccr1  cra  crb  1p
rcr1  crb  0    {tau1/1p} noisy=0
ecr2  crc  0    crb  0    1
rcr2  crc  crd  {tau2/1p} noisy=0
ccr2  crd  0    1p
bout  OUT  0    v = 1.35 - {gain}*v(crd)
rout  OUT  0    1meg
