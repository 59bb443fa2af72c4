# CI budget

## 1. Cost of one run of each bench

The op, pulse and noise decks run their three IREF values in one ngspice run. The table below
gives one run of each bench at tt on the R+C extracted netlists of csa and csa_bias, beside the
same run on the C-only ones. The run folders were copied from `signoff sim signoff/csa.toml
BENCH --corner tt --samples 0 -j 1` (R+C) and from `signoff run build/ctest/csa-allc.toml
--only spec` (C only, signoff/csa.toml with both cells at `parasitics = "c"`), both on commit
a907af5, and rerun with signoff's `.spiceinit` (one thread) as `taskset -c N ngspice -b run.sp`
on this machine. The figures are user CPU seconds.

| bench | analyses per run | CPU s, C only | CPU s, R+C | ratio |
|---|---|---|---|---|
| op | 3 operating points | 1.29 | 1.55 | 1.2 |
| pulse | 6 transients of 420 ns (two charges at three IREF values) | 4.52 | 6.91 | 1.5 |
| noise | 3 transients of 420 ns and 3 .noise sweeps of 121 points | 3.16 | 11.96 | 3.8 |
| inl | 10 transients of 420 ns and 6 of 7.3 to 18.8 us, nominal IREF | 14.76 | 28.28 | 1.9 |
| fe55 | 2 transients of 420 ns and one AC point, nominal IREF | 1.84 | 3.05 | 1.7 |
| psrr | one operating point and one AC point, nominal IREF | 0.49 | 0.82 | 1.7 |

Every bench but noise selects ngspice's KLU solver (`.options klu` in the deck). On the R+C
netlists the default solver took 14.08 s for the same pulse run, because the wire resistance of
csa_bias's 200 filter units makes a mesh that it factors with much fill (doc/design-study.md
section 12.2); with csa_bias alone on its C-only netlist the run took 5.22 s. ngspice runs no
`.noise` under KLU, so the noise bench keeps the default solver and pays the most. Two cuts
brought its run at tt from 18.4 to 12.0 s on the R+C netlists. Its transients were cut from
1020 to 420 ns, which still holds the CR-RC peak (a CR-RC of 100 ns peaks about 100 ns after its
step, and the charge comes at 20 ns); ENC stayed the same to ten digits (67.614551012 e-). The
`.noise` sweep runs from 1 kHz to 1 GHz at 20 points a decade, in place of 100 Hz to 1 GHz at 40
(the CR-RC weight at 1 kHz is 1.6e-6 of its peak); ENC moved from 67.6146 to 67.6706 e- (+0.08%).

## 2. Counts

A whole `signoff run signoff/csa.toml` runs op, pulse and noise at the 15 corners (the corner
rows) and over 40 mismatch samples at tt (the locked rows), 55 runs a bench, and inl, fe55 and
psrr at the 15 corners only, since their rows name no samples. Each spec fault re-runs its
corner row at the 15 corners: cf_doubled (gain_corners) and input_current_quartered_rise
(rise_corners) the pulse bench, input_current_quartered_enc (enc_corners) the noise bench. On
the locked rows they took 40 samples each. The two layout faults rebuild the GDS and run LVS.
The table estimates the CPU time from the R+C and C-only columns of section 1.

| item | runs | CPU min, C only | CPU min, R+C |
|---|---|---|---|
| op, pulse, noise at 15 corners and 40 samples | 3 x 55 | 8.2 | 18.7 |
| inl, fe55 and psrr at 15 corners | 3 x 15 | 4.3 | 8.0 |
| spec faults | 15 pulse + 15 noise + 15 pulse | 3.0 | 6.5 |
| DRC, LVS, extraction, LEF, two layout faults | | about 1 | about 1 |
| **estimate** | | **about 17** | **about 34** |

The estimate counts every run at its cost at tt, one at a time. In the clean-clone CI run of
commit 5577df9 on two cores (section 3) the spec runs took 1197 s and the faults 293 s of wall
time, about 50 CPU minutes: the cold and slow corners and the faulty cells cost more than tt,
and signoff prepares every run.

## 3. Measured

| run | cores | wall | CPU |
|---|---|---|---|
| `signoff run signoff/csa.toml`, commit be399b9 | 8 | 5 min 18 s | 22.6 min |
| `.ci/run` on a clean clone of commit 2b20bfd, pinned to two cores with `taskset -c 0,1` | 2 | 12 min 18 s | 21.6 min |
| `.ci/run` on a clean clone of commit 9903caa (device tables added), the same way | 2 | 15 min 34 s | 27.6 min |
| `.ci/run` on a clean clone of commit 1f2818b (VSB to 0.9 V, prediction), the same way | 2 | 17 min 14 s | 30.7 min |
| `.ci/run` on a clean clone of commit bf4b418 (sizing added), the same way | 2 | 19 min 19 s | 33.2 min |
| `.ci/run` on a clean clone of commit e94c901 (every device sized), the same way | 2 | 26 min 43 s | not recorded |
| `.ci/run` on a clean clone of commit 82dfc85 (inl and fe55 benches), the same way | 2 | 31 min 54 s | not recorded |
| `signoff run signoff/csa.toml -j 4` (R+C), commit e203494 plus the uncommitted rc change | 4 | 28 min 12 s | 99.2 min |
| `signoff run build/csa-c.toml -j 4 --out build/signoff/csa-c` (C only), the same tree | 4 | 6 min 53 s | 25.3 min |
| `.ci/run` on a clean clone of commit a907af5 (R+C, KLU in the transient benches), pinned to two cores, empty HOME | 2 | 38 min 48 s | not recorded |
| `.ci/run` on a clean clone of commit 5577df9 (noise bench cut, tests two at a time), the same way | 2 | 33 min 57 s | not recorded |
| `.ci/run` on a clean clone of commit bce2542 (stage times printed), the same way, one short test run on two other cores | 2 | 29 min 16 s | not recorded |
| `.ci/run` on a clean clone of commit bb68a24 (layout check, redrawn cell, seven faults), the same way | 2 | 26 min 0 s | not recorded |
| `.ci/run` on a clean clone of commit 927c46d (symbols, Verilog-A model, va bench, datasheet), the same way, with other runs on cores 2 to 7 | 2 | 26 min 55 s | not recorded |
| `.ci/run` on a clean clone of commit a772d22 (the source follower signed off in CI), the same way, with a schematic study on cores 2 to 5 | 2 | 34 min 37 s | not recorded |
| `.ci/run` on a clean clone of commit 94cf7dd (shaper closed forms and their tests), the same way, with a schematic study on cores 2 to 5 | 2 | 33 min 34 s | not recorded |
| `.ci/run` on a clean clone of commit a58b110 (shaper study files, outside CI), the same way, the other cores idle | 2 | 42 min 39 s | not recorded |
| `.ci/run` on a clean clone of commit 7428023 (the shaper signed off in CI, the va bench at every corner), all eight cores, empty HOME | 8 | 23 min 36 s | 120.7 min |
| `.ci/run` on a clean clone of commit 7428023, pinned to two cores, empty HOME, the other cores idle | 2 | 64 min 31 s | 122.0 min |

Each 2-core run stands for CI on a 2-core machine. The stage times of the run of commit
bce2542, as `.ci/run` prints them, are below. It ended with 264 tests passed and SIGNOFF OPEN
(only va_gain and va_rise open). The run of commit bb68a24 ended with 301 tests passed and
SIGNOFF OPEN (the same two rows open): `make all` 5 min 35 s, `make check-layout` under a
second, `make test` 1 min 27 s, the sign-off 18 min 34 s (faults 248 s), the prediction 24 s.
The run of commit 927c46d ended with 391 tests passed and SIGNOFF PASS: `make all` (now with
OpenVAF's build of the model) 5 min 16 s, `make check-layout` under a second, `make test` 2 min
40 s, the sign-off 18 min 16 s (spec runs with the va bench 823 s, faults 271 s), the prediction
37 s and the datasheet check 4 s. The other six cores ran `make test`, the va bench at 14
corners and `va_fit.py` during its first half. The run of commit a772d22 ended with 424 tests
passed, SIGNOFF PASS for csa and for sf: `make all` (now with `consize sf`) 6 min 14 s, `make
test` 2 min 51 s, the CSA's sign-off 22 min 17 s (spec runs 1012 s, faults 323 s), the
prediction 37 s, the datasheet check 3 s and the source follower's sign-off 2 min 33 s (spec
67 s, its fault 86 s). Four other cores ran ngspice for a schematic study throughout, and the
CSA's spec runs took 23% longer than in the run of 927c46d. The run of commit a58b110, with
the same chain and the other cores idle, took 42 min 39 s: `make all` 8 min 18 s, the CSA's
spec runs 1306 s and every other stage about 30% longer than in the run of 94cf7dd. Its cause
was not found on this machine (the load average was under 2 afterwards); it stays under the
50 minutes of the second review's P5, with 7 min 21 s to spare. The run of commit 5577df9 took 33 min 57 s while a C-only sign-off
shared the machine for its first three minutes.

| stage | start | time |
|---|---|---|
| apt-get and the tool check | 06:50:57 | 1 s |
| `make all`: the 30 tables (4 min 28 s), the sizing (1 min 48 s), netlists, layouts | 06:50:58 | 6 min 19 s |
| `make test`, suites two at a time | 06:57:17 | 1 min 28 s |
| `signoff run signoff/csa.toml` on the R+C netlists: design checks, spec runs (963 s), five faults (300 s) | 06:58:45 | 21 min 3 s |
| `consize predict --compare` | 07:19:48 | 25 s |
| **whole** | | **29 min 16 s** |

### 3.1 Source follower

`signoff run signoff/sf.toml` runs the step bench once at each of the 15 corners (one
transient of 2.6 us after 40 operating points of the VSG search) and again at the 15 corners
for the fault plus_sign_response, after `make sf-prediction` in the fault's copy. `consize sf`
in `make` predicts 160 follower and 160 reset candidates at tt and checks the chosen ones at 15
corners: 14 s on two cores of this machine (commit 3adb272, `taskset -c 6,7`).

## 4. Device tables

`make tables` runs one ngspice run a table, 30 in all. Each run sweeps 40 units over 36 DC
sweeps of 91 points (nine VDS and four VSB values) and runs 684 single-frequency `.noise`
analyses; the Tcl side then builds 131,040 rows and writes the CSV and its cache. The raw files
are read in about 1.6 s a table (commit fa264a6); before it the reader converted the whole binary
file at every plot and took 18 s for the same two files.

| item | figure |
|---|---|
| `.ci/run` on clean clones of commits a907af5 and bce2542, pinned to two cores, the 30 tables | 3 min 52 s and 4 min 28 s (goal: 6 min on 2 cores) |
| `make tables JOBS=6` on this machine, commit a907af5, CPU (user + system) | 504 s, about 17 s a table |
| 30 CSV files | 779 MB, 26 MB each |
| 30 look-up caches | 718 MB |
| loading one table through its cache (`consize::lookup::load`, one core) | 0.48 to 0.50 s (goal: 1 s) |

The grid of six VDS values (commit d74713a) took 315 s on two cores with the slow raw reader.
The tables are built once per clean clone.

## 5. Prediction

`consize predict design/csa.tcl cells/csa/sizes.tcl --compare` runs after the sign-off in CI.
It makes one small ngspice run a corner for the resistor and MIM strings and the flicker
exponents, one op bench a corner for the input device's gm, and one noise bench at tt for the
per-device ENC: 31 runs, 32 s wall on two cores of this machine (commit d74713a).

## 6. Sizing

`consize size design/csa.tcl` runs in `make` after the tables. It runs ten steps a pass, 205
candidates (214 at commit f2a7bba, before the sink grid lost its two-unit resistor strings),
each predicted at seven corners, until a pass changes nothing (two passes for the committed
cell), then checks the chosen cell at 30 corners and supplies; every prediction is
kept, so a candidate met again costs nothing.

Most of the run is table look-ups and noise integrals. A look-up by current density
interpolates the current along the VGS axis to find the VGS, then every other column at the
two rows about that VGS only. Each table's points are kept by query, because of the 198,212
look-ups of a run only 23,459 are distinct, and the noise integrals are kept in the same way.
The predictions of each step's candidates are spread over JOBS worker processes (`make` passes
its JOBS, the core count by default), with all the corners of one table in one worker. The
sizes do not depend on the count of workers.

The table below gives the run before and after these changes, measured one after the other in
one session on cores 6 and 7 of this machine, with the 30 tables of `build/tables` (`taskset -c
6,7 /usr/bin/time tclsh bin/consize size design/csa.tcl`, where nproc gives two workers). The
CPU time counts the workers. Every run left the committed sizes files as they were (`sizes
unchanged`, `git diff --exit-code -- cells/`), with the same step and check lines.

| run | wall | CPU (user + system) |
|---|---|---|
| base commit e203494, one process | 9 min 53 s | 593 s |
| e203494 with the look-up and worker changes, two workers | 1 min 40 s | 134 s |
| the same with `JOBS=1`, one process | 1 min 54 s | 114 s |

The look-up then changed for accuracy off the grid (commit a907af5, doc/device-tables.md
section 3): nine VDS values, a monotone cubic along VDS and a cubic across VSB, so a point reads
16 table values where it read 4. A look-up by current density now interpolates the current only
on the segments of the VGS axis that can hold the requested density, which gives the same
answer as the whole curve. On commit a907af5 the run took 2 min 3 s wall and 214 s of CPU with
two workers (`JOBS=2 taskset -c 6,7 /usr/bin/time tclsh bin/consize size design/csa.tcl`, load
average 1.2), and 1 min 43 s inside the clean-clone CI run of that commit on cores 0 and 1
(the last table at 05:35:54, the netlists written at 05:37:37); in the CI run of commit bce2542
it took 1 min 48 s.

Other jobs shared the machine (load average 1 to 5). Two repeats of the last two runs at a
load average of 4 to 5 took 97 s and 88 s with two workers, and 130 s and 141 s with one
process. tests/size.test starts the search from the committed cell with one candidate a step.
At that load it took 104 s on commit e203494 and 67 s with the changes, which also add three
cases (`taskset -c 6,7 tclsh tests/run.tcl tests/size.test`).

## 7. Studies outside CI

`make mc500` and `make crossings` run outside CI. On commit 61fe00a, beside a CI run on two
other cores of this machine, the 500-sample run of op took 3 min 0 s on four cores, those of
pulse and noise about 7 and 8 min on six, and the 24 crossing cases about 1.5 min on six.

## 8. The shaper's sign-off

`signoff run signoff/shaper.toml` runs the shaper and shaper_hi decks and the noise and startup
decks at the 15 corners, the shaper deck over 40 samples at tt (the working point alone) and,
for the fault cfs_doubled, the shaper deck at the 15 corners again: 115 runs. On commit 6a4d83f,
on cores 2 to 7 of this machine, it took 8 min 22 s of wall time and 45 min 18 s of user CPU;
its spec stage took 387 s and the fault 115 s. The time between a run's deck and its log gives
each run's cost (one thread, six runs at a time, commit 71e49a9's sizes).

| bench | s a run, tt | s a run, ss_cold | runs |
|---|---|---|---|
| shaper | 37 | 44 | 15 + 15 (fault) |
| shaper, one mismatch sample | 3 | | 40 |
| shaper_hi | 38 | 43 | 15 |
| shaper_noise | 32 | 89 | 15 |
| startup | 53 | 55 | 15 |

The R+C netlist of shaper_bias holds about 8,700 resistors (commit c6f212c, whose bias cell was
smaller: 6,785), against 794 in the shaper, and it sets the cost: on the schematic the same decks
ran in 2.7, 1.0 and 2.0 s. On two cores the sign-off would take about 23 minutes against the 4
of architecture 11.5. The clean-clone CI run of commit 7428023 pinned to two cores (section 3)
took 64 min 31 s, over the 60-minute wall: `make all` 9 min 21 s, `make test` 2 min 51 s, the
CSA's sign-off 27 min 5 s (the va bench now at every corner), the prediction and datasheet
checks 30 s, the source follower's sign-off 1 min 59 s and the shaper's 23 min 10 s. It ended
510 passed, 0 failed, SIGNOFF OPEN for csa and the shaper and SIGNOFF PASS for sf. CI on two
cores does not fit its wall until the cost repairs land. The first cuts are the bias cell's resistor count (the CSA's fell
from 28,000 to 3,955 resistors with denser tap contacts) and one deck for the shaper and
shaper_hi figures.
