* integrator noise case for the enc tests
* ---------------------------------------------------------------------------
* integrator_noise.sp    white current noise into an ideal integrator
* ---------------------------------------------------------------------------

.param rn = 4meg
.param cf = 10f
.param qe = 4000

* ideal integrator
* The virtual ground holds rn at 0 V, so its whole thermal noise current 4kT/rn flows into cf.
rn        IN        0         {rn}
cf        IN        OUT       {cf}
eamp      OUT       0         0    IN    1e6

* detector charge as in the noise bench
iq        IN        0         dc 0 ac 1 pwl(0 0 20n 0 20.1n {qe*1.602176634e-19/1n} 21n {qe*1.602176634e-19/1n} 21.1n 0)

* ideal CR-RC, tau = 100 ns
ecr1      cra       0         OUT  0     1
ccr1      cra       crb       1p
rcr1      crb       0         100k noisy=0
ecr2      crc       0         crb  0     1
rcr2      crc       crd       100k noisy=0
ccr2      crd       0         1p
