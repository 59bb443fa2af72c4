* injection string test deck
* ---------------------------------------------------------------------------
* injection_string.sp    three 12 fF units, 0.5 fF inner plates
* ---------------------------------------------------------------------------
.param unit  = 12f
.param plate = 0.5f

* string from INJ to IN, each inner plate to VSS
vinj       INJ       0         dc 0.9 ac 1
c1         INJ       cia       {unit}
c2         cia       cib       {unit}
c3         cib       IN        {unit}
cpa        cia       0         {plate}
cpb        cib       0         {plate}

* INJ to OUT coupling, which moves a free OUT
cio        INJ       OUT       {plate}

* IN and OUT with Cf and their DC paths
cd         IN        0         200f
rin        IN        vin       1g
vin        vin       0         0.88
cf         IN        OUT       10f
cl         OUT       0         20f
rout       OUT       vout      1g
vout       vout      0         0.8

* AC holds as in the fe55 bench
.param hold_f = 0
chold_in   IN        hold_in   {hold_f}
vhold_in   hold_in   0         0 ac 0
chold_out  OUT       hold_out  {hold_f}
vhold_out  hold_out  0         0 ac 0
