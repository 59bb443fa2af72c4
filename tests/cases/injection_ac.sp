* injection capacitor test deck
* ---------------------------------------------------------------------------
* injection_ac.sp    an ideal 4 fF from INJ to a held IN
* ---------------------------------------------------------------------------
.param cc = 4f

vinj INJ 0 dc 0.9 ac 1
cinj INJ IN {cc}
vin  IN  0 dc 0.8
