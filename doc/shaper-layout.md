# Shaper and shaper_bias: layout

## 1. Design

Both layouts are Magic Tcl scripts, `cells/shaper/layout.tcl` and `cells/shaper_bias/layout.tcl`,
that draw what `cells/<cell>/sizes.tcl` holds. `make layouts` runs them and writes
`build/gds/<cell>.gds` and `build/lef/<cell>.lef`. The MIM capacitors and the resistors are the
kit's generator cells. The MOS devices are drawn as arrays by `mos_array` in
`lib/consize/layout.tcl` (doc/layout-library.md, section 2), because the series chains of
0.42/4 um units are too long for a 40 um cell as generator units joined in metal1. In an array
the units of a chain share one diffusion strip with a contact column between every two gates,
the m parallel chains of a device are stacked strip on strip with each inner net joined down
its column in li, and a chain that is too wide is folded over blocks of strips. Every gate is
one unit with the W and L of the sizes, so the extraction gives the schematic's units.

Each script chooses the folds of every band of arrays (`fit_band`: lowest band within the band
width, then narrowest), places the bands bottom up with a metal2 channel between every two,
and joins a net that has tracks in more than one channel with a metal3 spine right of the bands.
A size that cannot be drawn stops the script with an error that names the device or the
outline, and no GDS is written for a shaper larger than 40 x 20 um.

## 2. shaper floorplan

The shaper holds four bands of arrays inside a p+ tap ring on VSS. The top band lies in an
n-well with n+ taps on VDD along its left, right and top sides. The following table gives the
bands and channels bottom up for the first cut's sizes (Magic coordinates, ring centre lines
at x = 0 and y = 0).

| y (um) | band or channel | contents |
|---|---|---|
| 0.45 to 3.51 | R1 | m4: 4 chains of 4 units, one strip each; gates up, sources straight down to the ring |
| | c1 | OUT, VCN, VDD, VGN, a3 |
| 5.97 to 7.65 | R2, upside down | mt1 folded over 2 blocks of 4 units; m3 as 6 fingers, its source (a3) on the gate side |
| | c2 | OUT, VTN, ts |
| 9.27 to 10.95 | R3 | mt2 (2 blocks of 4, gates up) and mtt (2 blocks of 4, upside down) |
| | cs | VBS, sum, VSS, a1, VSP, VCP (bottom up) |
| 13.83 to 16.45 | R4, n-well, upside down | mts (3 blocks of 3, 3 and 2 units), m1 (6 fingers), m2 (6 fingers, source a1 on the gate side) |
| | c4 | VDD, OUT, IN |

The spines of OUT and VDD stand at x = 37.42 and 38.07 um, right of the bands. VSS tracks end
on the ring's left side, and the VDD track of c4 on the n-well's left tap.

The MIM banks sit on metal3 and capm over the nfet bands, in 2 rows of 7 columns of 2 x 2 um
units (cc in 4 columns, cfs in 2, cl in 1), from x = 0.3 um and y = 3.725 um to y = 9.665 um,
that is over c1, R2, c2 and the lower edge of R3. One column holds units
of one bank only. A metal4 line runs up each column over the top plates and another over the
bottom-plate contacts. The lines leave the block upwards and drop with a via3 and a via2 onto
their net's track, sum and VSS in cs and IN and OUT in c4. The block keeps 1.30 um of plate
margin from every via stack and spine on metal3, so that the MIM is 1.34 um from them
(capm.11). The number of rows is the smallest whose block ends left of the spines, or else the
largest that fits under cs, with the spines moved right of the block.

## 3. The summing node

sum has no spine. Its track in cs lies between VBS below and VSS above. The drains of mt2 (from
below) and of mts, and the gates of m1 (from above), strap into it, and the top-plate lines of
the cc and cfs columns drop onto it. OUT has no track in cs, and its metal4 lines cross cs only
on their way to c4. The label `sum` sits on the left end of the cs track and `ts` on the left
end of its track in c2, so that the extracted netlist names both nodes (v(xshaper.sum) and
v(xshaper.ts)).

The wiring capacitance on sum in the R+C extraction of the sign-off run of section 6 is listed
below, summed from `build/signoff/shaper/netlists/shaper.spice`.

| to | fF |
|---|---|
| IN | 7.11 |
| VSS | 5.63 |
| OUT | 3.44 |
| VDD | 1.49 |
| a1 | 0.94 |
| VBS | 0.54 |
| ts | 0.40 |
| VTN | 0.21 |
| total | 20.15 |

The shares to IN and OUT come to 0.89 and 0.86 fF per unit of cc (8 units) and cfs (4 units),
close to the ratio of the banks, which suggests that they come from the units' own plate edges
rather than from the routing. Their effect on the gain Cc/Cfs has not been simulated.

## 4. shaper_bias floorplan

shaper_bias has no area row and is drawn as one column of 21 bands, 37 um wide, nfet bands
first and pfet bands in one n-well above them. Every channel that lies in one well and is not
next to the resistors has a tap strip under its tracks (p+ or n+ with li only, so that the
metal1 stubs cross it), so that no diffusion is 15 um from a tap (LU.2, LU.3). The following
table gives the bands bottom up for the first cut's sizes.

| band | devices (fold) |
|---|---|
| 0 | mb1, mb2 (8 fingers in 2 strips) |
| 1, upside down | rb: 20 res_xhigh_po_0p35 units upright, joined in a snake of metal1 jumpers, both ends down |
| 2 to 7 | mb6 (24 units in 3 blocks), mb7, mb10, mb12, mb16, mb13, one band each |
| 8, 9 | md1 and md6, md3 and md4 (20 fingers each, in 5 strips) |
| 10 | ms2 (8 fingers in 2 strips), ms3 |
| 11 to 18 | mb3, mb4, mb5, mb8, mb9, mb11, mb15, mb14, in the n-well |
| 19 | md2 and md5 |
| 20 | ms1 (16 units in 2 blocks) |

Ten spines (r2, VBN, VBP, VCP, VRN, VCN, VTN, VGN, VSP, su) join the channels. The inner nets
VBN, VBP, VRN, r2 and su are labelled on a track of theirs in the top cell, and the ports on
the first track of theirs from the bottom. A resistor chain is split into parts of an even
count when it is wider than a band. An array that would be taller than 24 um is drawn as two
arrays of half the chains each, upside down and upright, whose inner nets meet in the channel
between them (`-chains`, `-inner`).

## 5. Cell sizes

The following table gives the size of the committed LEF views (`lef/<cell>.lef`), the area
figure of the sign-off run of `.ci/run` on a clean clone of commit 568a58e, and the GDS box read
from that run's `build/gds/<cell>.gds` with KLayout. The GDS box includes the ring's p+ implant,
and the area figure is its area.

| cell | LEF size (um) | GDS box (um) | area figure (um2) |
|---|---|---|---|
| shaper | 39.27 x 19.17 | 39.375 x 19.36 | 762.3 |
| shaper_bias | 46.815 x 178.87 | 46.92 x 179.06 | 8401.5 |

## 6. Sign-off

The lines below are of the earlier layout of commit 1e5b612, drawn for the first cut's sizes.
The sign-off of the committed layout, with its benches on the extracted netlists, is given in
the shaper study (doc/shaper-study.md), section 5.

The checks were run at commit 1e5b612 on the layouts built by `make layouts`, with

    taskset -c 6,7 signoff run signoff/shaper.toml --only drc,lvs,pex,lef,rebuilt -v

and gave the following lines (build/signoff/shaper/report.json).

    PASS  rebuilt      4 of 4 items passed, 0 s
            pass cells/shaper/shaper.spice: equals build/netlists/shaper.spice
            pass cells/shaper_bias/shaper_bias.spice: equals build/netlists/shaper_bias.spice
            pass lef/shaper.lef: equals build/lef/shaper.lef
            pass lef/shaper_bias.lef: equals build/lef/shaper_bias.lef
    PASS  lef          6 of 6 items passed, 0 s
            pass shaper/cover: 0 pieces of metal under no PIN or OBS
            pass shaper/pins: 10 pins
            pass shaper/size: 39.71 by 19.09 um
            pass shaper_bias/cover: 0 pieces of metal under no PIN or OBS
            pass shaper_bias/pins: 7 pins
            pass shaper_bias/size: 46.815 by 132.005 um
    PASS  lvs          2 of 2 items passed, 2 s
            pass shaper: 42 devices and 10 ports match
            pass shaper_bias: 164 devices and 7 ports match
    PASS  pex          2 of 2 items passed, 6 s
            pass shaper: 117.5 fF and 818 resistors of wiring in build/signoff/shaper/netlists/shaper.spice
            pass shaper_bias: 753.5 fF and 6598 resistors of wiring in build/signoff/shaper/netlists/shaper_bias.spice
    PASS  drc          2 of 2 items passed, 7 s
            pass shaper: no violation
            pass shaper_bias: no violation
    figures: shaper.area_um2=767.63 shaper_bias.area_um2=6202.6 shaper.wiring_fF=117.5 shaper_bias.wiring_fF=753.5
    SIGNOFF PARTIAL shaper (not signed off): 5 passed; not run: lock, spec, goals, faults

The check `original` cannot be asked for here. `signoff run signoff/shaper.toml --only
drc,lvs,pex,lef,original` ends with `SIGNOFF ERROR: --only takes project, lock, drawn, drc,
lvs, pex, lef, spec, rebuilt, goals, faults`, because the configuration is of kind analog, whose
checks do not include it. Antenna and density rules were not run (signoff's notes).

The new procs of the layout library are covered by `tests/arrays.test` (plans, folds,
terminals and `fit_band`, without Magic), whose 11 tests passed under `tclsh
tests/arrays.test`. The full suite (`make test`) was not run.

`make layouts` left `lef/csa.lef`, `lef/csa_bias.lef` and `lef/sf.lef` unchanged after the
library's procs were added, and `make check-layout` passed (csa only, the one cell with a
device of role input).

## 7. Larger sizes

The scripts were run on edited copies of the sizes in a scratch copy of the tree (not
committed), each with its netlist written again by `consize netlist`. The results are given
below.

| cell | change to the first cut's sizes | result |
|---|---|---|
| shaper | series 12 for mt1, mt2, mtt and mts, series 6 for m4, cc m 12, cfs m 6, cl m 2 | drawn, GDS box 39.815 x 19.97 um; signoff drc and lvs pass (60 devices) |
| shaper | the same, and m4 m 6, m1, m2 and m3 m 9 | refused: 21.85 um high in Magic's box, more than 40 x 20 |
| shaper | m1 4/0.15, m2 0.55/0.15, m3 2/0.5 m 4, m4 1/2 series 3 m 3, mt2 1/1 series 5 m 2, mts 0.42/0.15 series 3 m 3 | refused: 33.1 x 24.2 um |
| shaper_bias | every feeder and diode with 4 times its m | drawn, 46.815 x 246.62 um, mb11 (m 64) as two arrays of 32 chains; signoff drc and lvs pass (164 devices) |

## 8. Not done

- The bias lines VBS, VSP and VCP share the channel cs with sum. VBS is sum's neighbour. Their
  coupling to sum is below 0.6 fF each in the extraction above.
- shaper_bias is one tall column (178.87 um). No other arrangement was tried.
- The shaper keeps its outline only while its bands fit. A growth of m in m1 to m4 together with
  the chains (third row of section 7) does not fit 40 x 20 um with this floorplan.
