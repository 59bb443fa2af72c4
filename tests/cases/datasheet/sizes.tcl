# ---------------------------------------------------------------------------
# sizes.tcl    csa of the datasheet tests: input device and load
# ---------------------------------------------------------------------------
cell csa
ports {IN OUT VDD}
devices {
    m2    {model sky130_fd_pr__nfet_01v8 d OUT g OUT s VSS b VSS wf 1e-06 l 1e-06 m 1 role load}
    m1    {model sky130_fd_pr__pfet_01v8 d OUT g IN s VDD b VDD wf 2e-06 l 3.5e-07 m 8 role input}
}
