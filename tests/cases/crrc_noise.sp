* crrc_noise: thermal noise of a 1 MEG resistor at OUT with 1 pF to ground, the input current
* source iq at OUT; an ideal CR-RC (tau = 100 ns, E-sources and noiseless resistors, as in
* benches/csa/noise.sp) after OUT gives crd, whose integrated output noise ngspice reports.
iq OUT 0 dc 0 ac 1
rn OUT 0 1meg
cn OUT 0 1p
ecr1 cra 0 OUT 0 1
ccr1 cra crb 1p
rcr1 crb 0 100k noisy=0
ecr2 crc 0 crb 0 1
rcr2 crc crd 100k noisy=0
ccr2 crd 0 1p
