* body-noise stand-in test deck
* ---------------------------------------------------------------------------
* body_noise.sp    noisy R beside a noiseless -R
* ---------------------------------------------------------------------------

* 1 uA into a noiseless 1 MOhm load, with the stand-in pair across it
.param rb = 100k
i1      0    a    dc 1u ac 1
rl      a    0    1meg noisy=0
rn      a    0    {rb}
rm      a    0    {-rb} noisy=0
