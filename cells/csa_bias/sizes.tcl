# hand-set: first cut of cell csa_bias, sized by hand from the design study; `consize size` writes this file once it exists
# Column bias of the csa. Every bias voltage but VFB comes from the one reference current IREF,
# fed into the VBN diode, through unit devices matched to the pixel's, so that the tail and sink
# currents track and no error between two reference currents can cut off the cascodes.
# Ratios: pixel sink = 4 sink units over one resistor unit, VBN diode = 1 unit over 4 resistor
# units in series: 4 IREF; tail = 14 tail units against a 2-unit diode fed IREF: 7 IREF; each
# cascode branch 4 - 7/2 = 0.5 IREF by ratio (about 0.2 IREF in simulation: the mirrors' VDS differ). VFB comes from its own reference current IFB, drawn out of
# the VFB diode. VREF is the DAC voltage VREFIN through a 16-unit (about 0.96 MOhm) res_xhigh_po
# string into the VREF filter capacitor, so that the DAC's own noise is filtered below the shaping
# band (no DC current flows in VREF: it drives gates only). VCN is a replica of the VBN diode fed
# IREF, so the cascodes' sources sit one cascode VGS below VBN (at ss_cold the sinks then run at
# the edge of saturation; see docs/design-study.md). Each bias line has a MOS filter capacitor.
# Sizes in metres.
cell csa_bias
ports {VBN VBP VCN VCP VFB VREFIN VREF VDD VSS}
devices {
    mnr  {model sky130_fd_pr__nfet_01v8 d VBN g VBN s sr1 b VSS wf 1e-6 l 2e-6 m 1 role sink}
    rr1   {model sky130_fd_pr__res_xhigh_po_0p35 p sr1 n sr2 b VSS l 10.5e-6 m 1 role degeneration}
    rr2   {model sky130_fd_pr__res_xhigh_po_0p35 p sr2 n sr3 b VSS l 10.5e-6 m 1 role degeneration}
    rr3   {model sky130_fd_pr__res_xhigh_po_0p35 p sr3 n sr4 b VSS l 10.5e-6 m 1 role degeneration}
    rr4   {model sky130_fd_pr__res_xhigh_po_0p35 p sr4 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    mnp  {model sky130_fd_pr__nfet_01v8 d VBP g VBN s sp1 b VSS wf 1e-6 l 2e-6 m 1 role sink}
    rp1   {model sky130_fd_pr__res_xhigh_po_0p35 p sp1 n sp2 b VSS l 10.5e-6 m 1 role degeneration}
    rp2   {model sky130_fd_pr__res_xhigh_po_0p35 p sp2 n sp3 b VSS l 10.5e-6 m 1 role degeneration}
    rp3   {model sky130_fd_pr__res_xhigh_po_0p35 p sp3 n sp4 b VSS l 10.5e-6 m 1 role degeneration}
    rp4   {model sky130_fd_pr__res_xhigh_po_0p35 p sp4 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    mpd  {model sky130_fd_pr__pfet_01v8 d VBP g VBP s VDD b VDD wf 1e-6 l 4e-6 m 2 role tail}
    mpcn {model sky130_fd_pr__pfet_01v8 d VCN g VBP s VDD b VDD wf 1e-6 l 4e-6 m 2 role tail}
    mcn  {model sky130_fd_pr__nfet_01v8 d VCN g VCN s cn1 b VSS wf 1e-6 l 2e-6 m 1 role sink}
    rc1   {model sky130_fd_pr__res_xhigh_po_0p35 p cn1 n cn2 b VSS l 10.5e-6 m 1 role degeneration}
    rc2   {model sky130_fd_pr__res_xhigh_po_0p35 p cn2 n cn3 b VSS l 10.5e-6 m 1 role degeneration}
    rc3   {model sky130_fd_pr__res_xhigh_po_0p35 p cn3 n cn4 b VSS l 10.5e-6 m 1 role degeneration}
    rc4   {model sky130_fd_pr__res_xhigh_po_0p35 p cn4 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    mncp {model sky130_fd_pr__nfet_01v8 d VCP g VBN s sq1 b VSS wf 1e-6 l 2e-6 m 1 role sink}
    rq1   {model sky130_fd_pr__res_xhigh_po_0p35 p sq1 n sq2 b VSS l 10.5e-6 m 1 role degeneration}
    rq2   {model sky130_fd_pr__res_xhigh_po_0p35 p sq2 n sq3 b VSS l 10.5e-6 m 1 role degeneration}
    rq3   {model sky130_fd_pr__res_xhigh_po_0p35 p sq3 n sq4 b VSS l 10.5e-6 m 1 role degeneration}
    rq4   {model sky130_fd_pr__res_xhigh_po_0p35 p sq4 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    mcp  {model sky130_fd_pr__pfet_01v8 d VCP g VCP s VDD b VDD wf 1e-6 l 4e-6 m 1 role tail}
    mfbd {model sky130_fd_pr__pfet_01v8 d VFB g VFB s VDD b VDD wf 0.55e-6 l 4e-6 m 1 role feedback}
    rv1   {model sky130_fd_pr__res_xhigh_po_0p35 p VREFIN n rv1n b VSS l 10.5e-6 m 1 role vref_filter}
    rv2   {model sky130_fd_pr__res_xhigh_po_0p35 p rv1n n rv2n b VSS l 10.5e-6 m 1 role vref_filter}
    rv3   {model sky130_fd_pr__res_xhigh_po_0p35 p rv2n n rv3n b VSS l 10.5e-6 m 1 role vref_filter}
    rv4   {model sky130_fd_pr__res_xhigh_po_0p35 p rv3n n rv4n b VSS l 10.5e-6 m 1 role vref_filter}
    rv5   {model sky130_fd_pr__res_xhigh_po_0p35 p rv4n n rv5n b VSS l 10.5e-6 m 1 role vref_filter}
    rv6   {model sky130_fd_pr__res_xhigh_po_0p35 p rv5n n rv6n b VSS l 10.5e-6 m 1 role vref_filter}
    rv7   {model sky130_fd_pr__res_xhigh_po_0p35 p rv6n n rv7n b VSS l 10.5e-6 m 1 role vref_filter}
    rv8   {model sky130_fd_pr__res_xhigh_po_0p35 p rv7n n rv8n b VSS l 10.5e-6 m 1 role vref_filter}
    rv9   {model sky130_fd_pr__res_xhigh_po_0p35 p rv8n n rv9n b VSS l 10.5e-6 m 1 role vref_filter}
    rv10  {model sky130_fd_pr__res_xhigh_po_0p35 p rv9n n rv10n b VSS l 10.5e-6 m 1 role vref_filter}
    rv11  {model sky130_fd_pr__res_xhigh_po_0p35 p rv10n n rv11n b VSS l 10.5e-6 m 1 role vref_filter}
    rv12  {model sky130_fd_pr__res_xhigh_po_0p35 p rv11n n rv12n b VSS l 10.5e-6 m 1 role vref_filter}
    rv13  {model sky130_fd_pr__res_xhigh_po_0p35 p rv12n n rv13n b VSS l 10.5e-6 m 1 role vref_filter}
    rv14  {model sky130_fd_pr__res_xhigh_po_0p35 p rv13n n rv14n b VSS l 10.5e-6 m 1 role vref_filter}
    rv15  {model sky130_fd_pr__res_xhigh_po_0p35 p rv14n n rv15n b VSS l 10.5e-6 m 1 role vref_filter}
    rv16  {model sky130_fd_pr__res_xhigh_po_0p35 p rv15n n VREF b VSS l 10.5e-6 m 1 role vref_filter}
    cbp  {model sky130_fd_pr__pfet_01v8 d VDD g VBP s VDD b VDD wf 5e-6 l 5e-6 m 40 role filter}
    ccp  {model sky130_fd_pr__pfet_01v8 d VDD g VCP s VDD b VDD wf 5e-6 l 5e-6 m 40 role filter}
    cfb  {model sky130_fd_pr__pfet_01v8 d VDD g VFB s VDD b VDD wf 5e-6 l 5e-6 m 40 role filter}
    cbn  {model sky130_fd_pr__nfet_01v8 d VSS g VBN s VSS b VSS wf 5e-6 l 5e-6 m 40 role filter}
    ccn  {model sky130_fd_pr__nfet_01v8 d VSS g VCN s VSS b VSS wf 5e-6 l 5e-6 m 40 role filter}
    cref {model sky130_fd_pr__nfet_01v8 d VSS g VREF s VSS b VSS wf 5e-6 l 5e-6 m 40 role filter}
}
