# Source-follower buffer: design study

## 1. Circuit

The cell sf is the pixel's source-follower read-out as in the LePix core read-out (LePix:
monolithic pixel detector for LHC tracking systems, 4.4): a PMOS follower whose gate is the pixel
node and whose source drives the column line, and a PMOS reset device from the reset level to
the pixel node. The follower's bias current comes from the column periphery and is not part of
the cell. The table below gives the ports.

| port | role |
|---|---|
| PIX | pixel node: follower gate and reset drain |
| COL | column line: follower source |
| RST | reset gate |
| VRST | reset level: reset source and the n-well of the reset device |
| VDD | 1.8 V supply: n-well of the follower |
| VSS | ground: follower drain and substrate |

The two devices sit in separate n-wells, because the reset device's well moves with its source
while the follower's stays on VDD. `consize sf design/sf.tcl` writes `cells/sf/sizes.tcl`; the
committed cell is given below, each device a unit of nf = 1 repeated m times.

| device | kind | unit W x L (um) | m | role |
|---|---|---|---|---|
| mr | pfet_01v8 | 1 x 0.18 | 2 | reset device, VRST to PIX, gate RST |
| mf | pfet_01v8 | 2 x 0.5 | 1 | follower, gate PIX, source COL, drain VSS |

The layout (`cells/sf/layout.tcl`) is 4.505 x 9.855 um. The follower row sits at the bottom in
its VDD well, the reset row above it in its VRST well, and a VSS substrate ring closes the cell.
A reset drain sits straight above the follower's gate, so that most of PIX is one metal1 wire.
After extraction PIX carries 1.84 fF of wiring, 1.18 fF of it to VRST and 0.33 fF to COL.

## 2. Design inputs and sizing

`design/sf.tcl` holds the inputs below. The column line of 200 fF is the LePix estimate of the
line from a pixel to the periphery (4.4), and the time constants aimed at are those of its fit
of the pixel's double RC step (5.6, about 200 and 38 ns).

| input | value |
|---|---|
| pixel node capacitance besides the devices | 100 fF |
| column line capacitance | 200 fF |
| reset level VRST | 0.8 V |
| reset device's current and VSD in the bench | 0.5 uA, 0.4 V |
| follower bias current | 0.25 uA |
| step on VRST | 50 mV |
| tau1 and tau2 aimed at | 200 ns, 38 ns |
| least follower gain at every corner | 0.75 |
| equal-tau switch-over | 1e-3 of the greater time constant |

The sizing tries every unit of the device tables' grid (10 lengths, 4 widths, m from 1 to 4)
for each device. The follower is chosen first: at tt, the candidate whose tau2 lies nearest its
target (by the ratio), the smaller gate area among equal distances, and among those the first
that keeps its gain above the least gain at all 15 corners. The reset device is then chosen the
same way on tau1, with the chosen follower in C1, among those in saturation (VSD at least 50 mV
above VDSAT) at all 15 corners.

## 3. Prediction

At each corner the tool reads the tables of that corner's process and temperature. The reset
device carries its current at VSD = 0.4 V and VSB = 0, which gives its VSG and gds, so that the
pixel node sits at 0.4 V. The follower carries its bias current with its source on the column
line and its well on VDD: VSG, VSB = VDD - v(COL) and VSD = v(COL) are found in eight passes. Then

- A = gm / (gm + gmb + gds) of the follower, R2 = 1 / (gm + gmb + gds);
- C1 = Cpix + Cdd of the reset device + Cgg of the follower - A Cgs of the follower;
- C2 = Cline + Cgs of the follower + its source junction (its Cdd - Cgd);
- tau1 = C1 / gds of the reset device, tau2 = C2 R2;
- v(t) = A k [1 - (tau1 e^(-t/tau1) - tau2 e^(-t/tau2)) / (tau1 - tau2)], and
  A k [1 - (1 + t/tau) e^(-t/tau)] at their mean tau when the two lie within 1e-3.

The LePix thesis prints the last form with a plus sign between the two terms (5.6). That form is
not zero at t = 0. The planted fault `plus_sign_response` puts the plus sign into a copy of the
tool, and the sign-off of that copy misses pulse_match at every corner, by 32 to 84% of A k
(`signoff run signoff/sf.toml`, commit cfced94).

At tt the prediction was set against a second simulation of the same devices (tests/sf.test,
sf-7.1): an .op and an .ac of the follower at the predicted bias, and the reset device's gds from
two operating points 2 mV apart in VSD. The table gives the figures.

| figure | prediction | second simulation |
|---|---|---|
| v(COL) | 1.39812 V | 1.39823 V |
| follower gain A | 0.8226 | 0.8201 |
| R2 | 188.14 kOhm | 187.65 kOhm |
| gds of the reset device | 510.7 nS | 507.5 nS |

## 4. Bench

`benches/sf/step.sp` holds the reset device in saturation as architecture section 7 describes.
An ideal DC current sink of 0.5 uA at the pixel node sets the reset device's operating point,
and VRST steps by 50 mV at 100 ns with the gate and well moving with it, so that VSG and VSB stay
as they are. Cpix (100 fF) loads the pixel node and Cline (200 fF) the column line, which an
ideal 0.25 uA source biases from VDD.

The gate's VSG is found before the transient by 40 halvings of 0.2 to 1.5 V, with PIX held at
VRST - 0.4 V through 1 mOhm, until the reset device carries the sink current there; the hold is
then opened (1e15 Ohm). A servo loop on the gate, tried first in its place, let the operating
point settle on false roots (VSG of -200 V with PIX at -3 V) at six corners. The transient runs to
2.6 us, five times the longest tau1 after the step. The post script `benches/sf/step_post.tcl`
reads the column line's wave and the corner's row of `build/sf/prediction.csv`, and prints

- match_pct: the largest deviation of the column line's change from the prediction over 0 to
  5 max(tau1, tau2) after the step's middle, over A k (the locked row pulse_match, at most 15%);
- tau_err_pct: the greater error of the two time constants of a fit of p0 (1 - ...) to the same
  window against tau1 and tau2, each pair taken greater first (the stretch row fit_tau, 15%);
- the fitted time constants, the fitted gain p0 / k and the predicted figures.

## 5. Prediction against the bench

The table gives the prediction and the bench at every corner, on the R+C extracted netlist,
from `signoff run signoff/sf.toml -j 4` on commit cfced94 (SIGNOFF PASS).

| corner | A predicted | A fitted | tau1 predicted (ns) | slow fit (ns) | tau2 predicted (ns) | fast fit (ns) | VSG of reset (V) | match_pct (%) | tau_err_pct (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8226 | 0.8194 | 200.7 | 204.9 | 38.38 | 34.48 | 0.703 | 1.02 | 10.16 |
| ss | 0.8231 | 0.8217 | 272.1 | 280.1 | 38.51 | 32.61 | 0.753 | 1.16 | 15.32 |
| ff | 0.8182 | 0.8162 | 130.4 | 133.2 | 38.14 | 36.34 | 0.645 | 0.82 | 4.71 |
| sf | 0.8183 | 0.8164 | 198.5 | 202.4 | 38.31 | 34.29 | 0.798 | 1.08 | 10.48 |
| fs | 0.8241 | 0.8223 | 202.5 | 207.5 | 38.37 | 34.69 | 0.610 | 0.95 | 9.59 |
| tt_cold | 0.8202 | 0.8217 | 166.4 | 170.1 | 31.76 | 29.02 | 0.844 | 0.99 | 8.64 |
| ff_cold | 0.8184 | 0.8180 | 105.9 | 108.4 | 31.58 | 30.74 | 0.789 | 0.77 | 2.65 |
| fs_cold | 0.8257 | 0.8250 | 167.8 | 172.3 | 31.85 | 29.19 | 0.749 | 0.91 | 8.37 |
| ss_cold | 0.8234 | 0.8244 | 230.5 | 237.5 | 31.95 | 27.29 | 0.890 | 1.13 | 14.60 |
| sf_cold | 0.8147 | 0.8183 | 166.0 | 168.0 | 31.67 | 28.88 | 0.940 | 1.11 | 8.82 |
| tt_hot | 0.8188 | 0.8171 | 234.6 | 238.5 | 43.92 | 39.05 | 0.560 | 1.10 | 11.07 |
| ff_hot | 0.8155 | 0.8144 | 154.8 | 157.7 | 43.66 | 41.05 | 0.498 | 0.89 | 5.98 |
| fs_hot | 0.8215 | 0.8197 | 236.2 | 241.6 | 43.95 | 39.28 | 0.467 | 1.01 | 10.62 |
| ss_hot | 0.8219 | 0.8190 | 310.1 | 319.9 | 44.15 | 37.06 | 0.613 | 1.17 | 16.07 |
| sf_hot | 0.8164 | 0.8143 | 229.8 | 235.4 | 43.89 | 38.85 | 0.653 | 1.09 | 11.50 |

pulse_match is met at every corner, at most 1.17% (ss_hot) against 15%. The bench's VSG agrees
with the prediction's to the millivolt at every corner. The gain agrees within 0.5%, and the slow
fitted time constant lies 1.2 to 3.2% above tau1, in part from the 1.84 fF of PIX wiring that the
prediction leaves out (1.8% of C1).

The stretch row fit_tau misses at ss (15.32%) and ss_hot (16.07%). The fast fitted time constant
lies 3 to 16% below tau2, most where tau1 / tau2 is greatest (ss, ss_cold, ss_hot, about 7). On
the schematic (`signoff sim signoff/sf.toml step --schematic -j 2`, commit 3adb272) the same fit
gave 0.16 to 6.0% at the 15 corners and match_pct 0.41 to 0.85%. The extracted cell couples
1.18 fF from VRST and 0.33 fF from COL into PIX, and the reset device's own drain capacitance
moves with the step as well, so part of the step reaches PIX at once. The double RC form holds
no such feed-through, and a fit of it takes the early rise as a faster second pole. This
explanation was not isolated by a run of its own.

## 6. Open points

- fit_tau (stretch) misses at two corners (section 5).
- The follower's bias source is ideal in the bench; a periphery current source would add its
  own output conductance to R2 and needs headroom under VDD (v(COL) reaches 1.535 V at sf_cold).
- The layout check (checks/layout_features.py) runs on cells with an IN port only; PIX has no
  guard ring or shield check.
- The cell grows past 15 um in width for units of 2 um length or more with m of 3 or 4 (helper
  report on the layout script); the committed sizes give 4.5 x 9.9 um.
