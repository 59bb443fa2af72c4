# ---------------------------------------------------------------------------
# sizes.tcl    first-cut sizes of shaper and shaper_bias
# ---------------------------------------------------------------------------

# another sizes file in place of this one
if {[info exists ::env(SHAPER_SIZES_FILE)]} {
    source $::env(SHAPER_SIZES_FILE)
    return
}

set sizes {
    M1   {w 2    l 0.5  m 6}
    M2   {w 1    l 0.5  m 6}
    M3   {w 1    l 1    m 6}
    M4   {w 0.42 l 4    m 4 series 4}
    CC   {w 2    l 2    m 8}
    CFS  {w 2    l 2    m 4}
    CL   {w 2    l 2    m 1}
    MT   {w 0.42 l 4    m 1 series 8}
    MTT  {w 0.42 l 4    m 1 series 8}
    MTS  {w 0.42 l 4    m 1 series 8}
    MB1  {w 2    l 4    m 1}
    MB2  {w 2    l 4    m 8}
    RB   {l 10.5 series 20}
    MB3  {w 0.42 l 4    m 1 series 8}
    MB6  {w 0.42 l 4    m 1 series 24}
    MB8  {w 0.42 l 4    m 1 series 2}
    MS1  {w 0.42 l 4    m 1 series 16}
    MS2  {w 2    l 4    m 8}
    MS3  {w 0.42 l 1    m 1}
    FGN  {w 0.42 l 4    m 6 series 8}
    DGN  {w 0.42 l 4    m 1 series 4}
    FTN  {w 0.42 l 4    m 16 series 8}
    DTN  {w 0.42 l 4    m 4 series 8}
    FSP  {w 0.42 l 4    m 8 series 8}
    FCP  {w 0.42 l 4    m 1 series 8}
    FRN  {w 0.42 l 4    m 4 series 8}
    DRN  {w 0.42 l 4    m 4 series 8}
    DSP  {w 0.42 l 4    m 4 series 8}
    MDN  {w 2    l 4    m 20}
    MDP  {w 2    l 4    m 20}
}

# trial sizes from the environment
if {[info exists ::env(SHAPER_SIZES)]} {
    foreach {key value} $::env(SHAPER_SIZES) { dict set sizes $key $value }
}
