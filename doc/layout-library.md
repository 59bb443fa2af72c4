# Layout library: lib/consize/layout.tcl

## 1. Use

Each cell's layout is a Magic Tcl script, `cells/<cell>/layout.tcl`, run from the repository's
root in Magic's batch mode (the Makefile's layout rule does this):

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
          cells/<cell>/layout.tcl </dev/null

The script sources `lib/consize/layout.tcl`, reads the cell's sizes dict and wraps its body in
`consize::layout::main { ... }`. It writes `build/gds/<cell>.gds` and `build/lef/<cell>.lef`
(the LEF with a first line that names its generator) and exits 0, or prints the error and
exits 1. Magic's full DRC count is printed after `finish`, because once a DRC has run Magic
8.3.629 writes GDS without the generators' URPM layer.

## 2. Devices

Every device is drawn by the kit's generators (`magic::gencell_makecell sky130::<model>`). A MOS
device is a unit (W = wf, L = l, nf = 1) placed m times, and `check_counts` fails a cell in which
any device is placed a number of times other than its m. A resistor is one res_xhigh_po_0p35
instance per unit, and a MIM string is one cap_mim_m3_1 instance per unit, joined in series on
metal4. Sizes come in metres from the sizes dict; floorplan coordinates are micrometres on the
5 nm grid.

The shaper's cells draw their MOS devices as arrays instead (`mos_array`), painted by the
library with the generators' own spacings. An array is a set of strips, each a run of gates on
one diffusion with a contact column between every two gates, and every gate is one unit of
the device (nf = 1), so that the extraction gives the same units with the same W and L. A
device with series N is drawn as its m parallel chains stacked strip on strip, each column's
li joining the same inner net of every chain; a long chain is folded over blocks of strips and
turns at the ends (`-fold`). A device of series 1 is drawn as fingers, in equal strips
(`-strips`). All gates of an array join on a poly bar above the top strip (below it when the
array is flipped), contacted past the right end. The drain side of the chain leaves towards the
bar, the source side away from it (`-swap` exchanges them). `-chains` and `-inner` draw part
of the parallel chains with their inner nets brought out, so that two arrays of one device
can be joined in a channel. `fit_band` chooses the folds that make a band of arrays lowest
within a width, and `array_options` lists the folds that leave no block empty.

## 3. Routing

Rows of units are placed bottom to top with channels between them. Each terminal is on metal1;
a metal1 stub runs from it to its net's track (metal2, horizontal) in the channel beside the
row, with a via1. `strap` refuses a stub that comes closer than the metal1 spacing to another
stub, and `band_offset` finds the left edge at which a row's stubs clear those already drawn
into a shared channel. A channel can also run over the diffusion of a row of wide units
(`channel_over`). A spine (metal3, vertical) joins the tracks of one net across channels with
via2s, and metal4 from the MIM strings comes down onto spines with via3s. Metal3 keeps 1.34 um
from every MIM (capm.11), so the spines stand beside the MIM block.

## 4. Wells, rings and shields

PMOS units sit in one n-well with n+ tap strips (`nwell_ring` with the sides needed), and a
p+ tap ring on VSS closes round the whole cell. `shield_track` lays VSS metal3 over a track and
its VSS neighbour, and `shield_spine` lays VSS metal4 over a spine and the two VSS spines beside
it. `name_track` labels an inner net (no port), so that the extracted netlist carries its name
for nodesets and probes.
