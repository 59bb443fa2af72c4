# set by hand: a layout demo that stands for the CSA (pair, folding sinks over resistors,
# cascodes, Cf and Cinj strings); not a sized circuit
cell layout_demo
ports {IN OUT INJ VREF VBN VCN VDD VSS}
devices {
    M1  {model sky130_fd_pr__pfet_01v8 d f1 g VREF s VDD b VDD wf 4e-6 l 0.5e-6 m 8 role pair}
    M2  {model sky130_fd_pr__pfet_01v8 d f2 g IN s VDD b VDD wf 4e-6 l 0.5e-6 m 8 role pair}
    MD1 {model sky130_fd_pr__pfet_01v8 d VDD g VDD s VDD b VDD wf 4e-6 l 0.5e-6 m 4 role dummy}
    M3  {model sky130_fd_pr__nfet_01v8 d f1 g VBN s s3 b VSS wf 1e-6 l 2e-6 m 4 role sink}
    M4  {model sky130_fd_pr__nfet_01v8 d f2 g VBN s s4 b VSS wf 1e-6 l 2e-6 m 4 role sink}
    R3  {model sky130_fd_pr__res_xhigh_po_0p35 p s3 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    R4  {model sky130_fd_pr__res_xhigh_po_0p35 p s4 n VSS b VSS l 10.5e-6 m 1 role degeneration}
    M5  {model sky130_fd_pr__nfet_01v8 d c1 g VCN s f1 b VSS wf 1e-6 l 1e-6 m 2 role cascode}
    M6  {model sky130_fd_pr__nfet_01v8 d OUT g VCN s f2 b VSS wf 1e-6 l 1e-6 m 2 role cascode}
    CF1 {model sky130_fd_pr__cap_mim_m3_1 p IN n cfa w 4.3e-6 l 4.3e-6 m 1 role cf}
    CF2 {model sky130_fd_pr__cap_mim_m3_1 p cfa n cfb w 4.3e-6 l 4.3e-6 m 1 role cf}
    CF3 {model sky130_fd_pr__cap_mim_m3_1 p cfb n cfc w 4.3e-6 l 4.3e-6 m 1 role cf}
    CF4 {model sky130_fd_pr__cap_mim_m3_1 p cfc n OUT w 4.3e-6 l 4.3e-6 m 1 role cf}
    CI1 {model sky130_fd_pr__cap_mim_m3_1 p IN n cib w 2.3e-6 l 2.3e-6 m 1 role cinj}
    CI2 {model sky130_fd_pr__cap_mim_m3_1 p cib n cia w 2.3e-6 l 2.3e-6 m 1 role cinj}
    CI3 {model sky130_fd_pr__cap_mim_m3_1 p cia n INJ w 2.3e-6 l 2.3e-6 m 1 role cinj}
}
