# consize

consize sizes pixel front-ends on SKY130 by the gm/ID method, in Tcl 8.6 driving ngspice 45,
and proves itself on blocks that are laid out and signed off: a charge-sensitive amplifier (CSA)
first, a source-follower output buffer second. One sizes file per cell (`cells/<cell>/sizes.tcl`,
format in `docs/sizes-format.md`) is the single source of both the schematic netlist and the
layout.

## Commands

    make              the main job: the chain (so far: cells/<cell>/<cell>.spice from each sizes.tcl)
    make test         the tcltest suites; the last line is `N passed, M failed`
    bash .ci/run      what CI runs: apt-get update, install tcllib and gnuplot-nox, then make test
    make clean        removes build/

`bin/consize help` lists the command line: `netlist` is built; `characterise`, `lookup`, `size`,
`sf` and `datasheet` are not yet (they exit 2).

## Sign-off

Sign-off needs the `signoff` command (on this machine at `/usr/local/bin/signoff`; see
`signoff help`), run as `signoff run signoff/csa.toml` from the repository's root. Only a last
line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means the failing items all stand on
`signoff/pending`, the list of what is not yet met or not yet built.

## Layout of the repository

    bin/consize        command line
    lib/consize/       the Tcl package (namespace consize::), one file per step
    design/            specification inputs of each sized block
    cells/<cell>/      every view of a cell: sizes.tcl, <cell>.spice, layout.tcl, symbol
    benches/           ngspice decks
    checks/            the project's own layout checks (KLayout Python)
    signoff/           sign-off configurations, locked limits, pending list
    lef/               committed LEF
    tests/             tcltest suites (*.test, run by tests/run.tcl), cases/, fixtures/, faults/;
                       tests/misses.txt lists known failing tests with their reasons
    docs/              formats, datasheets, notes
    build/             everything built; ignored by git

## Tools

ngspice 45, Magic, Netgen, KLayout, tclsh 8.6 with tcllib (tcltest, csv, json), GNU make; the
SKY130 kit under `$PDK_ROOT` (sky130A).
