# Shaper cut 1: result

This study holds the first schematic cut of the shaper and its bias cell, sized by hand and
simulated on the kit's models at the 15 corners of `signoff/shaper.limits.toml`. It was made
before the shaper's sizing command exists, to find a circuit that the command can size: no
layout is drawn and no sign-off was run. The decks and scripts are in `benches/shaper/cut1/`
(run from the repository's root, for example `tclsh benches/shaper/cut1/op.tcl tt`), and every
figure below comes from the result files committed beside them. Section 8 records an earlier
cut whose files are not committed.

## 1. Design

The shaper is a capacitively coupled charge amplifier in the form of architecture 11.1. Cc
couples the CSA's output into the summing node `sum`. A single cascoded common-source stage
with a pfet input (M1, cascodes M2 and M3, sink M4) drives OUT, and Cfs closes the loop from
OUT to `sum`. A transconductor from OUT to `sum`, referred to VBS, sets the CR time constant
and holds the output baseline at VBS. All capacitors are `sky130_fd_pr__cap_mim_m3_1` of one
unit (W = L = 2 um, 9.25 fF nominal), so the gain Cc/Cfs is a ratio of unit counts and does not
move with the MIM corner.

The transconductor is pseudo-differential. An nfet pair (MT1 on OUT, MT2 on VBS) shares a tail
(MTT). MT1's drain goes to VDD, MT2's drain goes to `sum`, and a pfet source (MTS) feeds `sum`
with half the tail current. Each pair device is a series chain of eight 0.42/4 um units, which
puts it in moderate inversion and widens its linear range to cover the 0.47 V output swing of
20 ke-. Every current source in the pixel is a long series chain mirrored from a diode of the
same unit in shaper_bias, so its gm (and its noise current) is low.

shaper_bias holds the PTAT core and the lines of the column. The core is a weak-inversion nfet
pair (MB1 m = 1, MB2 m = 8) with 20 units of `sky130_fd_pr__res_xhigh_po_0p35` (L = 10.5 um,
about 1.55 MOhm) and a pfet mirror of long chains (MB3, MB4). It makes 45 nA at tt. Long-channel
feeders copy this current into the diodes of the lines VGN (gain stage sink), VTN (tail), VSP
(pfet source), VCN and VCP (cascode gates). MOS capacitors (2/4 um, m = 20) decouple VBN, VBP,
VRN, VGN, VTN and VSP. The start-up path is MS1 (16 series 0.42/4 pfets with the gate at VSS),
MS2 (nfet on VBN, which pulls the sense node `su` low once the core runs) and MS3 (nfet from VBP
to VBN, on while `su` is high).

The design is written by `benches/shaper/cut1/netlist.tcl` from the sizes dict `benches/shaper/cut1/sizes.tcl` into
`benches/shaper/cut1/shaper.spice` (written at each run, not committed). Ports are `shaper IN OUT VBS VGN VTN VSP VCN VCP VDD VSS` and
`shaper_bias VGN VTN VSP VCN VCP VDD VSS`. VBS is 1.35 V from an ideal source (the DAC).

### 1.1 Pixel devices at tt

The following table gives every shaper device with its unit, count, current and operating
point from `benches/shaper/cut1/build/op_tt.log` (tt, 27 C, VBS = 1.35 V). For chains, Vgs and Vds are those of
the unit at the drain end.

| device | type | unit W/L (um) | series x m | Id | gm (drain unit) | Vgs | Vds |
|---|---|---|---|---|---|---|---|
| M1 input | pfet | 2 / 0.5 | 1 x 6 | 1036 nA | 17.7 uS | 0.893 | 0.119 |
| M2 cascode | pfet | 1 / 0.5 | 1 x 6 | 1036 nA | 17.3 uS | 0.925 | 0.332 |
| M3 cascode | nfet | 1 / 1 | 1 x 6 | 1036 nA | 21.6 uS | 0.622 | 1.083 |
| M4 sink | nfet | 0.42 / 4 | 4 x 4 | 1036 nA | 9.9 uS | 0.738 | 0.124 |
| MT1 pair, OUT side | nfet | 0.42 / 4 | 8 x 1 | 89.7 nA | 1.53 uS | 0.738 | 1.190 |
| MT2 pair, VBS side | nfet | 0.42 / 4 | 8 x 1 | 89.7 nA | 1.53 uS | 0.743 | 0.300 |
| MTT tail | nfet | 0.42 / 4 | 8 x 1 | 179.3 nA | 2.45 uS | 0.715 | 0.216 |
| MTS source | pfet | 0.42 / 4 | 8 x 1 | 89.7 nA | 0.98 uS | 1.101 | 0.628 |
| CC | MIM | 2 x 2 | m = 8 | 74 fF | | | |
| CFS | MIM | 2 x 2 | m = 4 | 37 fF | | | |
| CL | MIM | 2 x 2 | m = 1 | 9.2 fF | | | |

The node voltages at tt are given below.

| node | V | node | V |
|---|---|---|---|
| OUT | 1.3484 | VBN (core) | 0.5109 |
| IN (after Rout) | 0.8000 | VBP (core) | 0.5724 |
| sum | 0.9066 | VGN | 0.8787 |
| a1 (M1 drain) | 1.6809 | VTN | 0.9363 |
| a3 (M4 drain) | 0.2649 | VSP | 0.4339 |
| ts (tail) | 0.4377 | VCN | 0.8872 |
| su (start-up sense) | 0.0184 | VCP | 0.7561 |
| r2 (resistor top) | 0.0697 | | |

The shaper draws 1.215 uA and shaper_bias 1.882 uA, so one pixel's share is 1.245 uA. The pixel
holds 66 transistor units (96 um2 of gate) and 13 MIM units (about 105 um2 on the MIM layer,
which can lie over the devices). A rough footprint of 300 um2 for the transistors suggests that
40 x 20 um can be reached, but no layout was drawn.

### 1.2 Bias devices

shaper_bias uses MB1 (nfet 2/4, m = 1), MB2 (nfet 2/4, m = 8), RB (20 x 10.5 um xhigh_po),
MB3 and MB4 (pfet 0.42/4, 8 in series), MB5 and MB6 (VCN, nfet diode of 24 series 0.42/4), MB7
and MB8 (VCP), feeders FGN (m = 6), FTN (m = 16), FRN (m = 4), FSP (m = 8), FCP (m = 1), all of
8 series 0.42/4 units, diodes DGN (4 series, m = 1), DTN (8 series, m = 4), DRN (8 series,
m = 4), DSP (pfet 8 series, m = 4), decoupling MD1 to MD6 (2/4, m = 20), and the start-up MS1
to MS3. The core currents are 45 nA at tt. Only `pfet_01v8` and `nfet_01v8` are used, every
device is one grid unit (nf = 1) repeated with m or in series, and no ideal element is in a cell.

## 2. Test conditions

The benches drive IN from an ideal pwl source through a noiseless resistor equal to the CSA's
output resistance. The source steps by Q / 10.3 fF from 0.8 V with a linear rise of 31.25 ns
(25 ns from 10 to 90%), then falls at 0.25 nA / 10.3 fF (24.3 mV/us) back to 0.8 V. OUT is loaded
with 10 fF for the discriminator. Model headers come from `consize::corners::header` of
`lib/consize/corners.tcl` for the 15 corners of `signoff/shaper.limits.toml`.

The CSA's output resistance was measured by an .ac of the extracted netlist
`build/signoff/csa/spec/pulse/tt/cells.spice` with the bias and bench elements of
that pulse bench (tt, 1 A/V test current into OUT; that deck is not committed). The result is given
below. The bench uses 252 kOhm, the value at 1.6 MHz, where the phase is 0.06 degrees.

| frequency | 1 kHz | 100 kHz | 1 MHz | 1.6 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| abs(Zout) | 2.4 kOhm | 306 kOhm | 255 kOhm | 252 kOhm | 236 kOhm | 47 kOhm |

Note that the locked row `peak_gain` is 1.25 to 1.75 V/V (output peak over the input step). The
architecture's 110 to 190 mV/fC corresponds to 1.13 to 1.95 V/V, so the locked row is the tighter one
and is the one held here. The tables give both, with mV/fC = gain x 97.1 mV/fC (1 / 10.3 fF).

## 3. Results at the 15 corners

The pulse figures, INL and supply current come from `benches/shaper/cut1/corners.tcl` (`benches/shaper/cut1/corners_v2.txt`).
Peak time is measured from the start of the input step at 4 ke-. INL is the largest deviation
of the peaks at 0.5, 1, 2, 4, 8, 12, 16 and 20 ke- from their least-squares line, over the
largest peak. Undershoot is the largest excursion past the baseline, opposite to the pulse,
after 20 ke-. The shaper inverts, so the pulse falls and the undershoot lies above the
baseline. The recovery offset is the output shift 1.5 us after the 20 ke- step, during the
discharge ramp, referred to charge by that corner's gain. Added ENC is the integrated output
noise (100 Hz to 1 GHz, CSA resistance noiseless) over the 4 ke- peak per electron, with the 63
other pixels of the column on the bias lines (`benches/shaper/cut1/noise_all.tcl`, `benches/shaper/cut1/noise_v2.txt`).

| corner | peak ns | gain V/V | mV/fC | INL % | ENC e- | idd uA | undershoot % | offset e- | e tau I_d e- |
|---|---|---|---|---|---|---|---|---|---|
| tt | 98 | 1.554 | 151 | 0.20 | 37.0 | 1.245 | 1.23 | 235 | 416 |
| ss | 100 | 1.579 | 153 | 0.16 | 36.8 | 1.243 | 1.44 | 247 | 424 |
| ff | 96 | 1.532 | 149 | 0.22 | 37.3 | 1.246 | 1.14 | 225 | 407 |
| sf | 98 | 1.547 | 150 | 0.23 | 37.1 | 1.238 | 1.18 | 235 | 416 |
| fs | 98 | 1.561 | 152 | 0.18 | 36.9 | 1.251 | 1.36 | 235 | 416 |
| tt_cold | 84 | 1.542 | 150 | 0.20 | 38.1 | 1.212 | 1.71 | 169 | 356 |
| ff_cold | 82 | 1.520 | 148 | 0.22 | 38.3 | 1.212 | 1.32 | 163 | 348 |
| fs_cold | 84 | 1.550 | 150 | 0.20 | 38.0 | 1.219 | 1.87 | 169 | 356 |
| ss_cold | 118 | 1.545 | 150 | 0.33 | 29.5 | 0.888 | 1.68 | 314 | 501 |
| sf_cold | 116 | 1.512 | 147 | 0.46 | 29.7 | 0.882 | 1.62 | 301 | 492 |
| tt_hot | 114 | 1.561 | 152 | 0.15 | 36.2 | 1.282 | 1.78 | 315 | 484 |
| ff_hot | 110 | 1.539 | 149 | 0.21 | 36.5 | 1.283 | 1.66 | 302 | 467 |
| fs_hot | 114 | 1.568 | 152 | 0.15 | 36.1 | 1.286 | 1.86 | 320 | 484 |
| ss_hot | 88 | 1.621 | 157 | 0.18 | **46.0** | 1.721 | 1.14 | 220 | 373 |
| sf_hot | 84 | 1.582 | 154 | 0.14 | **46.3** | 1.730 | 2.55 | 184 | 356 |

The column e tau I_d uses tau = the measured peak time and I_d = 0.25 nA. The measured offset
is 0.52 to 0.63 of it, because the peak time includes the input rise and the Rout Cc delay and
the response is not an ideal CR-RC. The baseline at 0 charge is 1.3464 to 1.3487 V at every
corner except ss_hot (1.3212 V).

Peak time, gain, INL, supply current and undershoot meet their rows at all 15 corners. The
peak-time margins are small. The low-resistor, low-MIM corners (ff_cold at 82 ns) and the
high-resistor, high-MIM corners (ss_cold at 118 ns) each lie 2 ns inside the window. Added ENC
meets 40 e- at 13 corners and fails at ss_hot and sf_hot (46 e-).

The gain rises from 1.43 at 0.5 ke- to 1.55 at 4 to 20 ke- at tt. The low value at small charge
is the discharge ramp, which starts with the step and lowers small peaks by its steady offset.
It does not enter the INL figure much because the deviation is taken over full scale.

## 4. Mismatch

Forty fixed-seed samples at tt (MC_MM_SWITCH = 1, `.option seed` = 1 to 40, one pixel with its
own bias cell, `benches/shaper/cut1/mismatch.tcl`) gave the following figures.

| figure | mean | sigma | limit |
|---|---|---|---|
| baseline (V) | 1.3499 | **0.0084** | sigma at most 0.005 |
| idd (uA) | 1.236 | 0.035 (max 1.310) | at most 2 |

The baseline row fails. A run of one column with 64 pixels on one mismatched bias cell
(`benches/shaper/cut1/colmc.tcl`, seeds 1 and 2, results in `benches/shaper/cut1/colmc_v2*.txt`) separates the pixel's own part.
The spread within the column was 3.8 mV (seed 1) and 4.3 mV (seed 2), while the column means
were 1.3456 and 1.3558 V, so the bias cell supplies most of the 40-sample sigma (about 7 mV,
common to the column). The pixel's own spread meets 5 mV, but with little margin. Making the transconductor's four
devices four times larger only lowered the 8-sample sigma from 7.2 to 5.4 mV. The ratio of the
VSP and VTN currents and the offset of the pair set the baseline through I / gm of the
transconductor (about 0.3 V), so a 1.5% current error already costs 4.5 mV.

## 5. Start-up

`benches/shaper/cut1/startup_all.tcl` ramps both supplies and VBS from 0 V with every bias and output node at
0 V (`uic`) and follows the core for 400 us. The settling time is the last time the resistor
voltage (core current times RB) lies more than 2% from its final value, after the end of the
ramp (`benches/shaper/cut1/startup_v2.txt`).

| corner | core V at end | settle after 1 us ramp (us) | settle after 10 us ramp (us) | OUT at end (V) |
|---|---|---|---|---|
| tt | 0.0697 | 87 | 86 | 1.3484 |
| ss | 0.0696 | 95 | 94 | 1.3478 |
| ff | 0.0698 | 80 | 79 | 1.3486 |
| sf | 0.0696 | 93 | 92 | 1.3487 |
| fs | 0.0698 | 83 | 81 | 1.3479 |
| tt_cold | 0.0579 | 84 | 83 | 1.3485 |
| ff_cold | 0.0580 | 78 | 76 | 1.3485 |
| fs_cold | 0.0580 | 80 | 79 | 1.3482 |
| ss_cold | 0.0572 | 98 | 97 | 1.3484 |
| sf_cold | 0.0572 | 96 | 96 | 1.3484 |
| tt_hot | 0.0823 | 90 | 89 | 1.3479 |
| ff_hot | 0.0824 | 83 | 81 | 1.3485 |
| fs_hot | 0.0824 | 85 | 84 | 1.3464 |
| ss_hot | 0.0827 | 90 | 89 | 1.3212 |
| sf_hot | 0.0827 | 87 | 86 | 1.3454 |

The bias starts at every corner for both ramps and reaches the operating point of the .op. The
stated settling time is 100 us after the supply reaches 1.8 V. The core reaches about 75% of its
current within 2 us of the ramp's end. The slow tail comes from the 1.3 pF decoupling on each
line, charged by 45 to 720 nA, and would shorten with less decoupling at some cost in noise.

## 6. What failed, and why

- **Added ENC at ss_hot and sf_hot (46 e-).** These corners have the low resistor, so the
  PTAT core carries 40% more current than at tt. The noise is spread over the pair (MT2 chain,
  about 30%), M1 (10%), M3 and M4 (12%) and MTS (11%). Lowering the tail and source currents
  narrows the transconductor's linear range, so the margin has to come from larger Cc and Cfs
  (ENC falls roughly as one over the square root of Cfs) or from a lower-gm source.
- **Baseline sigma over 40 samples (8.4 mV).** See section 4. The bias cell's share must come
  down by large feeders and diodes for VTN and VSP, and the pair must grow. Both cost area and
  move gm_f, so Cc, Cfs and CL must be tuned again.
- **Area.** No layout was drawn, so the 40 x 20 um row is not shown.
- **Start-up time** is 100 us, long if the pixel is powered up often.

The path to this design contained three findings that the plan does not state:

- With the transconductor across Cfs the two time constants are not independent. For an
  integrating stage the denominator is (CL Ct / (gm1 gm_f)) s^2 + (Cfs / gm_f + CL / gm1) s + 1,
  with Ct the total capacitance at `sum`. For Ct / Cfs near 4 the poles are real only if
  CL / gm1 is below about 0.07 Cfs / gm_f, and the double pole then lies near (Cfs / gm_f) / 2.
  A first cut sized for tau1 = Cfs / gm_f = tau2 rang, with an undershoot of 22% after 4 ke-. The design therefore
  uses Cc / Cfs = 2 and a fast gain stage (M1 at L = 0.5 um).
- A weak-inversion transconductor is linear over about 4 n Ut (0.14 V for the pseudo-
  differential pair) against a 0.47 V swing at 20 ke-. With a weak-inversion pair the gain ran
  from 1.30 to 1.82 and the peak time from 102 to 212 ns over 0.5 to 20 ke- (INL 3.7%). The
  series-chain pair in moderate inversion brings INL to 0.5% or less.
- A transconductor with a current-mirror load of long pfets oscillated at about 0.6 MHz. The
  mirror pole was estimated near 1 MHz, and the long pair loaded OUT with its gate capacitance. The pseudo-differential form has no mirror in the signal path.

## 7. Supply current and temperature

The PTAT core's resistor has TC1 = -2.47e-3 /K, and signoff moves the resistor corner with
the temperature. The core current (MB1) is 45.1 nA at tt, 44.1 nA at tt_cold (low resistor),
46.4 nA at tt_hot (high resistor), 32.2 nA at ss_cold (high resistor) and 63.0 nA at ss_hot
(low resistor). The
supply current with the bias share is 0.88 to 1.73 uA. The earlier cut (section 8), whose
current sources ran in weak inversion, reached 2.007 uA at ss_hot and sf_hot.

## 8. Earlier cut (top folder)

A first working cut preceded the committed one; its files are not committed. It had the same
gain stage and pair, but its tail, source and sink ran in weak inversion from the core lines.
Its pulse figures at the 15 corners (`corners_v1.txt`) were close to those of section 3 (peak
time 80 to 118 ns, gain 1.53 to 1.62, INL at most 0.55%), but its added ENC at tt was 68 e-,
mostly the tail, the source and the bias core, and its supply current reached 2.007 uA at
ss_hot and sf_hot. The committed cut moved every current source to long chains, gave the
lines of the column their own diodes and decoupling, and took the noise bench to a full column.

## 9. Commands

Every command runs from the repository's root, and ngspice runs one thread a run. The runs of
this study were made on cores 2 to 5 of this machine.

| purpose | command | output |
|---|---|---|
| operating point | `tclsh benches/shaper/cut1/op.tcl tt`, then `ngspice -b` on the deck it names | `build/op_tt.log` under cut1 |
| small-signal transfer | `tclsh benches/shaper/cut1/ac.tcl tt`, then `ngspice -b` on its deck | `build/ac_tt.txt` under cut1 |
| pulse figures at one corner | `tclsh benches/shaper/cut1/run.tcl tt [charges]` | stdout |
| all corners | `tclsh benches/shaper/cut1/corners.tcl` | `corners_v2.txt` |
| added ENC, column bench | `tclsh benches/shaper/cut1/noise_all.tcl` | `noise_v2.txt` |
| noise contributions | `python3 benches/shaper/cut1/noisedev.py FILE` | stdout |
| 40 mismatch samples | `tclsh benches/shaper/cut1/mismatch.tcl tt 40` | `mismatch_v2.txt` |
| spread within a column | `tclsh benches/shaper/cut1/colmc.tcl tt 1` | `colmc_v2.txt` |
| start-up | `tclsh benches/shaper/cut1/startup_all.tcl` | `startup_v2.txt` |

Trial sizes can be tried without editing `sizes.tcl` by setting `SHAPER_SIZES` (a dict merged
over the sizes). The series chains of units (a long device made of several grid units in
series) are a form the project's sizes format does not hold yet.

## 10. Tool notes

- ngspice 45 refuses a noise analysis under `.options klu` ("Noise simulation is not (yet)
  supported with 'option KLU'"). The noise decks use `.options sparse`.
- The per-device integrated noise (`onoise_total.<device>` in the noise2 plot) appears only
  when the noise command is given a points-per-summary argument.
- In weak inversion a `pfet_01v8` of 0.42/4 um carried about the same current as one of 2/4 um
  at the same gate voltage (47 nA each), so mirrors between pfet units of different W are far
  from their W ratio.
- The 64-pixel column makes the noise run take about 2.5 minutes and the mismatched operating
  point about 2.6 minutes, against 2 s for one pixel.
