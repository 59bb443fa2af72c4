# consize

consize sizes pixel front-ends on SKY130 by the gm/ID method, in Tcl 8.6 driving ngspice 45,
and proves itself on blocks that are laid out and signed off: a charge-sensitive amplifier (CSA)
first, the pixel's source-follower buffer second, the CR-RC shaper after the CSA third. One
sizes file per cell
(`cells/<cell>/sizes.tcl`, format in `doc/sizes-format.md`) is the single source of both the
schematic netlist and the layout.

## 1. Commands

Two commands set up and check a fresh machine with the tools of section 4:

    make              the main job: the 30 device tables, the sizes of csa and csa_bias from
                      design/csa.tcl, of sf from design/sf.tcl (with its step prediction,
                      build/sf/prediction.csv) and of shaper and shaper_bias from
                      design/shaper.tcl (with their prediction, build/shaper/prediction.csv),
                      netlists, rebuilt netlists, layouts (GDS), LEF and the compiled
                      Verilog-A model (build/osdi/csa.osdi, by OpenVAF)
    make test         the tcltest suites; the last line is `N passed, M failed`

`bash .ci/run` is what CI runs: it installs tcllib and gnuplot-nox (apt-get), runs `make`,
`make check-layout`, `make test`, `signoff run signoff/csa.toml`, `consize predict
--compare`, `consize datasheet signoff/csa.toml --check`, `signoff run signoff/sf.toml` and
`signoff run signoff/shaper.toml`, and prints `signoff/pending`.
Where `$PYTHON_EXE` is unset or lacks KLayout's modules or NumPy, it first installs the
`klayout` and `numpy` packages from PyPI into a virtual environment under `build/venv`.
Two studies run outside CI, each writing its report: `make crossings` runs the pulse bench at the
24 crossing corners of `signoff/crossings.toml` and writes `doc/crossings.md`, and `make mc500`
runs the op, pulse and noise benches over 500 mismatch samples at tt and writes `doc/mc500.md`.
`make tables` builds only the device tables (`build/tables/`, JOBS runs at a time, the core count by default; format and
accuracy in `doc/device-tables.md`). `make tables-check SEED=N COUNT=M` (optionally `VDS=LO,HI`)
sets M look-ups drawn from seed N off the grid against direct ngspice runs and prints every
error and the worst; it is a score outside CI. `make lef` copies the built LEF views into `lef/`
(committed), and `make clean` removes `build/`. `make check-layout` runs
`checks/layout_features.py` (KLayout Python, `$PYTHON_EXE`) on the built GDS of every layout cell
whose ports include IN: the p+ guard ring around every IN gate and contact, the VSS shield of the
IN routing, and the dummies, unit counts and common centroid of each pair named by `cc_rows`
(rules and figures in `doc/design-study.md` section 4.1).

`bin/consize help` lists the command line. `netlist`, `characterise` (device tables),
`lookup` (one point of a table, by VGS, ID/W or gm/ID), `tables-check` (look-ups against
direct runs), `predict` (the CSA's figures at every
corner from the tables and `design/csa.tcl`), `breakdown` (the ENC of every device of the noise
bench) and `size` (both sizes files from `design/csa.tcl`: every device of csa and csa_bias
chosen from the tables, each row checked at its own worst corners; `doc/design-study.md`
section 7; with design/shaper.tcl the shaper's and shaper_bias's, doc/shaper-study.md
section 3), `datasheet` and `sf` are built. `sf` sizes the source follower and its reset
device from the tables and `design/sf.tcl`, writes `cells/sf/sizes.tcl` and predicts the
follower's gain and the two time constants of its step at every corner
(`build/sf/prediction.csv`, read by the step bench's post script; `make sf-prediction` runs
it alone; `doc/sf-study.md`). `size` predicts in JOBS
worker processes (the core count by default, none for JOBS=1), and its sizes do not depend on
that count. CI fails when the sizes that `make` writes differ from the committed ones. After the sign-off, CI
runs `consize predict design/csa.tcl cells/csa/sizes.tcl --compare`, which writes
`doc/prediction.md` and fails when a prediction row that has been met misses.

The hand-over views of the CSA: `cells/csa/csa.sym` and `cells/csa_bias/csa_bias.sym` are
xschem symbols whose pins follow the subcircuits' ports and which netlist as
`x... <pins> csa` (tests/symbols.test netlists a schematic with xschem in batch mode).
`cells/csa/csa.va` is the Verilog-A model of the cell (module `csa_va`, the same eleven pins),
fitted at tt with Cd = 200 fF and CL = 20 fF; its header names the run behind every parameter.
`make models` compiles it to `build/osdi/csa.osdi`, which signoff/csa.toml loads. The va bench
(`benches/csa/va.sp`) puts the same charge into the extracted cell and into the model and
prints their gain, rise and recovery; `$PYTHON_EXE benches/csa/va_fit.py --run FOLDER` fits the
model's dynamic parameters from the waves that a run of that bench leaves in FOLDER
(`signoff sim signoff/csa.toml va --corner tt --out FOLDER`). `make datasheet` (`consize
datasheet signoff/csa.toml`) writes `doc/csa-datasheet.md` and its plots in
`doc/csa-datasheet/` from the last sign-off run (`build/signoff/csa/report.json` and
`spec/values.csv`), the symbol, the va bench's waves, the device tables and a KLayout picture
of the layout; with `--check` it writes to `build/datasheet/` and fails when the text differs
from the committed datasheet in anything but its Date and Commit lines.

## 2. Sign-off

Sign-off needs the `signoff` command (on this machine at `/usr/local/bin/signoff`; see
`signoff help`), run as `signoff run signoff/csa.toml` from the repository's root after `make`.
Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that fails
stands on `signoff/pending`, the list of what is not yet met or not yet built, and that no
release can be cut.

The cells csa and csa_bias pass DRC, LVS, extraction, the LEF and rebuilt-view checks and the
seven planted faults (two of them caught by `make check-layout`), and every binding row of
`signoff/csa.limits.toml` but two is met on the R+C extracted netlists (Magic's wire resistance
and capacitance, `parasitics = "rc"` for both cells) at all 15 corners and over 40 mismatch
samples. The locked rows `va_gain` and `va_rise` now hold at every corner; the Verilog-A model,
fitted at tt, misses them by up to 16.5% and 34.3% at the cold and hot corners, so they stand on
`signoff/pending`. `signoff run signoff/csa.toml` on commit 6924c89 ends `SIGNOFF OPEN csa`.
`doc/csa-datasheet.md` gives every figure of that run, and `doc/design-study.md` the design and
the runs behind it.

The cell sf passes DRC, LVS, R+C extraction, LEF, the rebuilt views and its planted fault, and
its locked row pulse_match is met at all 15 corners: `signoff run signoff/sf.toml` on commit
cfced94 ends `SIGNOFF PASS sf: 8 passed; not applicable: goals`. Its stretch row fit_tau misses
at two corners (doc/sf-study.md section 5).

The cells shaper and shaper_bias pass DRC, LVS, R+C extraction, LEF, the rebuilt views and the
planted fault cfs_doubled, and meet peak gain, INL, supply current (corners and samples),
baseline spread and area. `signoff run signoff/shaper.toml` on commit 6a4d83f missed the peak
time at ss_cold (120.25 ns against 120), the added noise at ss_hot and sf_hot (43.9 e- against
40) and the project's start-up row at four corners. With those rows on `signoff/pending`, the
clean-clone CI run of commit 7428023 ended `SIGNOFF OPEN shaper` (doc/shaper-study.md). `signoff/pending` also holds the discriminator, the
trim bits and the pixel, which are not built, so no release can be cut.

## 3. Layout of the repository

    bin/consize        command line
    checks/            layout checks in KLayout Python (layout_features.py)
    design/csa.tcl     the specification inputs of the CSA (detector, shaping, supply, currents)
    design/sf.tcl      the inputs of the source follower (pixel and line capacitance, currents)
    design/shaper.tcl  the inputs of the shaper (the CSA's output, shaping, wiring, margins)
    lib/consize/       the Tcl package (namespace consize::): netlist.tcl, spice.tcl (ngspice
                       runs), characterise.tcl, lookup.tcl and tablecheck.tcl (device
                       tables), worker.tcl (the sizing's workers), corners.tcl
                       (sign-off corners), csa.tcl (prediction), breakdown.tcl (ENC per
                       device), size.tcl (sizing), layout.tcl (Magic), inl.tcl (INL and
                       recovery linearity), datasheet.tcl (the datasheet) with
                       layout_png.py (its KLayout picture), sf.tcl (source follower),
                       search.tcl (the sizing search that csa and shaper share),
                       shaper.tcl (the shaper's prediction and sizing)
    cells/<cell>/      every view of a cell: sizes.tcl, <cell>.spice, layout.tcl, <cell>.sym
                       (xschem), csa.va (Verilog-A)
    lef/               committed LEF views, compared with the rebuilt ones by signoff
    benches/csa/       ngspice decks: op, pulse, noise, inl (with inl_post.tcl, its line fits),
                       fe55, psrr, va (cell against model, with va_fit.py); the reports of
                       the two studies
    benches/sf/        step.sp (the double RC step) and step_post.tcl (against the prediction)
    benches/shaper/    the shaper's sign-off decks: pulse.sp and pulse_hi.sp (one include,
                       pulse.inc, with pulse_post.tcl for the INL), noise.sp, startup.sp and
                       bench.inc (the circuit they share); prediction_report.tcl (the
                       prediction against a sign-off run); cut1/: the hand-sized cuts 1 and
                       2 and their study decks (outside CI; cut2-result.md)
    signoff/           csa.toml, crossings.toml (the crossing corners), sf.toml,
                       shaper.toml, the locked csa.limits.toml, sf.limits.toml,
                       shaper.limits.toml, disc.limits.toml, trimbit.limits.toml and
                       pixel.limits.toml, pending
    tests/             tcltest suites (*.test, run by tests/run.tcl), cases/ (with
                       layout_cases.py, which writes the layout check's GDS cases at test
                       time), faults/ (planted faults, applied to a copy by signoff);
                       tests/misses.txt would list known failing tests with their reasons
                       (there are none)
    doc/               design study, sf study, shaper study and shaper layout, design review
                       table, budget, device tables, layout library, prediction and
                       csa-datasheet.md with its plots (generated), formats
    build/             everything built (tables/, runs/ of failed ngspice runs); ignored by git

## 4. Tools

ngspice 45, Magic 8.3 with the kit's device generators, Netgen, KLayout (its Python module,
with NumPy, under `$PYTHON_EXE`), xschem, OpenVAF, gnuplot, tclsh 8.6 with tcllib (tcltest),
GNU make, `signoff`; the SKY130 kit under `$PDK_ROOT` (sky130A; `/opt/pdk` when unset).
