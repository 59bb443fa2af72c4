# Shaper and shaper_bias: design study

## 1. Design

The shaper is the CR-RC stage after the CSA of architecture section 11.1: a capacitively coupled
charge amplifier. Cc couples the CSA's output (IN) into the summing node `sum`. A cascoded
common-source stage with a pfet input (m1, cascodes m2 and m3, sink chain m4) drives OUT, and
Cfs closes the loop from OUT to `sum`. A pseudo-differential transconductor across Cfs sets the
CR time constant and holds the output baseline at VBS (a chip-wide DAC voltage, 1.35 V in the
benches): an nfet pair of long chains (mt1 on OUT, drain on VDD; mt2 on VBS, drain on `sum`) on
a tail chain (mtt), with a pfet chain (mts) that feeds `sum` with half the tail's current. Cc,
Cfs and the 10 fF-class load CL are banks of one MIM unit (cap_mim_m3_1, 2 x 2 um), so the gain
is a ratio of unit counts that does not follow the MIM corner.

shaper_bias is the column's bias cell (one per 64 pixels). A PTAT core (mb1 and mb2, a
weak-inversion nfet pair of ratio 8, over 20 units of res_xhigh_po_0p35 of 10.5 um, with the pfet
mirror mb3 and mb4) sets a current that rises with temperature. Feeders of that current drive
the diode of each line the pixel takes: VGN (the gain stage's sink), VTN (the tail), VSP (the
source, through VRN), VCN and VCP (the cascode gates). MOS capacitors of 2/4 um units decouple
VBN, VBP, VRN, VGN, VTN and VSP. The start-up path is ms1 (a pfet chain with its gate on VSS), ms2
(which pulls the sense node `su` low once the core runs) and ms3 (from VBP to VBN while `su` is
high).

Both cells use only nfet_01v8, pfet_01v8, res_xhigh_po_0p35 and cap_mim_m3_1 of the kit, every
MOS device a unit of the tables' grid (nf = 1) repeated with m or in a series chain (the sizes
format's key `series`, doc/sizes-format.md), and no ideal element. The ports are the following.

| cell | ports |
|---|---|
| shaper | IN OUT VBS VGN VTN VSP VCN VCP VDD VSS |
| shaper_bias | VGN VTN VSP VCN VCP VDD VSS |

The layouts and their floorplans are described in doc/shaper-layout.md.

## 2. Sizes

`consize size design/shaper.tcl` writes cells/shaper/sizes.tcl and cells/shaper_bias/sizes.tcl
(section 3). The following table gives the sizes of the signed-off run of section 5 (commit of
that run), as units in series times parallel units.

| device | role | type | unit W / L (um) | series x m |
|---|---|---|---|---|
| m1 | gain stage input | pfet | 2 / 0.5 | 1 x 6 |
| m2, m3 | cascodes | pfet, nfet | 1 / 0.5, 1 / 1 | 1 x 6 each |
| m4 | sink | nfet | 0.42 / 4 | 4 x 4 |
| mt1, mt2 | transconductor pair | nfet | 0.42 / 4 | 6 x 1 each |
| mtt | tail | nfet | 0.42 / 4 | 6 x 1 |
| mts | source into sum | pfet | 0.55 / 4 | 12 x 1 |
| cc, cfs, cl | MIM banks | cap_mim_m3_1 | 2 x 2 | 8, 4, 1 units |
| mb11, mb12 | VTN feeder and diode | pfet, nfet | 0.55 / 4, 0.42 / 4 | 8 x 32, 6 x 8 |
| mb15, mb16 | VRN feeder and diode | pfet, nfet | 0.55 / 4, 0.42 / 4 | 8 x 8, 8 x 8 |
| mb13, mb14 | VSP feeder and diode | nfet, pfet | 0.42 / 4, 0.55 / 4 | 8 x 16, 12 x 8 |
| mb8 | VCP diode | pfet | 0.55 / 4 | 6 x 1 |

The other bias devices keep the first cut's sizes (benches/shaper/cut1-result.md section 1.2)
with their pfet units at the tables' least width of 0.55 um.

## 3. Sizing

### 3.1 Prediction from the device tables

`consize::shaper::predict` (lib/consize/shaper.tcl) gives, at each corner, the currents, the
operating point, peak time, peak gain, the ramp's offset, added noise and supply current.

- **Chains.** A chain of N equal units in saturation is treated as one device of N times the
  length. At a given VGS and VSB it carries 1/N of the unit's current, with gm and thermal noise
  1/N and flicker noise 1/N^3 of the unit's at N times the chain's current, and N times its gate
  capacitance. Against a direct ngspice .op of eight nfet units of 0.42/4 um at VGS = 0.9 V, the
  model reads 13% high (tests/shaper_size.test, shaper-size-3.1). Mirrors between equal chains
  cancel this error: the tail and source currents at tt came out within 1% of the schematic's.
- **Bias.** The PTAT core is solved from VGS1(I) = VGS2(I, VSB = I R) + I R with R from an ngspice
  run of the resistor unit at the corner. Every line current follows by mirror ratios, and each
  pixel current from its line's diode.
- **Small signal.** Four nodes: IN behind the CSA's output resistance, `sum`, OUT, and a lag node
  for the transconductor. The pair's current into `sum` lags OUT by the first-order channel delay
  of a long device, 0.4 Cgs / gm. A quasi-static model of the chains gave a gain of 1.25
  against 1.55 on the schematic, because the real transconductor lags by 16 degrees at 1 MHz and
  the loop peaks near 2 MHz. The bootstrapped share of mt1's gate capacitance (the tail node
  follows OUT by gms_a / (gms_a + gms_b)) loads OUT. The step response to the CSA's step, rise
  and discharge ramp is integrated by the trapezoidal rule at 0.25 ns, and the ramp's steady
  offset at offset_time.
- **Noise.** A quarter of each pair device's and of the tail's noise current and all of the
  source's enter `sum`. The gain stage's input and sink enter OUT. The noise of the VGN, VTN and
  VSP lines (diode and feeder, filtered by the line's capacitance with 64 pixels' gates) reaches
  the pixel device on each. The output noise is integrated from 100 Hz to 1 GHz at 20 points a
  decade.
- **Wiring.** The layout's wiring enters from the R+C extraction as design inputs, as for the
  CSA: sum to IN 7.2 fF (beside Cc), sum to OUT 3.8 fF (beside Cfs), the rest of sum 9.6 fF and of
  OUT 20.8 fF. With them the model still peaked 7.7% before the extracted cell (1.061 to 1.095
  over the corners, sign-off of commit c6f212c), from the resistance of the long gates and the
  chains' inner capacitance. The design input extraction_peak_ratio (1.077) scales the predicted
  peak time by that ratio.

The model is set against second simulations in tests/shaper_size.test. On the schematic at tt
it gave 92.2 against 92.2 ns, 1.477 against 1.542 V/V and 256 against 236 e- of offset before
the wiring inputs were added (tolerances 8%, 5% and 15%), its supply current and baseline agree
within 5% and 10 mV, its added noise within 15% of a .noise of the schematic, and its
integration within 1% of ngspice on the same linear circuit.

### 3.2 Search

The search is the CSA's (lib/consize/search.tcl, shared): each step tries every combination of
its grid for one role, keeps the feasible candidates, takes the least figure and among figures
within 1% the least area (for the tail, the source and the pair the greatest, because their
mismatch sets the baseline), and passes repeat until one changes nothing. The shaper's steps are
the following.

| step | grid | figure |
|---|---|---|
| pair | series 6 to 12 units; lines 6 to 12 (source feeder units for four Cfs units, the tail's twice) | worst distance of the peak time from the centre of its window |
| mb8 (VCP diode) | 2 to 16 units in series | least headroom |
| tail | unit width 0.42, 1, 2 um; 4, 6, 8 units in series | greatest added noise |
| source | 8 or 12 units in series | greatest added noise |
| banks | Cc 6 to 14, Cfs 3 to 7 units | greatest added noise |

A candidate is feasible when every search corner (ff_cold, tt_cold, ss_cold, sf_cold, tt_hot,
ss_hot, sf_hot, ss) has an operating point on the tables' grid, headroom is kept, the peak time
lies within 80 to 120 ns, the supply current within 2 uA less 5%, and the gain within the
project's window of 1.32 to 1.66 V/V less 2%. A step leaves its own figure out of these
conditions. The banks are bounded by the layout's MIM block (at most ten columns of two units)
and the chains by twelve units (the layout held chains of twelve in 39.8 x 20.0 um; a source
chain of 24 folded into 40.3 x 20.3 um). The search starts from the first cut with three
changes that make the start meet every condition (lib/consize/shaper.tcl). After the search
every row is checked at the 15 corners. A row predicted to miss its limit is printed
(`predicted to miss its limit: ...`) and the sizes are written, because no candidate of the
grids meets it. The run takes about 3.5 minutes on one core.

The prediction of these sizes misses the added-noise row at ss_hot (45.2 e-) and sf_hot
(46.0 e-). Every candidate whose added noise was lower either left the peak-time window (larger
banks) or the supply current (more transconductor current).

## 4. Benches

The benches drive IN from an ideal source that reproduces the CSA's output through its output
resistance (252 kOhm, noiseless): a step of charge / 10.3 fF with a linear rise of 31.25 ns (the
CSA's 25.0 ns from 10 to 90% at tt, one rise for every corner, as benches/shaper/bench.inc
explains), then a constant-current discharge ramp at 0.25 nA / 10.3 fF. The ramp is slower than
the CSA's own discharge, which is about 0.4 nA (CSA datasheet, section 1). The rows at the peak
see the ramp only between the end of the rise and the peak, while the undershoot (stretch)
follows it over the whole recovery. OUT carries 10 fF for the discriminator.

| bench | deck | figures |
|---|---|---|
| shaper | pulse.sp (pulse.inc, pulse_post.tcl) | peak_ns, peak_gain (4 ke-), inl_pct (0.5 to 20 ke-), undershoot_pct (20 ke-), offset_e, idd_ua, baseline_v |
| shaper_hi | pulse_hi.sp | the same at charge / 8.7 fF (the CSA's highest gain) |
| shaper_noise | noise.sp | enc_added_e: output noise over the peak of one electron, 100 Hz to 1 GHz, the other 63 pixels as lumped line capacitance |
| startup | startup.sp | settle_us: from a zero start (every node at 0 V, supplies ramped in 1 us), the time until the core stays within 2% of its working point |

A mismatch sample runs the working point alone, because its rows judge idd_ua and baseline_v.
signoff/shaper.toml adds project rows: gain_window (1.32 to 1.66 V/V at every corner), inl_hi,
undershoot_hi (stretch) and startup (at most 150 us at every corner).

## 5. Sign-off

`signoff run signoff/shaper.toml` on commit 6a4d83f (cores 2 to 7 of this machine, 8 min
22 s wall, 45 min of CPU) passed DRC, LVS, R+C extraction, LEF, the rebuilt views, the lock and
the planted fault cfs_doubled (peak_gain 0.80 to 0.83 V/V with Cfs doubled), and ended `SIGNOFF FAIL` on three
spec rows: peak, noise and the project's startup row. With the rows of signoff/pending that name
them, the verdict is OPEN. The table gives every row on the R+C extracted netlists: the least
and greatest over the 15 corners, or the sample statistic.

| row | limit | least | greatest | worst corner | status |
|---|---|---|---|---|---|
| peak (ns) | 80 to 120 | 84.25 | 120.25 | ss_cold | missed by 0.25 ns |
| peak_gain (V/V) | 1.25 to 1.75 | 1.394 | 1.480 | ff_cold | met |
| gain_window (V/V, project) | 1.32 to 1.66 | 1.394 | 1.480 | ff_cold | met |
| inl (% of full scale) | at most 2 | 0.112 | 0.813 | sf_cold | met |
| inl_hi (%, project) | at most 2 | 0.184 | 1.165 | sf_cold | met |
| noise (e- rms) | at most 40 | 28.2 | 43.87 | sf_hot | missed at ss_hot (43.3) and sf_hot |
| idd (uA) | at most 2 | 0.907 | 1.776 | ss_hot | met |
| idd_samples (uA, 40 samples at tt) | at most 2 | 1.209 | 1.365 | sample 10 | met |
| baseline_spread (V, sigma of 40 samples) | at most 0.005 | | 0.00494 | tt | met, 1.3% margin |
| width, height (um) | 40, 20 | | 39.38 x 19.36 | | met |
| undershoot (%, stretch) | at most 5 | 1.31 | 2.19 | sf_hot | met |
| undershoot_hi (%, stretch) | at most 5 | 1.20 | 1.87 | fs_hot | met |
| startup (us, project) | at most 150 | 128.0 | 157.7 | ss_cold | missed at ss, sf, ss_cold, sf_cold |

The ramp's offset during the CSA's discharge is 175 e- (ff_cold) to 317 e- (ss_cold, tt_hot)
referred to charge, 0.5 to 0.65 of the closed form e tau I_d at the measured peak time. Every
corner's core settles from a zero start; the slowest, ss_cold, in 158 us after the supply ramp.
shaper_bias is 46.8 x 178.9 um (8,400 um2, one per column).

## 6. Prediction against the benches

doc/shaper-prediction.md (written by `tclsh benches/shaper/prediction_report.tcl
build/shaper/prediction.csv build/signoff/shaper/spec 6a4d83f`) sets the prediction of
`consize size design/shaper.tcl` against that run at every corner. The errors are:

| figure | error over the 15 corners |
|---|---|
| peak time | -2.5% (ss_hot) to +0.6% |
| peak gain | -2.4% to -0.1% |
| ramp offset | -6.9% to -2.9% |
| added noise | +4.3% to +9.3% (the prediction reads high) |
| supply current | +1.7% to +3.8% |
| baseline | within 8 mV |

The peak time's agreement holds the calibration of extraction_peak_ratio (section 3.1), which
was taken from the sign-off of other sizes (commit c6f212c); at these sizes it moved by at most
2.5%.

## 7. What misses, and the attempts

Three rows stay on signoff/pending with the figures above.

- **Added noise at ss_hot and sf_hot.** These corners have the low resistor at 85 C, so the PTAT
  core carries 63 nA against 45 nA at tt, and every current of the transconductor rises by 40%.
  By the prediction's breakdown the tail chain (a quarter of its noise current reaches `sum`)
  gives the most, then the pair devices and the source. The noise falls as one over the square
  root of the banks' capacitance when the transconductor's current follows Cfs, but the peak
  time's spread then grows (a larger share of the peak is Cfs / gm_f, which the MIM corner
  moves), and a bank of 10 and 5 units already left 120 ns at ss_cold in the prediction. Three
  recorded attempts: the first cut (46.0 e- at ss_hot on the schematic,
  benches/shaper/cut1-result.md), the second cut (49.3 e-, benches/shaper/cut2-result.md), and
  the search's cuts signed off on commits c6f212c (42.9 e-) and 6a4d83f (43.9 e-). The second
  cut's study names the next step: a gain-stage current that does not follow the PTAT core, a
  second reference in shaper_bias.
- **Peak time at ss_cold,** 0.25 ns over 120 ns. The spread of 1.43 over the corners leaves 5%
  of the window's 1.5. The pair's current moves in steps of one feeder unit a fourth of Cfs,
  about 6% of the peak time; the next step (82.7 to 116.9 ns predicted) breaks the supply
  current's 7.5% margin at sf_hot (1.877 uA predicted). With a margin of 5% the search took it,
  and its sign-off (the sizes of commit d0f1187) met the peak row, but its tail of four units,
  chosen for headroom at the larger current, gave a baseline spread of 7.1 mV and 45.5 e- at
  sf_hot. The margin went back to 7.5%.
- **Start-up (project row),** 158 us at ss_cold against the 150 us that the first cut's 98 us
  suggested. The transconductor's lines of twice the first cut's units, which brought the
  baseline spread from 6.9 to 4.9 mV, add their gate capacitance to VBP.

The baseline spread is met with 1.3% of margin, and a sigma of 40 samples is itself uncertain
by about 11%.

## 8. Earlier cuts

The first cut was sized by hand (benches/shaper/cut1-result.md): on the schematic it met peak
time (82 to 118 ns), gain, INL, supply current and undershoot at the 15 corners, missed the added
noise at ss_hot and sf_hot (46 e-) and the baseline spread (8.4 mV over 40 samples, about 7 mV of
it from the shared bias cell). The second cut (benches/shaper/cut2-result.md) lengthened the
tail, source and bias chains: baseline 6.2 mV, added noise 49 e- at ss_hot, start-up about 1 ms.
It found that the kit's mismatch model gives an instance with m > 1 the spread of one unit,
because the netlist passes m and not mult, so on the schematic only separate instances average.
The extracted netlists hold every unit as its own instance, so the sign-off's samples average
over the units as the silicon would; the schematic's mismatch figures of both cuts are
pessimistic for devices with m > 1.
