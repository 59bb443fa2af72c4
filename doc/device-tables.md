# Device tables

## 1. Contents

The device tables hold the small-signal and noise parameters of the kit's nfet_01v8 and
pfet_01v8 over bias, size, process corner and temperature. The sizing tool reads every device
figure from them. `make tables` builds the 30 tables (two devices, five process corners tt, ss,
ff, sf, fs, and three temperatures -30, 27, 85 C) as `build/tables/<device>/<process>_<temp>.csv`,
with the temperature written `m30`, `27` or `85`. Each table is one ngspice run
(`consize characterise --device D --corner C`), and make runs JOBS of them at a time (the core
count by default). A table is rebuilt when it is missing or older than the characterisation
code or the kit's FET models.

Every table covers the grid below. A unit is one device of finger width Wf, length L and nf = 1.
The kit's models are binned by W and L, so a device is always built from one unit repeated m
times, and the tables are taken at those units. VSB reaches 0.9 V because the pixel's NMOS
cascode has its source on the folding node, up to 0.67 V above its bulk at the hot corners.

| axis | values |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 4 um |
| Wf | 0.42 (nfet) or 0.55 (pfet), 1, 2, 4 um |
| VSB | 0, 0.3, 0.6, 0.9 V |
| VDS | 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5 V |
| VGS | 0 to 1.8 V in steps of 20 mV |

The rows run with L outermost, then Wf, VSB, VDS and VGS, which gives 131,040 rows a table.
The VDS values are dense below 0.3 V, where a device in strong inversion leaves saturation and
its current bends sharply with VDS (section 4). The
file starts with a comment line that states the device, corner, units and noise method, then a
header line. The columns are listed below, in SI units. For the pfet every voltage and current is
a magnitude (VSG, VSD, VBS, |ID|).

| column | meaning |
|---|---|
| device, corner, temp | nfet_01v8 or pfet_01v8, the process corner, the temperature in C |
| l, wf | unit length and finger width (m) |
| vgs, vds, vsb | bias (V) |
| id | drain current (A) |
| gm, gds, gmb | transconductance, output conductance, body transconductance (S) |
| cgg, cgs, cgd, cdd | gate, gate-source, gate-drain and drain capacitances (F) |
| vth, vdsat | threshold and saturation voltages from the model (V) |
| gm_id | gm/ID (1/V) |
| id_w | current density ID/Wf (A/m; 1 A/m is 1 uA/um) |
| ft | gm/(2 pi cgg) (Hz) |
| sth | drain-current thermal noise density (A^2/Hz) |
| sfl | drain-current flicker noise density at 1 Hz (A^2/Hz) |

Each unit is drawn with the source and drain diffusions of the netlist writer (0.29 um beside
the gate), so cdd includes the drain junction as the layout has it.

## 2. Characterisation

One ngspice run places the 40 units of a device (10 lengths by 4 widths) on shared gate, drain
and bulk sources, the source on ground. The sources of the pfet are turned round, so that every
swept value is a magnitude. The run uses the kit's continuous models
(`libs.tech/combined/continuous/sky130.lib.spice`, section tt, ss, ff, sf or fs, without
mismatch) and one thread.

The operating point comes from a DC sweep of VGS at each VDS and VSB. BSIM4 reports intrinsic
capacitances only, so the table adds the overlap terms (cgso, cgdo, cgbo) to cgg, cgs and cgd,
and cgdo and the drain junction (capbd) to cdd. The columns then match what an AC simulation sees
(section 4).

Noise is simulated with `.noise` at 1 Hz at every 0.1 V of VGS (19 points a curve), with the
drain current driving the noise output at 1 V/A. The per-device contributions `id` (thermal)
and `1overf` (flicker) appear only when `.noise` has its points-per-summary argument. Between the
simulated points the table interpolates the ratios sth/(4kT gm) and sfl/gm^2 along VGS with a
Catmull-Rom cubic and multiplies them by the row's own gm. Both ratios vary slowly, while sth and
sfl themselves change by decades over 0.1 V in weak inversion. The first line of every table
states this.

Each table is written to a temporary file and renamed, then its look-up cache beside it
(`<process>_<temp>.cache`, the numeric columns as Tcl lists). Tables that finish together are
written and counted one at a time under a lock file, and `make tables` prints one line per
finished table with its count of 30. A run that fails, hits an iteration limit or prints a
result line that does not parse stops the build with an error that names its run folder under
`build/runs/`.

## 3. Look-up

`consize lookup` and `consize::lookup::point` return one point of a table. The query gives the
device and corner, L and Wf, VDS and VSB, and exactly one of VGS, ID/W or gm/ID. Values are in SI
units, and the command line also reads SPICE suffixes (`--l 0.5u`).

| key | rule |
|---|---|
| l, wf | must be grid values, because the models are binned; anything else is an error |
| vds | a monotone cubic (Fritsch-Carlson) through the grid values about vds |
| vsb | the cubic through the four grid values (Lagrange) |
| vgs | interpolated between the two neighbouring rows |
| id_w | solved for VGS on the curve in log(ID/W) |
| gm_id | solved for ID/W on the curve, then as id_w |

Across VSB the values at each VDS grid value are combined with the Lagrange weights of the four
VSB values, because the threshold voltage follows the square root of the body bias and a straight
line between two VSB values misplaces it by about 1 mV. Along VDS the monotone cubic runs through
the grid values on either side of the query and one beyond each. Its slope at an inner grid value
is the weighted harmonic mean of the two neighbouring secants (zero where they differ in sign),
and at the ends of the axis it comes from the three nearest values, so that it never overshoots
the bend into the triode region. The current and gm are interpolated in log, the other columns
linearly. sth and sfl are interpolated as their ratios to gm and gm^2 and multiplied by the
interpolated gm, as in section 2 (a cubic through the densities themselves, which span decades
across VSB in weak inversion, can turn negative). Along VGS the two neighbouring rows are
interpolated as before, and gm_id, id_w and ft are recomputed from the interpolated id, gm and
cgg. A query outside the grid is an error, never an extrapolation.

A look-up by current density first bounds the log current at every row by its values at the two
VDS grid values about the query (the monotone cubic stays between them), and interpolates the
current only on the segments of the VGS axis that can hold the requested density. The answer is
the one the whole curve gives, bit for bit (tests/lookup.test).

gm/ID is an output. A request by gm/ID is refused where the curve is flat, that is where
|d(gm/ID)/d ln(ID/W)| is below 1.0 /V, and where the curve is not monotonic (the same gm/ID at two
current densities, or gm/ID rising with ID/W). On the pfet at L = 0.5 um, Wf = 4 um and VSD =
0.6 V (tt, 27 C) gm/ID stays between 17.2 and 17.5 /V from 19 to 110 nA/um. A target in that range
would fix neither W nor Cgg, so it is refused. `consize::lookup::best` picks, among candidate
values of one key (for example L), the point with the greatest or least value of a column.

Loading a table reads its cache when the cache is at least as new as the CSV, and the CSV
otherwise. Both paths check that the rows fill the grid in order.

## 4. Accuracy

The tables are checked against direct ngspice runs of single devices in `tests/tables.test`.
Each check builds its own deck at the exact bias, with m units on the kit's subcircuit. The
acceptance points below take a gm target at a current density, read m, ID and gm from the table,
and compare them with the drain current of a `.op` and the gm of a 1 Hz `.ac` of that device
(`make test`, commit f4c5609, before VSB 0.9 V was added to the grid; the points lie inside
the earlier grid, and the same test passes on the current one).

| device, corner | L, Wf | VDS, VSB | ID/W | m | ID error | gm error |
|---|---|---|---|---|---|---|
| nfet, tt 27 C | 1, 2 um | 0.75, 0.15 V | 0.8 A/m | 7 | -1.62% | -2.96% |
| pfet, ss 85 C | 0.35, 1 um | 0.9, 0 V | 10 A/m | 3 | -0.05% | +1.61% |
| nfet, fs -30 C | 0.18, 0.42 um | 1.2, 0.6 V | 0.02 A/m | 11 | -0.46% | -0.53% |

The first point lies between grid values of both VDS and VSB, and its error comes from that
interpolation. The limit of the test is 5%.

The remaining columns were compared at single points in the same run. The table below gives
the figures.

| check | point | table against direct run |
|---|---|---|
| sth and sfl, mid-way between noise points | pfet tt 27 C, L 0.5, Wf 4 um, VSG 0.85 V, VSD 0.6 V | sth +0.91%, sfl -2.02% against a `.noise` |
| cgg and fT | nfet tt 27 C, L 0.15, Wf 1 um, VGS 0.9, VDS 0.9 V | cgg +0.90%, fT +1.75% against the gate current of a 1 MHz `.ac` |
| cgg and fT | pfet sf 85 C, L 0.5, Wf 2 um, VSG 1.0, VSD 0.6 V | cgg +0.22%, fT +0.12% |
| gds, gmb, cgs, cgd, cdd, vth, vdsat | nfet ff -30 C, L 0.5, Wf 4 um, VGS 0.8, VDS 0.6, VSB 0.3 V | within 0.5% (one terminal driven at a time) |
| the same | pfet tt 85 C, L 1, Wf 1 um, VSG 0.9, VSD 0.9 V | within 0.15% |

At the noise point a straight line between the simulated points would overstate sth by 55% and
sfl by a factor of 2.5. An earlier build of this change interpolated the ratios on straight
lines and erred by +4.5% (sth) and -5.3% (sfl) there; the cubic replaced it before the commit.

### 4.1 Off the grid

`make tables-check SEED=N COUNT=M` (`consize tables-check`) draws M points from seed N: device,
corner, L and Wf on the grid, VDS and VSB at least 5 mV from every grid value, gm/ID between 4
and 24 /V and a unit count m from 1 to 16. Each point is looked up by gm/ID and set against a
direct `.op` of m units at the table's VGS, which reports the device's own drain current and gm
(`@m[id]`, `@m[gm]`), the quantities the tables hold. `VDS=LO,HI` keeps the drawn VDS within a
range. The command prints every point, its ID and gm errors and the worst of each. It is a
score, run outside CI. A point is counted outside the limit when either error passes 2%, and a
refused point (flat or turning gm/ID curve, or outside it) is counted apart.

The table below gives the runs. The first row is the look-up and grid of commit e203494 (VDS
0.1, 0.3, 0.6, 0.9, 1.2, 1.5 V, straight lines across VDS and VSB), run with this check. The
other rows are commit a907af5 (`make tables-check`, this machine). The draws avoid the grid in
use, so the points of the two grids are not the same points.

| run | answered | refused | worst ID error | worst gm error | outside 2% |
|---|---|---|---|---|---|
| seed 2, 150 points, e203494 | 140 | 10 | -14.47% | -16.56% | 27 (9 of the 10 with VDS below 0.3 V) |
| seed 1, 20 points | 19 | 1 | -0.51% | -0.42% | 0 |
| seed 2, 150 points | 139 | 11 | -0.70% | -1.11% | 0 |
| seed 3, 100 points, VDS 0.1 to 0.3 V | 93 | 7 | -1.23% | -1.58% | 0 |

The remedy was chosen from runs of the same check with the look-up replaced by a scratch
variant (seed 2, 150 points, and 100 points with VDS 0.1 to 0.3 V). A straight line across VSB
misplaces the threshold by about a millivolt halfway between grid values, which gives 2 to 5% in
weak inversion: the cubic through the four VSB values brought the points outside 2% with VDS
above 0.3 V from 18 to 3. A cubic through four VDS values overshoots the bend into triode (worst
errors of 6 to 8% above 0.3 V). The monotone cubic along VDS held every point with VDS above
0.3 V within 1.1%, but near triode the six-value grid still left errors of 10 to 14%. Adding
0.2 and 0.45 V brought them to 4.5%, and 0.15 V as well to 1.9% on the scratch draw. On the
seed 3 draw of the check that grid still left 3 points outside 2% (worst gm -2.67%, VDS 0.11 to
0.12 V at the edge of saturation), and the slopes at the ends of the VDS axis from three values,
in place of the end secant, gave the figures above. The
characterisation of the nine VDS values takes about 16 s of CPU a table (section 5 of
doc/budget.md).

Two differences between the tables and a terminal measurement remain, outside the check's
limit because they are not interpolation errors. At currents of tens of pA per um the drain
junction's leakage (about 1.5 pA at VSD 1.2 V for a 1 um pfet at sf, -30 C) is part of the
current into the drain terminal but not of `@m[id]`. In strong inversion at L of 0.15 to 0.35 um
the gm of a 1 Hz `.ac` is up to 4% below the model's `@m[gm]`. tests/tables.test keeps its
acceptance points against the terminal current and the `.ac` gm (limit 5%), and
tests/tablecheck.test holds fixed points near triode and halfway between VSB values within 2%.
