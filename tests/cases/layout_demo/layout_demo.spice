* layout_demo: written by hand from tests/cases/layout_demo/sizes.tcl in the form of consize netlist
.subckt layout_demo IN OUT INJ VREF VBN VCN VDD VSS
XM1 f1 VREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=8
XM2 f2 IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=8
XMD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 m=4
XM3 f1 VBN s3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=4
XM4 f2 VBN s4 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=4
XR3 s3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.5 mult=1 m=1
XR4 s4 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10.5 mult=1 m=1
XM5 c1 VCN f1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=2
XM6 OUT VCN f2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=2
XCF1 IN cfa sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 m=1
XCF2 cfa cfb sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 m=1
XCF3 cfb cfc sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 m=1
XCF4 cfc OUT sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 m=1
XCI1 IN cib sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 m=1
XCI2 cib cia sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 m=1
XCI3 cia INJ sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 m=1
.ends layout_demo
