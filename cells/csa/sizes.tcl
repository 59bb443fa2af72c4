# hand-set: first cut of cell csa, sized from the design study; `consize size` writes this file once it exists
# ---------------------------------------------------------------------------
# sizes.tcl    csa: folded-cascode CSA, one PMOS input device
# ---------------------------------------------------------------------------
cell csa
ports {IN OUT INJ VBL VBP VBN VCN VCP VFB VDD VSS}
devices {
    m1   {model sky130_fd_pr__pfet_01v8        d f2   g IN   s VDD  b VDD  wf 4e-6    l 0.5e-6  m 15  role input}
    m3   {model sky130_fd_pr__nfet_01v8        d f2   g VBN  s s3   b VSS  wf 1e-6    l 2e-6    m 4   role sink}
    m4   {model sky130_fd_pr__nfet_01v8        d f2   g VBN  s s4   b VSS  wf 1e-6    l 2e-6    m 4   role sink}
    r3   {model sky130_fd_pr__res_xhigh_po_0p35 p s3  n VSS  b VSS  l 10.5e-6  m 1  role degeneration}
    r4   {model sky130_fd_pr__res_xhigh_po_0p35 p s4  n VSS  b VSS  l 10.5e-6  m 1  role degeneration}
    m6   {model sky130_fd_pr__nfet_01v8        d OUT  g VCN  s f2   b VSS  wf 2e-6    l 0.5e-6  m 2   role cascode}
    m10  {model sky130_fd_pr__pfet_01v8        d OUT  g VCP  s a8   b VDD  wf 2e-6    l 0.5e-6  m 2   role load_cascode}
    m8   {model sky130_fd_pr__pfet_01v8        d a8   g VBP  s VDD  b VDD  wf 1e-6    l 2e-6    m 2   role load}
    mft  {model sky130_fd_pr__pfet_01v8        d ft   g VFB  s VDD  b VDD  wf 0.55e-6 l 4e-6    m 1   role feedback}
    mfa  {model sky130_fd_pr__pfet_01v8        d IN   g VBL  s ft   b VDD  wf 0.55e-6 l 1e-6    m 1   role feedback}
    mfb  {model sky130_fd_pr__pfet_01v8        d fd   g OUT  s ft   b VDD  wf 0.55e-6 l 1e-6    m 1   role feedback}
    mfd  {model sky130_fd_pr__nfet_01v8        d fd   g fd   s VSS  b VSS  wf 0.42e-6 l 4e-6    m 1   role feedback}
    mfc  {model sky130_fd_pr__nfet_01v8        d IN   g fd   s VSS  b VSS  wf 0.42e-6 l 4e-6    m 1   role feedback}
    cf1  {model sky130_fd_pr__cap_mim_m3_1     p IN   n cfa  w 4.15e-6 l 4.15e-6  m 1  role cf}
    cf2  {model sky130_fd_pr__cap_mim_m3_1     p cfa  n cfb  w 4.15e-6 l 4.15e-6  m 1  role cf}
    cf3  {model sky130_fd_pr__cap_mim_m3_1     p cfb  n cfc  w 4.15e-6 l 4.15e-6  m 1  role cf}
    cf4  {model sky130_fd_pr__cap_mim_m3_1     p cfc  n OUT  w 4.15e-6 l 4.15e-6  m 1  role cf}
    ci1  {model sky130_fd_pr__cap_mim_m3_1     p INJ  n cia  w 2.3e-6  l 2.3e-6  m 1  role cinj}
    ci2  {model sky130_fd_pr__cap_mim_m3_1     p cia  n cib  w 2.3e-6  l 2.3e-6  m 1  role cinj}
    ci3  {model sky130_fd_pr__cap_mim_m3_1     p cib  n IN   w 2.3e-6  l 2.3e-6  m 1  role cinj}
}
