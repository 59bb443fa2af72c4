# hand-set: sizes of a small test cell
# ---------------------------------------------------------------------------
# sizes_small.tcl    small cell for the netlist tests
# ---------------------------------------------------------------------------
cell small
ports {OUT IN VDD VSS}
devices {
    M1 {model sky130_fd_pr__nfet_01v8 d OUT g IN s VSS b VSS wf 2e-6 l 0.5e-6 m 4 role pair}
    m2 {model sky130_fd_pr__pfet_01v8 d OUT g VDD s VDD b VDD wf 1.5e-6 l 0.15e-6 m 2}
    R1 {model sky130_fd_pr__res_xhigh_po_0p35 p OUT n VSS b VSS l 10.5e-6 m 1
        note {feedback discharge}}
    CF1 {model sky130_fd_pr__cap_mim_m3_1 p IN n cmid w 4.3e-6 l 4.3e-6 m 1}
    CF2 {model sky130_fd_pr__cap_mim_m3_1 p cmid n OUT w 4.3e-6 l 4.3e-6 m 1}
}
