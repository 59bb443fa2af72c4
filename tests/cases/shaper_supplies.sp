* shaper supply current test deck
* ---------------------------------------------------------------------------
* shaper_supplies.sp    1.2 uA from the pixel's supply, 64 uA from the bias cell's
* ---------------------------------------------------------------------------

vdds  vdds 0    1.8
vddb  vddb 0    1.8
rs    vdds 0    1.5meg
rb    vddb 0    28.125k
eout  OUT  0    vdds 0    0.75
