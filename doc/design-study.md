# CSA first cut: design study

## 1. Circuit

The pixel amplifier csa is a folded-cascode charge-sensitive amplifier with one PMOS input
device. The input device m1 has its source on VDD and its gate on IN, and its drain folds into
the node f2, which two groups of degenerated NMOS sinks pull down. The NMOS cascode m6 carries
the rest of the sink current to OUT, where a PMOS load (m8) with its own cascode (m10) sources
exactly the reference current. The feedback is a Krummenacher-type stage (mft, mfa, mfb, mfd,
mfc) that discharges IN with a constant current and holds the output baseline at VBL. Cf is a
string of four MIM units and Cinj a string of three. `consize size design/csa.tcl` writes
`cells/csa/sizes.tcl` and `cells/csa_bias/sizes.tcl` (section 7). The table below lists the
devices of the csa; every MOS device is a unit of nf = 1 repeated m times.

| device | kind | unit W x L (um) | m | role |
|---|---|---|---|---|
| m1 | pfet_01v8 | 2 x 0.35 | 8 | input device, IN to f2 |
| m3, m4 | nfet_01v8 | 2 x 2 | 4 each | folding sinks, each group over one resistor unit |
| r3, r4 | res_xhigh_po_0p35 | L 10.5 | 1 each | sink degeneration, about 77 kOhm at tt |
| m6 | nfet_01v8 | 2 x 0.25 | 2 | cascode, f2 to OUT, gate VCN |
| m8 | pfet_01v8 | 2 x 4 | 2 | load, gate VBP |
| m10 | pfet_01v8 | 1 x 0.25 | 1 | load cascode, gate VCP |
| mft | pfet_01v8 | 0.55 x 4 | 1 | feedback tail, gate VFB (0.5 nA) |
| mfa, mfb | pfet_01v8 | 0.55 x 1 | 2 each | feedback pair, gates VBL and OUT, drawn ABBA |
| mfd, mfc | nfet_01v8 | 0.42 x 4 | 1 each | feedback mirror, mfc's drain on IN |
| cf1 to cf4 | cap_mim_m3_1 | 4.35 x 4.35 | 1 each | Cf, in series |
| ci1 to ci3 | cap_mim_m3_1 | 2.3 x 2.3 | 1 each | Cinj, in series |

The column bias cell csa_bias makes every bias line from the one reference current IREF
(1.10 uA) with unit replicas of the pixel's devices. The VBN diode is one sink unit over four
resistor units, so each pixel sink group (four units over one resistor unit) carries 4 IREF
and the two groups 8 IREF. The VBP diode is two load units fed IREF, so the load, and with it
the cascode branch, carries IREF whatever the sinks carry, and the input device takes the
remaining 7 IREF (7.7 uA). VCN comes from a sink-unit diode over six resistor units, VCP from a
1 x 2 um PMOS diode fed IREF, and VFB from a diode from which the periphery draws 0.5 nA. Each line
has a filter capacitor of 40 MOS units of 5 x 5 um.

The currents by ratio give the pixel 8 IREF = 8.8 uA, and the column bias cell draws about
4 IREF more, of which each of 64 pixels is charged 1/64.

## 2. Figures after extraction

All figures in this section come from `signoff run signoff/csa.toml` on commit 5b9afe9 (the
cell with the feedback pair in two units a device and the layout of section 4; commit 0795b43
writes the same sizes and layout), on this machine, on the R+C extracted netlists. Section 12
sets the cell before it (commit 5577df9) beside its capacitance-only extraction. The op, pulse and noise benches run IREF at 0.95, 1.00 and 1.05 of 1.10 uA, and every value
printed is judged. The corner rows are the project's `gain_corners`, `rise_corners`,
`enc_corners` and `idd_corners`, which repeat the locked limits without samples (section 6.1);
the sample rows are the locked rows, over 40 mismatch samples at tt.

| row | limit | worst over 15 corners | over 40 samples at tt | least margin |
|---|---|---|---|---|
| gain | 80 to 120 mV/fC | 83.5 (ff_hot) to 114.5 (fs_cold) | 97.2 to 97.7 | 4.4% (low side) |
| rise | at most 40 ns | 34.3 (ss_hot) | at most 27.2 | 14% |
| enc | at most 120 e- | 78.5 (fs_hot) | at most 70.4 | 35% |
| idd | at most 10 uA | 9.26 (ff_hot) | at most 9.63 | 3.7% |
| inl | at most 1% | 0.100 (ss_cold) | | |
| width | at most 40 um | 37.03 | | 7.4% |
| height | at most 40 um | 37.21 | | 7.0% |

The gain follows the MIM corner: about 84 mV/fC at the high-capacitance corners, about 97 at the
typical ones and 114 at the low ones. The rise time is slowest where the feedback capacitance is
low and the input device hot (ss_hot). Against the cell of commit 5577df9 the rise lost 8 ns at
ss_hot: the second unit of each feedback pair device adds gate capacitance at OUT, and OUT's
wire now runs 30 um between two VSS lines (section 4.2). The stretch rows: baseline_spread
misses at 10.5 mV sigma (target 5 mV, section 11), psrr misses (-29.1 to -26.5 dB against
40 dB), recovery_linearity (3.6%) and fe55_calibration (at most 0.53%) are met. The rows va_gain
and va_rise have no bench yet and stand on signoff/pending.

The open-loop IN to OUT transfer of the schematic at tt is checked by tests/polarity.test; on
commit 2b20bfd, with the hand-set input device, it was 78 dB at 1 kHz with a phase of 179.1
degrees.

## 3. Noise contributions

The ENC of each device comes from the noise bench's own `.noise` run at IREF = 1.10 uA, summed
per device with the CR-RC weighting of the bench (`bin/consize breakdown --corner tt`, schematic
netlists, commit f2a7bba). The table gives the largest contributors in e- rms; the units of one
device add in quadrature. The total at tt is 62.1 e- on the schematic. doc/prediction.md sets
each contribution beside the prediction of the device tables.

| device | tt, schematic |
|---|---|
| m1 (input) | 47.0 |
| mfc (feedback mirror output) | 23.3 |
| m8 (load) | 16.0 |
| r3, r4 bodies, each (stand-ins rnb3, rnb4) | 15.2 |
| mfa (feedback pair, IN side) | 9.1 |
| m3, m4 (sinks), each | 7.9 |
| mft, mfd, mfb | 7.7, 7.1, 6.9 |
| m6 (cascode) | 3.7 |
| every bias-cell device, resistor and clamp diode | below 4 together |

The feedback stage (mfa to mfc) now gives about 28 e- in quadrature, nearly as much as the
input device's thermal noise: it is the next thing to improve.

ngspice gives the body of the kit's res_xhigh_po model, a voltage-dependent element, no noise.
The noise bench adds the body noise of r3 and r4 itself (section 6.4); the figures above and in
section 2 include it. The bodies of the bias cell's resistor chains are still left out: together
about 3 e- in quadrature at ff_hot.

## 4. Layout

The csa cell measures 37.03 x 37.21 um (signoff's bounding box, commit 5b9afe9). From the
bottom: the two sink resistors; the first NMOS band with the sinks' ABBA row (a VSS dummy at
each end) and the feedback mirror mfd/mfc; the second NMOS band with the BAAB row (dummies
again) and the cascode; in the n-well, the band of the load, the load cascode, the tail and the
feedback pair drawn dummy-A-B-B-A-dummy (mfa, mfb, two units each), and above it the row of
eight input units with a dummy at each end, n+ taps on three sides of the well. Cf and Cinj
stand above the input row, over no other wiring, so that their inner plates see the least
capacitance. Metal2 tracks in channels between the rows join the terminals, metal3 spines on the
right join the channels, and a p+ ring on VSS closes round the whole cell and every IN
connection. The layout script takes every device count from the sizes file.

The IN net is drawn to be shielded over all of its routing:
- In each channel that holds it (cB, cD and cE) IN is the top track, next to the row whose
  terminals it takes, with the VSS track just below it. VSS metal3 covers both tracks and the
  IN stubs up to the row, and joins the first spine.
- The spines run VSS, IN, VSS, OUT, s3, s4, f2, fd from the left, so IN reaches its spine under
  VSS metal3 only, and the IN spine lies between two VSS spines over its whole length, with VSS
  metal4 over it up to the Cf string.
- The Cf string is drawn mirrored (right to left) so that its IN plate (cf1's top plate) is at
  the right end, like Cinj's (ci3's bottom plate). Each IN plate reaches the IN spine by a
  straight metal4 wire between two VSS metal4 lines 0.3 um away, tied to both VSS spines.

OUT leaves cf4 at the left end of the Cf string and runs above it to the OUT spine between two
VSS lines 0.9 um away (section 4.2). The extracted IN to OUT coupling is 0.35 fF, the rest of
IN's wiring 33 fF and OUT's wiring to the supplies 14.6 fF (10.6 fF to VSS, 4.0 fF to VDD),
which the design inputs carry. csa_bias measures 102.1 x 110.9 um, most of it the five filter
capacitors. Its tap strips and its two tap rings are contacted every 10 um on one grid, where
the csa's rings are contacted all along (section 12.2).

### 4.1 Layout check

`make check-layout` runs `checks/layout_features.py` (KLayout Python) on the GDS of every cell
whose ports include IN. It extracts the connectivity from the GDS and its labels (poly and
diffusion through the contacts and vias up to metal5, the MIM top plate through via3 to metal4
only) and fails, naming the cause, unless:
1. a merged ring of p+ tap on VSS has a hole that holds every gate on IN and every contact of
   IN (a ring with one gap has no hole; the check prints the gap's box);
2. every part of IN's routing outside the device zones (each instance with a terminal on IN,
   its box grown by 0.5 um) is covered by VSS metal on a layer above with no other net between,
   or has VSS metal on its own layer within 0.9 um on both sides and no other net within
   0.9 um (unshielded pieces under 0.01 um2 are ignored and counted);
3. each pair named by a `cc_rows` call of the layout script has the unit counts of the sizes
   file, a dummy at each end of each of its rows, no other unit between its units, and
   centroids of its two devices within 0.05 um.

On the cell of commit 5b9afe9 it printed:

| part | measured |
|---|---|
| guard ring | closed, 36.75 x 36.96 um; encloses 8 IN gates and 144 IN contacts; least distance from its inner edge 0.765 um (an IN via3 of ci3) |
| shield, metal1 | 3.02 um of IN routing, all covered |
| shield, metal2 | 42.72 um, all covered |
| shield, metal3 | 32.08 um: 26.82 um covered, 9.88 um flanked (some both) |
| shield, metal4 | 19.61 um, all flanked |
| pair m3/m4 | 2 + 2 units in each of two rows, a dummy at both ends of each row, centroid offset 0.000 um |
| pair mfa/mfb | 2 + 2 units in one row, a dummy at both ends, centroid offset 0.000 um |

The same check on the cell of commit 1db9380 found the ring closed but 4.7 um of metal1 stubs
that crossed other tracks, 7.5 um of metal2 under other nets' spines and 53 um of bare metal4
from the MIM plates to the spine, no dummies in the sink rows and a single unit of each
feedback pair device (design review L16 and L17). The planted faults guard_ring_deleted (the
ring's top and right sides removed) and shield_deleted (the metal3 over the IN tracks removed)
keep DRC and LVS clean and make the check print `guard ring: not closed` and `shield: IN not
shielded`; `signoff run` plants both. tests/layout_features.test builds 26 small GDS cases with
KLayout at test time (a gap in the ring, an uncovered segment, flanks at 0.90 and 0.91 um, pair
centroids 0.049 and 0.051 um apart, dummies at two pitches and just past, missing, empty and
garbled GDS, no IN or VSS label) and runs the check on each and on the real cell.

### 4.2 The OUT wire

With Cf mirrored, OUT crosses the cell above the Cf string. Four ways of drawing it were
extracted (R+C) and run (`signoff sim signoff/csa.toml pulse --corner C --samples 0`, and the
whole `signoff run` where a full range is given), in a scratch copy of the work tree between
commits 1db9380 and 5b9afe9:

| OUT wire | Cf unit | IN to OUT | OUT to cfa, cfb | OUT to VSS | gain | rise, ss_hot |
|---|---|---|---|---|---|---|
| bare, 0.7 um above the string | 4.24 um | 0.73 fF | 0.41 fF each | | 78.5 (ff_hot) to 104.0 mV/fC | |
| between VSS lines 0.3 um away | 4.34 um | 0.35 fF | none | 13.2 fF | 83.6 (ff_hot) to 114.5 mV/fC | 36.3 ns |
| bare, in the middle of the 2.45 um gap | 4.34 um | 0.66 fF | 0.33 fF each | 7.4 fF | 88.4 at tt (98.2 on the schematic) | 28.2 ns |
| between VSS lines 0.9 um away | 4.34 um | 0.36 fF | none | 10.6 fF | 97.9 at tt (98.2 on the schematic) | 34.5 ns |

Bare, the wire couples OUT to the inner plates of Cf and to the IN plates and raises the
effective Cf by 6 to 11%, in metal whose spread the MIM corners do not hold; the first cut
failed the gain row at ff_hot (design review L18). Between VSS lines the coupling is gone but
the lines load OUT; 0.9 um away they cost 1.8 ns less at ss_hot than 0.3 um away, for 1.3 um
more height. The cell keeps the lines at 0.9 um. A trial that moved OUT's track in cD next to
ft and fd lowered the gain by 2.5% at ss_hot (1.97 fF from OUT to the feedback tail node), so
OUT keeps its neighbours f2 and VDD there.

## 5. Why the pair was replaced

The first cut of this issue had a PMOS input pair (10 + 10 units, 8 uA tail) with a cascode
mirror load. Its first layout (never committed) gave, in `signoff sim` on the extracted netlists,
a rise time of 52 ns at tt and 73 ns at ss_hot against 40 ns. With every parasitic capacitor
taken out of the extracted netlist the same cell still gave 36.7 ns at ss_hot, and the pair's gm
there was 59 uS. The closed-loop time constant is C_T C_out / (gm Cf); with C_T near 300 fF,
C_out near 40 fF after wiring and the low Cf of the slow corners, 40 ns needs about 70 uS of
input transconductance. A pair delivers the gm of one of its devices at half the input current,
so within 10 uA it cannot reach it. One input device with the same current doubles the gm
(131 uS at tt) and gives 36.5 ns at ss_hot after extraction. It also roughly halves the ENC of
the pair (110 e- on the schematic at tt_hot before; 88.2 e- worst now, bodies included), as the
second review's case 1 expected.

## 6. Simulation notes

### 6.1 Sampled rows and corners

signoff judges a row that names samples over those samples at the typical corner only; the
locked gain, rise, enc and idd rows were never run at the other corners. The project's
configuration repeats them with the same limits and no samples, and signoff then runs them at
all 15 corners.

### 6.2 The false root of res_xhigh_po

The kit's res_xhigh_po body resistance falls with the voltage across it and turns negative past
about 70 V, so the operating-point search can end with a sink source at 4e8 V. The benches start
from nodesets with up to 500 first iterations and no gmin stepping, and clamp the two sink
sources with diodes to 1.2 V that carry about 1e-18 A in operation (the gain was the same to
five digits with and without them where both found the working point). The transient runs
before any other analysis of a run: run after an `op`, its own operating point was seen to fail
at sf_cold and fs_cold.

### 6.3 Tolerance

At ngspice's default reltol of 1e-3 the operating point at sf settled with OUT up to 12 mV off
its baseline, and gain and ENC moved with IREF (gain 98.3 to 104.4 mV/fC). signoff/csa.toml sets
reltol = 1e-4 and abstol = 1e-14 for every simulation; the gain at sf is then 98.0 to 98.4.

### 6.4 Resistor body noise

The noise bench stands in for the body noise of r3 and r4 with a noisy resistor of the body's
value beside a noiseless negative one at each sink source, so that only the noise current
4kT/R is added. The value is read from a replica res_xhigh_po unit that the bench feeds 4.4 uA
at the same corner; signoff notes it as a kit device that is in no layout, which is what it is
meant to be. tests/measure.test checks the stand-in against 4kT/R.

### 6.5 Shunt conductance

Every simulation runs with `rshunt=1e12`, 1 pS from each node to ground. On the R+C netlists
each inner plate of the Cf and Cinj strings (cfa, cfb, cfc, cia, cib) is split into pieces
joined by metal resistors of 0.024 and 0.64 Ohm, and has no DC path but the shunts. At the
former `rshunt=1e15` the conductance ratio of about 1e16 is beyond double precision: the pulse
bench at tt on the R+C netlists reported a singular matrix at xcsa.cfa__m3_0_4770t0, source
stepping failed, and every transient started with OUT at 1.8 V and IN at 0.31 V, so the run
printed no figures (`signoff sim signoff/csa.toml pulse --corner tt --samples 0`). At 1e12 the
operating point is found at every corner and sample. The shunt draws 0.9 pA at IN against the
0.5 nA feedback current.

The op, pulse and noise benches at tt on the C-only netlists (`signoff sim` with a copy of
signoff/csa.toml without the rc keys, once with each value, commit e203494 plus the
uncommitted rc change) gave:

| figure (three IREF values) | rshunt 1e15 | rshunt 1e12 |
|---|---|---|
| gain, mV/fC | 97.089 to 97.240 | 97.091 to 97.241 |
| rise, ns | 18.804 to 20.538 | 18.804 to 20.538 |
| ENC, e- rms | 65.01 to 67.12 | 64.94 to 67.05 |
| idd, uA | 8.3168 to 9.2067 | 8.3170 to 9.2068 |
| baseline at 1.10 uA, V | 0.80690 | 0.80716 |

The largest change is 0.1% of ENC, well inside the margins of section 12.

## 7. Sizing

`consize size design/csa.tcl` (lib/consize/size.tcl) writes both sizes files from the design
inputs and the device tables. It keeps the topology of section 1 and chooses every device of it.
Each unit's current is fixed by the mirror ratios, so the tables are looked up by ID/W: the unit
width chooses the current density, and the length with it gm/ID, VDSAT and the capacitances.
The bias cell's devices are units of the pixel devices they bias (section 1), so they follow.

1. The sink units per group: the largest count whose supply current at IREF + 5% stays within
   the budget less its margin (four at 10 uA).
2. Cinj: the count of units and the side closest to 4.0 fF at tt.
3. A first Cf (as in step 5) for the start point, the hand-set cut's topology.
4. The devices, one step each, in passes until a pass changes nothing:

| step | grid | figure |
|---|---|---|
| VCN level | 3 to 9 resistor units under the VCN diode (a sink unit) | least headroom, maximised |
| VCP level | VCP diode of 1 um width, L 1, 1.5, 2, 4 um | least headroom, maximised |
| sink | L 1, 2, 4 um; W 0.42, 1, 2 um; one resistor unit under each group (a row of four 10.5 um units would not fit the 40 um cell width); a row of half the group's units and two dummies within 18 um | ENC |
| load | L 1, 2, 4 um; W 0.55, 1, 2 um; 2 to 4 units against the two of the VBP diode (cascode branch IREF to 2 IREF; section 7.2) | ENC |
| input | L 0.35, 0.5, 0.75 um; W 2, 4 um; 6 to 20 units | ENC |
| cascode | L 0.25, 0.5, 1 um; W 1, 2, 4 um; 1 to 4 units | rise |
| load cascode | as the cascode | rise |
| feedback | tail L 2, 4 um; pair two units a device of L 1, 2, 4 um, the row with its dummies within 12 um; mirror L 2, 4 um; the least widths | ENC |
| VCN and VCP levels | again, after the devices have moved them | least headroom, maximised |

   Every candidate is predicted at seven corners: the five hot ones, and ss_cold and sf_cold at
   1.71 V. It is feasible when every pixel device stays 50 mV into saturation at all seven,
   the rise stays within 36 ns (40 ns less a 10% margin; the prediction holds OUT's extracted
   wiring and falls within 5% of the extracted bench, doc/prediction.md), the ENC within 102 e-, and the
   closed-loop time constant is at least four times the folding node's (`pole_ratio_min`).
   Figures within 1% of the least count as equal, since the prediction's own error is several
   times larger. Of those, the least gate area wins for the input device, the cascodes and the
   levels (capacitance), and the greatest for the mirrors (sinks, load, feedback), whose
   mismatch the prediction does not hold.
5. Cf: the count of units (3 to 5, in a row of at most 20 um) with the least gain spread over
   the MIM corners, and the side that centres the predicted gain at tt_hot and tt_cold on
   98 mV/fC (the geometric mean of the limits), with the layout's net addition to Cf (0.03 fF,
   from the extracted gain at tt against the schematic's) added.

The design inputs carry the wiring capacitance at IN of the extracted layout (33.1 fF besides
the IN to OUT coupling), so that C_T, the ENC and the gain deficit count it, and OUT's wiring to
the supplies (14.6 fF), which the closed-loop time constant counts.

Finally, every row is checked at its own worst corners, each also at 1.71 V: ENC at the five hot
corners, rise at ss_hot and sf_hot, gain at the ten cold and hot corners, headroom and the pole
ratio at all 30, and the supply current at IREF + 5%. A request that misses is refused with the
row, corner and predicted figure, and nothing is written.

The run of commit f2a7bba (in `make`, 7 min 23 s on one core of this machine) settled in two
passes: the second changed nothing. Its choices:

| device | chosen | predicted at the step |
|---|---|---|
| sinks | 4 units of 2 x 1 um a group, one resistor unit under each group | ENC 81.1 e- (sf_hot) |
| load | 2 units of 2 x 4 um (cascode branch IREF) | ENC 81.1 e- |
| input | 8 units of 2 x 0.35 um | ENC 81.7 e- |
| cascode | 3 units of 1 x 0.5 um | rise 23.3 ns (ss_hot) |
| load cascode | 1 unit of 1 x 0.25 um | rise 22.4 ns |
| feedback | tail 0.55 x 4, pair 0.55 x 1, mirror 0.42 x 4 um (unchanged) | ENC 81.8 e- |
| VCN, VCP | six resistor units; a 1 x 2 um diode | least headroom 52 mV (ss_hot) |
| Cf, Cinj | 4 units of 4.21 um; 3 units of 2.3 um | |

The bound on the pole ratio came from the first full run, which had none. It chose a cascode of
one 4 x 0.25 um unit, sinks of 2 x 4 um and a load at half of IREF. Its folding-node pole fell
to 4.4 ns, against a closed-loop time constant of 7 ns. After extraction (signoff run on that
cell, not committed) the step overshot: at tt_cold, OUT peaked 2% above its value at 100 ns.
The gain then reached 118.5 mV/fC at fs_cold, 1.2% inside the limit, where the prediction said
114.2. With the bound, the least ratio of the chosen cell is 4.59 (ss_cold), and the gain after
extraction is at most 112.8 mV/fC.

The margins after extraction, row by row at the worst corner of each, of three cuts. The
hand-set cut is from the sign-off run on commit d74713a. The first tool's cut, which chose only
the input device and Cf, is from the run on commit 954ed99. The tool's cell is from the run on
commit f2a7bba.

| row | limit | hand-set cut | margin | input and Cf chosen | margin | every device chosen | margin |
|---|---|---|---|---|---|---|---|
| gain, low | 80 mV/fC | 84.4 (tt_hot) | 5.5% | 83.6 (tt_hot) | 4.5% | 84.0 (ff_hot) | 5.0% |
| gain, high | 120 mV/fC | 115.4 (fs_cold) | 3.8% | 113.9 (fs_cold) | 5.1% | 112.8 (fs_cold) | 6.0% |
| rise | 40 ns | 36.5 (ss_hot) | 9% | 30.2 (ss_hot) | 25% | 27.3 (ss_hot) | 32% |
| enc | 120 e- | 88.2 (sf_hot) | 27% | 76.4 (ss_hot) | 36% | 77.6 (ss_hot) | 35% |
| idd, samples | 10 uA | 9.71 | 2.9% | 9.59 | 4.1% | 9.47 | 5.3% |
| width | 40 um | 37.0 | 7.5% | 37.0 | 7.5% | 37.0 | 7.5% |
| height | 40 um | 35.62 | 11% | 33.68 | 16% | 34.68 | 13% |

No row that the hand-set cut meets is lost. The ENC is 1.2 e- above the first tool's cut. That
cut had twelve input units, where the 1% rule now takes the smallest count within 1% of the
least ENC.

### 7.1 The cell with the tables of nine VDS values

Commit a907af5 rebuilt the tables with VDS values at 0.15, 0.2 and 0.45 V and a cubic look-up
across VDS and VSB (doc/device-tables.md section 3), which moves every look-up between grid
values. The same search then settled in two passes on another cell:

| device | chosen (commit a907af5) | chosen before (commit f2a7bba) |
|---|---|---|
| sinks | 4 units of 2 x 2 um a group, one resistor unit under each | 4 units of 2 x 1 um |
| cascode | 2 units of 2 x 0.25 um | 3 units of 1 x 0.5 um |
| bias cell sink replicas | 2 x 2 um | 2 x 1 um |
| Cf | 4 units of 4.24 um | 4 units of 4.21 um |
| input, load, load cascode, feedback, VCN, VCP, Cinj | unchanged | |

The sinks work at a VDS of about 0.26 V (the benches' working point puts the fold node at 0.61 V
and the sink sources at 0.35 V), between the old grid values 0.1 and 0.3 V, where the old
look-up erred most (doc/device-tables.md section 4.1). The prediction of the chosen
cell is ENC 81.1 e- (sf_hot), rise 22.7 ns (ss_hot), least headroom 59 mV (sf_cold at 1.71 V
and ss_hot), least pole ratio 4.96 (fs_cold at 1.71 V) and idd 9.31 uA at tt with IREF + 5%.
After extraction (R+C, section 2) the cell keeps every row:

| row | limit | cell of f2a7bba, C only | margin | cell of 5577df9, R+C | margin |
|---|---|---|---|---|---|
| gain, low | 80 mV/fC | 84.0 (ff_hot) | 5.0% | 83.1 (ff_hot) | 3.9% |
| gain, high | 120 mV/fC | 112.8 (fs_cold) | 6.0% | 112.1 (fs_cold) | 6.6% |
| rise | 40 ns | 27.3 (ss_hot) | 32% | 26.1 (ss_hot) | 35% |
| enc | 120 e- | 77.6 (ss_hot) | 35% | 78.2 (ss_hot) | 35% |
| idd, samples | 10 uA | 9.47 | 5.3% | 9.53 | 4.7% |
| height | 40 um | 34.68 | 13% | 34.71 | 13% |

The low side of the gain lost 1.1 points of margin: the predicted gain at the high-capacitance
corners was 84.5 mV/fC, and the extracted cell gives 83.1.

### 7.2 The feedback pair in two units

To draw the feedback pair common-centroid (section 4) each of its devices is two units
(`pairUnits`), and the grid of the pair step is the unit length, 1, 2 or 4 um. Two layout
inputs bound the matched rows with their dummies: the pair's row (six units) within
`pair_row_max` = 12 um, the room that the load band leaves, and a sink row (four units and two
dummies) within `sink_row_max` = 18 um, the room beside the feedback mirror. Without the
bounds the search chose pairs of 2 x 0.55 x 4 um and sinks of 2 x 4 um, rows of 29 um. With
them it chose two units of 0.55 x 1 um for each pair device (twice the W/L of the single
0.55 x 1 um unit before) and left every other device as in section 7.1. Cf became 4.35 um after the
design inputs at IN were taken again from the extraction of the redrawn cell.

The prediction left out OUT's wiring, and after the redraw it understated the rise time by 27%
at tt, outside the 20% that doc/prediction.md accepts. With OUT's extracted wiring to the
supplies in the load at OUT (`output_parasitic`, 14.6 fF), the error is within +5% at every
corner, and the sizing's rise margin was cut from 25% to 10%. The first search with it chose a
load of one unit (IREF / 2 in the cascode branch), which the prediction favoured by 3 e- of
ENC. After extraction that cell kept gain, rise and ENC (rise at most 33.1 ns at sf_hot, ENC at
most 75.6 e-), but its INL reached 1.35% at ss_cold against the 1% limit, which the prediction
does not hold (`signoff run` on that cell, not committed). The load step therefore starts at two
units, and the search returns the cell of section 7.1 with the two-unit pair.

| row | limit | cell of 5577df9 | margin | cell of 5b9afe9 | margin |
|---|---|---|---|---|---|
| gain, low | 80 mV/fC | 83.1 (ff_hot) | 3.9% | 83.5 (ff_hot) | 4.4% |
| gain, high | 120 mV/fC | 112.1 (fs_cold) | 6.6% | 114.5 (fs_cold) | 4.6% |
| rise | 40 ns | 26.1 (ss_hot) | 35% | 34.3 (ss_hot) | 14% |
| enc | 120 e- | 78.2 (ss_hot) | 35% | 78.5 (fs_hot) | 35% |
| idd, samples | 10 uA | 9.53 | 4.7% | 9.63 | 3.7% |
| height | 40 um | 34.71 | 13% | 37.21 | 7.0% |

## 8. Charge injection: INL, recovery and calibration

The inl bench (benches/csa/inl.sp) first calibrates the injection capacitor at its corner, as a
user would with a 55Fe source. An ideal 1619 e- charge (a 1 ns current pulse into IN) and a
100 mV INJ step each give an amplitude, and Cinj = 1619 e / V, where V is the INJ step that
gives the charge's amplitude. INJ then steps down from its 0.9 V level by that corner's
calibration for 0.5, 1, 2, 4, 8, 12, 16 and 20 ke-, each step its own 420 ns transient from the
operating point with a 2 ns largest step and only OUT saved. For 2 to 20 ke- a second run of 6 us
plus the charge over 0.25 nA gives the time that OUT spends more than 10 mV above its baseline.
benches/csa/inl_post.tcl fits both series with a least-squares line in charge. The INL is the
largest deviation of the amplitudes from their line over the amplitude at 20 ke-, and the
recovery non-linearity the largest deviation of the times over the longest time. The fe55 bench
(benches/csa/fe55.sp) repeats the calibration and sets it against the AC current that the
string delivers into IN at 1 MHz, over 2 pi f V (cinj_ac_f). Both benches run at the nominal
reference current only.

The figures below come from `signoff run signoff/csa.toml` on commit 3b39204 (extracted
netlists, 15 corners).

| row | limit | worst over 15 corners | best |
|---|---|---|---|
| inl | 1% of full scale | 0.041% (ff_hot) | 0.032% (sf) |
| recovery_linearity (stretch) | 5% | 4.19% (fs_hot) | 1.47% (ff_cold) |

At tt the 1619 e- charge gives 25.2 mV and the calibration 4.19 fF, and 20 ke- gives 311.9 mV.
The recovery takes 3.25 us at 2 ke- and 10.3 us at 20 ke-. Small charges decay exponentially
through the conductance of the feedback pair, while large ones discharge at nearly constant
current, so the times bend away from a straight line at the small-charge end.

In the AC run of the fe55 bench, IN and OUT are each held by 1 uF to a source of AC 0, which
leaves the operating point as it is, and INJ carries AC 1. Every current into IN then comes from
the INJ side, which is the charge that the virtual-ground input receives, so the calibration and
cinj_ac_f measure the same capacitance. The current into INJ (cinj_inj_side_f) is printed as well
but not judged: it also charges 0.20 fF from INJ to VSS and 0.84 and 0.72 fF from the string's
two inner plates to VSS, and that charge never reaches IN. Judged against it, the row missed by
16.5 to 21.8% at every corner (commit 3b39204). The table below gives the fe55 figures from
`signoff sim signoff/csa.toml fe55 --corner NAME`, run once for each of the 15 corners, on the
extracted netlists (capacitance only) and with `--schematic`, on base commit e203494 with the
bench of this section.

| netlist | fe55_calibration (stretch, 3%), worst | best | cinj_ac_f | cinj_inj_side_f |
|---|---|---|---|---|
| extracted | 0.055% (ff_hot) | 0.0008% (ss_cold) | 3.480 to 5.000 fF | 4.438 to 5.981 fF |
| schematic | 0.026% (ss_cold) | 0.0003% (fs_hot) | 3.291 to 4.815 fF | equal to cinj_ac_f |

At tt the extracted cell calibrates at 4.190 fF against 4.189 fF into IN and 5.160 fF into INJ.
The charge into IN is 0.19 fF above the schematic's 4.002 fF. The extraction adds 0.71, 0.86 and
1.15 fF of wiring capacitance across the three units, which more than makes up for what the inner
plates lose to VSS. OUT is held as well, because the string couples 0.14 fF (cia to cfa) and
0.08 fF (cib to cfb) into the inner plates of Cf, and a free OUT returns that charge through Cf
into IN. With IN held alone, cinj_ac_f read 4.196 fF at tt, and the error was 0.15% at tt, 0.16%
at ss_hot and 0.23% at ff_cold on the extracted netlists, while on the schematic the two set-ups
agree within 0.0001% at these three corners. At the low-capacitance MIM corners a 20 ke- step
needs 0.92 V, so INJ reaches -0.02 V (the bench's source is ideal).

## 9. Supply rejection

The psrr bench (benches/csa/psrr.sp) puts 1 V of AC on the pixel's VDD and on the column bias
cell's together and reads OUT at 1 MHz. The stretch row asks for 40 dB. On commit 61fe00a the
extracted cell gives -28.8 dB (ff_cold) to -26.3 dB (tt_hot) over the 15 corners (`signoff run
signoff/csa.toml`): OUT moves 21 to 27 times as much as the supply. The input
device's source is on VDD while the detector capacitance returns to VSS, so a supply step acts as
a step on the input device's gate and reaches OUT multiplied by about C_T / Cf (230 fF over 10 fF,
27 dB). A separate, filtered source supply for the input device would be the cure; the cell does
not have one.

## 10. Crossings and the 500-sample run

`make crossings` ran the pulse bench once at the 24 crossing corners of signoff/crossings.toml:
the other resistor and MIM pairing at -30 and 85 C, both pairings at 27 C, and ff and fs at 85 C
and 1.71 V with both pairings (doc/crossings.md, commit 61fe00a). Every case meets the gain and
rise rows. The gain follows the MIM corner alone (84.0 to 84.6 mV/fC at high capacitance, 112.2 to
112.8 at low), and the rise time the MIM corner and the temperature (at most 27.5 ns, fs at 85 C,
1.71 V, low capacitance). The transistor corner moves the rise time by at most 0.3 ns and the
gain by at most 0.4 mV/fC, because every current follows IREF and the input device runs near
weak inversion.

`make mc500` ran the op, pulse and noise benches over 500 mismatch samples at tt
(doc/mc500.md, commit 61fe00a). No value of gain, rise, enc or idd falls outside its limit. The
supply current is the closest: mean 8.77 uA, sigma 0.40 uA, 9.86 uA at the worst sample, so the
limit lies 3.0 sigma above the mean. The run found two samples whose baseline sat 50 mV above
VBL with a good operating point; the benches' working-point window was widened from 50 mV to
0.2 V for them (design review L8).

## 11. Baseline spread

The output baseline over 500 samples has a sigma of 13.1 mV against the 5 mV stretch row. The
baseline settles where the feedback stage's two currents into IN balance, so it follows the
offset of the feedback pair and mirror. The op bench over 40 samples at tt on the schematic
(`signoff sim signoff/csa.toml op --corner tt --samples 40 --schematic`, the cell of commit
61fe00a with the feedback devices changed in a copy) gave:

| feedback pair | feedback mirror | baseline sigma |
|---|---|---|
| 0.55 x 1 um (the cell) | 0.42 x 4 um | 12.5 mV |
| 0.55 x 4 um | 0.42 x 4 um | 8.5 mV |
| 2 units of 0.55 x 4 um | 0.42 x 4 um | 8.1 mV |
| 2 units of 0.55 x 4 um | 2 units of 0.42 x 4 um | 8.2 mV |
| 2 x 1 um | 0.42 x 4 um | 7.6 mV |

A larger pair brings the sigma down to about 8 mV, and a larger mirror adds nothing, so some
other source of about 7 mV remains. None of these reaches 5 mV. The longer pairs raise the tail
node until the tail leaves saturation at ss_cold and sf_cold at 1.71 V (as `consize predict`
finds), so the sizing refuses them. The 2 x 1 um pair is feasible but costs 1.5% of predicted ENC, more than the
sizing's 1% tolerance, and the prediction holds no mismatch to weigh against it. The cell keeps
its 0.55 x 1 um pair.

Commit 5b9afe9 redrew the pair common-centroid, ABBA with a dummy at each end, which needs two
units of each device; the sizing chose 0.55 x 1 um units (section 7.2). The baseline sigma over
the 40 samples of `signoff run signoff/csa.toml` on that commit (R+C) is 10.5 mV, against
11.3 mV for the single-unit pair of commit 5577df9. The mismatch samples are drawn for each
device on its own and hold no gradient across the cell, so the common-centroid placement does
not show in this figure: the 0.8 mV come from the pair's doubled area. The stretch row still
misses.

## 12. R+C extraction

The locked specification binds every row on the R+C extracted netlists. signoff/csa.toml sets
`parasitics = "rc"` for csa and csa_bias, so signoff extracts the wire resistance with Magic's
`extresist` besides the capacitance. The two runs below are on the cell of commit 5577df9, on
this machine:

- R+C: `signoff run signoff/csa.toml` inside `.ci/run` on a clean clone of commit 5577df9,
  pinned to two cores (SIGNOFF OPEN, only va_gain and va_rise open).
- C only: `signoff run build/ctest/csa-allc.toml -j 5 --only spec --out build/signoff/csa-c2`
  on commit 3114b78 (the same cell and benches), where build/ctest/csa-allc.toml is
  signoff/csa.toml with both cells at `parasitics = "c"`.

### 12.1 Figures

The corner columns are the project's corner rows (15 corners, three IREF values); the sample
columns are the locked rows (40 samples at tt).

| row | limit | C only | R+C |
|---|---|---|---|
| gain, 15 corners | 80 to 120 mV/fC | 83.13 (ff_hot) to 112.07 (fs_cold) | 83.12 (ff_hot) to 112.11 (fs_cold) |
| gain, 40 samples | 80 to 120 mV/fC | 96.12 to 96.62 | 96.10 to 96.60 |
| rise, 15 corners | at most 40 ns | 26.06 (ss_hot) | 26.14 (ss_hot) |
| rise, 40 samples | at most 40 ns | 21.05 | 21.13 |
| ENC, 15 corners | at most 120 e- | 77.29 (ss_hot) | 78.16 (ss_hot) |
| ENC, 40 samples | at most 120 e- | 68.79 | 69.67 |
| idd, 15 corners | at most 10 uA | 9.256 (ff_hot) | 9.255 (ff_hot) |
| idd, 40 samples | at most 10 uA | 9.534 | 9.533 |
| inl | at most 1% | 0.048 (ff_hot) | 0.083 (ss_cold) |
| recovery_linearity (stretch) | at most 5% | 4.20 (fs_hot) | 4.21 (fs_hot) |
| fe55_calibration (stretch) | at most 3% | 0.004 to 0.067 | 0.012 to 0.23 |
| psrr (stretch) | at least 40 dB | -28.68 to -26.25 | -28.70 to -26.27 |
| baseline_spread (stretch) | at most 5 mV | 11.38 mV | 11.29 mV |

The wire resistance costs 0.9 e- of ENC and 0.1 ns of rise at the worst corner, and
moves the gain by less than 0.1%. The INL at the cold corners rises from about 0.04% to at most
0.083%, far inside its 1% limit; on the cell of commit e203494 the same comparison gave the
same rise (0.041 to 0.080%), and 0.9 e- of ENC and 0.1 ns of rise. The five planted faults are
caught on the R+C netlists: cf_doubled by gain_corners, input_current_quartered by rise_corners
and by enc_corners.

### 12.2 Run cost

With the tap strips and rings of csa_bias contacted all along, Magic's resistance network of
that cell held 28,011 resistors, 18,972 of them on VDD and 8,142 on VSS. In Magic's network
the n-well joins each tap contact to the contacts in the same column of the other strips and
of the ring, and the network that signoff keeps couples the filter units' supply pieces far
across the array. A pulse run at tt (one thread, `rshunt=1e12`) then took 96 s of CPU against
3.7 s on the C-only netlists. The taps are now contacted every 10 um, on one grid for every
strip and ring; Magic's latch-up rules (LU.2, LU.3) and signoff's DRC pass. The network holds
3955 resistors, and a pulse run costs 12.3 s against 4.1 s (doc/budget.md section 1), 3.0 times
the C-only cost, against the goal of about twice.

The table gives the pulse bench at tt for the drawings that were tried, with the statistics
that ngspice prints for its last transient (`rusage all`). The fill-ins follow the run time
and, unlike it, do not depend on the load of the machine.

| csa_bias drawing | resistors | matrix non-zeroes | fill-ins | LU factor time of one transient |
|---|---|---|---|---|
| taps contacted all along (commit e203494) | 28,011 | 68,553 | 43,690 | 11.4 s |
| taps contacted every 10 um (commit 2525f9c) | 3955 | 20,189 | 20,548 | 0.87 s |
| taps every 20 um | 3275 | 18,834 | 18,902 | 0.68 s |
| taps every 24 um, 11 um off the grid origin | 2683 | 17,639 | 17,702 | 0.70 s |
| capacitor rows as one 8-finger device each (shared diffusion) | 3227 | 18,498 | 18,900 | 0.74 s |
| capacitor rows of four units (fails LU.2 as drawn) | 4703 | 21,685 | 19,316 | 0.96 s |
| csa_bias C only, csa R+C | 0 | 10,054 | 3438 | 0.13 s |
| both C only | 0 | 8055 | 124 | 0.03 s |

Each filter unit keeps its own gate, source and drain pieces on the R+C netlist, and the
units of one column of the array share one body node, so the 200 units form a mesh of
rows (rails and gate bars) and columns (bodies). With every supply piece of csa_bias merged
into its net by editing the extracted netlist (not a drawing) the fill-ins fall to 5154 and
the pulse run still costs 1.8 times the C-only run. ngspice's KLU solver (`.options klu`)
runs the pulse bench on these netlists at 1.8 times the C-only cost, but ngspice 45 refuses
`.noise` under KLU, so it cannot stand in `[spice]`. The op, pulse, inl, fe55 and psrr decks
select it themselves (commit a907af5), and the noise bench keeps the default solver
(doc/budget.md section 1).

## 13. Behavioural model and hand-over

The hand-over views of the cell are the xschem symbols `cells/csa/csa.sym` and
`cells/csa_bias/csa_bias.sym` and the Verilog-A model `cells/csa/csa.va` (module `csa_va`).

### 13.1 Symbols

Each symbol has one pin a port of its subcircuit, in the port order, with a direction, a pin
number and a description, and a format string `@name @pinlist @symname`. xschem takes the
order of `@pinlist` from the `.subckt` line of the netlist that the symbol's `spice_sym_def`
includes, not from the order of the pin boxes. The test (tests/symbols.test) therefore
reads both: it compares the pin boxes in file order with the ports of the cell's netlist and
netlists a schematic with one instance of each symbol (xschem `-n -s -q -x`, no display),
comparing the instance line with the ports. A symbol with IN and OUT swapped fails both. xschem
3.4.7 leaves an instance of a symbol that it cannot find out of the netlist and exits with
code 0, so the test fails on a missing `x1` line rather than on the exit code (symbols-3.5).

### 13.2 Model

The model holds the charge on Cf as one state. IN is held at the cell's operating point
(`v_in`, 0.866 V) through 1 kOhm and 33 fF, so a charge into IN flows into the charge state;
the 4 fF injection capacitor joins INJ to IN. The feedback is the cell's Krummenacher stage in
subthreshold: a pair that shares the current `i_feedback` (0.5 nA) between the IN side and the
mirror side by exp((V(tail) - v)/v_pair), a tail state `c_tail` and a mirror-gate state
`c_mirror` that lag the pulse, and the mirror's output current subtracted on IN. The charge
state reaches OUT through a dominant pole `tau_dominant` and a second pole `tau_second`, with
the gain 1/Cf less `deficit`, on top of VBL and the cell's baseline offset `v_offset`. VDD
draws `i_supply`. The bias pins VBP, VBN, VCN, VCP and VFB are ports only: the model draws
nothing from them, and `i_feedback` is a parameter, not a function of VFB.

Cf (10.155 fF) comes from the kit's MIM model at tt (2 fF/um2, the plate grown by 0.15 um:
40.5 fF a plate, four in series) and 0.03 fF of extracted wiring. `v_offset`, `v_in` and
`i_supply` are figures of the va bench at tt. `benches/csa/va_fit.py` fits the rest from the
waves of the cell that the bench writes: first `tau_dominant`, `tau_second` and `deficit` on
the 4 ke- edge (20 to 150 ns), then the four recovery parameters on both charges after
0.2 us, then the edge again (Nelder-Mead, 60 iterations a stage, one thread). Of each state
only the product C x v is fixed by the waves; the fit keeps the pair that it reaches. On the
waves of the sign-off run of commit 1fc2147, `$PYTHON_EXE benches/csa/va_fit.py --run
build/signoff/csa/spec/va/tt` gives the parameters of the model's header to four digits, with
0.156% rms error on the edge and 1.46% rms on the recovery.

The tests (tests/va.test) check the model alone against hand figures: with Cf = 10 fF and no
deficit the gain is 99.90 mV/fC (1 fC / 10 fF = 100 mV), with the fitted deficit 98.96 against
99.05 by hand, and with `i_feedback` halved the recovery time is 2.003 times as long.

### 13.3 Model against the cell

The va bench (benches/csa/va.sp) runs the extracted cell and the model side by side, each with
Cd = 200 fF and CL = 20 fF and the same ideal 1 ns current pulse, for 4 ke- (gain and 10 to
90% rise) and 20 ke- (time that OUT spends more than 10 mV above its baseline). The figures at
tt are from `signoff run signoff/csa.toml` on commit 1fc2147; the other corners from `signoff
sim signoff/csa.toml va --corner NAME --samples 0 -j 1` on commit 927c46d (the same cell and
model), once for each corner. Only tt is judged (rows va_gain and va_rise, at most 10%).

| corner | cell gain (mV/fC) | model gain | gain error (%) | cell rise (ns) | model rise | rise error (%) | cell recovery (us) | model recovery | recovery error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97.46 | 97.45 | 0.006 | 25.00 | 24.96 | 0.16 | 10.08 | 10.18 | 1.02 |
| ss | 97.52 | 97.45 | 0.07 | 25.02 | 24.96 | 0.23 | 10.14 | 10.18 | 0.45 |
| ff | 97.37 | 97.45 | 0.08 | 24.99 | 24.96 | 0.14 | 10.03 | 10.18 | 1.52 |
| sf | 97.57 | 97.45 | 0.12 | 25.03 | 24.96 | 0.28 | 10.15 | 10.18 | 0.28 |
| fs | 97.47 | 97.45 | 0.03 | 24.96 | 24.96 | 0.00 | 10.00 | 10.18 | 1.79 |
| tt_cold | 114.14 | 97.45 | 14.62 | 23.97 | 24.96 | 4.13 | 9.91 | 10.18 | 2.79 |
| ff_cold | 114.06 | 97.45 | 14.56 | 23.93 | 24.96 | 4.32 | 9.88 | 10.18 | 3.10 |
| fs_cold | 114.14 | 97.45 | 14.62 | 23.93 | 24.96 | 4.29 | 9.82 | 10.18 | 3.70 |
| ss_cold | 84.32 | 97.46 | 15.59 | 18.71 | 24.97 | 33.42 | 11.04 | 10.21 | 7.55 |
| sf_cold | 84.03 | 97.45 | 15.97 | 18.59 | 24.96 | 34.31 | 10.22 | 10.18 | 0.39 |
| tt_hot | 83.74 | 97.45 | 16.37 | 25.46 | 24.96 | 1.97 | 10.41 | 10.18 | 2.19 |
| ff_hot | 83.66 | 97.45 | 16.48 | 25.49 | 24.96 | 2.09 | 10.36 | 10.18 | 1.70 |
| fs_hot | 83.78 | 97.45 | 16.32 | 25.42 | 24.96 | 1.81 | 10.33 | 10.18 | 1.44 |
| ss_hot | 113.66 | 97.45 | 14.26 | 32.90 | 24.95 | 24.15 | 10.23 | 10.18 | 0.48 |
| sf_hot | 113.56 | 97.45 | 14.19 | 32.82 | 24.96 | 23.96 | 10.26 | 10.18 | 0.74 |

At the five corners at 27 C, where the MIM capacitor is at its typical value, the model is
within 0.12% in gain, 0.28% in rise and 1.8% in recovery. At the cold and hot corners the
specification sets the MIM corner low or high, and the model, which is one model, misses the
gain by 14 to 16%. The gain error follows Cf: at the low-capacitance MIM corner (1.78 fF/um2,
the plate grown by 0.055 um) four plates in series give 8.64 fF, 8.67 fF with the wiring, or
114.3 mV/fC by hand with the fitted deficit, against the cell's 114.14 at tt_cold. Setting `cf` for the MIM corner is the user's remedy for the gain;
the rise would also need the input device's gm at that corner (rise errors of 24% at ss_hot
and sf_hot, 34% at ss_cold and sf_cold, where the larger Cf feeds back more).

The recovery after 20 ke- is S-shaped in the cell: OUT falls slowly at first, fastest near
the middle of its travel, and undershoots its baseline by 29.5 mV at 13.9 us before it settles
(the model: 21.9 mV at 14.0 us; datasheet figure 2). The feedback stage's internal nodes
explain it. With the va bench's deck of the 1fc2147 sign-off run cut to the 20 ke- run and
reading the cell's tail node ft and mirror node fd (a scratch run, not committed), ft rises
from 1.454 V before the pulse to 1.475 V at 3 us, while fd falls from 0.352 V to 0.311 V at
8 us and comes back to 0.354 V at 20 us. The mirror gate follows the pair's current with a
delay of microseconds, so the current that discharges IN is not I_F/2 at once. The model
carries the tail and mirror states for this lag; with them it gives the S shape, with the
smaller undershoot above. A model without those states was not run against the cell.

### 13.4 What the model does not hold

- Noise: the model is noiseless; the ENC is the noise bench's on the cell.
- Loads: it was fitted with Cd = 200 fF and CL = 20 fF; the rise does not follow other loads.
- Corners and mismatch: one set of parameters, at tt (section 13.3).
- Leakage: the model was not compared with the cell under detector leakage.
- Bias: the bias pins draw no current, and the supply current is a constant.

## 14. Open points

- The baseline sigma (10.5 mV over 40 samples) misses the 5 mV stretch row.
- The rise keeps 14% of margin at ss_hot (34.3 ns); the second pair unit's gate and OUT's
  screened wire cost 8 ns against the cell of commit 5577df9.
- The sizing's search turns on figures within 1% of each other. With the load of one unit
  still allowed, `output_parasitic` at 14.5 fF gave the one-unit load alone, and at 14.9 or
  15 fF also sinks of 2 x 1 um and a cascode of 1 x 0.25 um (`make sizes` runs before commit
  0795b43). The prediction holds no INL, so the load's smallest count is set by hand.
- The psrr stretch row misses (section 9).
- The ENC leaves out the bias cell's resistor bodies (about 3 e-).
- idd has 3.7% of margin over the samples at IREF + 5%; the sinks' ratio sets it.
- The sizing does not choose the bias filters (40 units of 5 x 5 um a line): the prediction
  holds no noise of the bias lines, so no figure would choose them.
- The mirrors take the greatest area among equal figures because the prediction holds no
  mismatch; a mismatch term would let the search trade it against capacitance.
- With KLU a pulse run on the R+C netlists costs 1.5 times its cost on the C-only ones, but the
  noise run, which cannot use KLU, 3.8 times (section 12.2, doc/budget.md section 1); the goal
  was about twice.
