# hand-set: first cut of cell csa_bias, sized from the design study; `consize size` writes this file once it exists
# ---------------------------------------------------------------------------
# sizes.tcl    csa_bias: column bias of the csa from one current
# ---------------------------------------------------------------------------
cell csa_bias
ports {VBN VBP VCN VCP VFB VDD VSS}
devices {
    mnr   {model sky130_fd_pr__nfet_01v8        d VBN  g VBN  s sr1  b VSS  wf 1e-6    l 2e-6  m 1   role sink}
    rr1   {model sky130_fd_pr__res_xhigh_po_0p35 p sr1 n sr2  b VSS  l 10.5e-6  m 1  role degeneration}
    rr2   {model sky130_fd_pr__res_xhigh_po_0p35 p sr2 n sr3  b VSS  l 10.5e-6  m 1  role degeneration}
    rr3   {model sky130_fd_pr__res_xhigh_po_0p35 p sr3 n sr4  b VSS  l 10.5e-6  m 1  role degeneration}
    rr4   {model sky130_fd_pr__res_xhigh_po_0p35 p sr4 n VSS  b VSS  l 10.5e-6  m 1  role degeneration}
    mnp   {model sky130_fd_pr__nfet_01v8        d VBP  g VBN  s sp1  b VSS  wf 1e-6    l 2e-6  m 1   role sink}
    rp1   {model sky130_fd_pr__res_xhigh_po_0p35 p sp1 n sp2  b VSS  l 10.5e-6  m 1  role degeneration}
    rp2   {model sky130_fd_pr__res_xhigh_po_0p35 p sp2 n sp3  b VSS  l 10.5e-6  m 1  role degeneration}
    rp3   {model sky130_fd_pr__res_xhigh_po_0p35 p sp3 n sp4  b VSS  l 10.5e-6  m 1  role degeneration}
    rp4   {model sky130_fd_pr__res_xhigh_po_0p35 p sp4 n VSS  b VSS  l 10.5e-6  m 1  role degeneration}
    mpd   {model sky130_fd_pr__pfet_01v8        d VBP  g VBP  s VDD  b VDD  wf 1e-6    l 2e-6  m 2   role load}
    mpcn  {model sky130_fd_pr__pfet_01v8        d VCN  g VBP  s VDD  b VDD  wf 1e-6    l 2e-6  m 2   role load}
    mcn   {model sky130_fd_pr__nfet_01v8        d VCN  g VCN  s cn1  b VSS  wf 1e-6    l 2e-6  m 1   role sink}
    rc1   {model sky130_fd_pr__res_xhigh_po_0p35 p cn1 n cn2  b VSS  l 10.5e-6  m 1  role cascode_level}
    rc2   {model sky130_fd_pr__res_xhigh_po_0p35 p cn2 n cn3  b VSS  l 10.5e-6  m 1  role cascode_level}
    rc3   {model sky130_fd_pr__res_xhigh_po_0p35 p cn3 n cn4  b VSS  l 10.5e-6  m 1  role cascode_level}
    rc4   {model sky130_fd_pr__res_xhigh_po_0p35 p cn4 n cn5  b VSS  l 10.5e-6  m 1  role cascode_level}
    rc5   {model sky130_fd_pr__res_xhigh_po_0p35 p cn5 n cn6  b VSS  l 10.5e-6  m 1  role cascode_level}
    rc6   {model sky130_fd_pr__res_xhigh_po_0p35 p cn6 n VSS  b VSS  l 10.5e-6  m 1  role cascode_level}
    mncp  {model sky130_fd_pr__nfet_01v8        d VCP  g VBN  s sq1  b VSS  wf 1e-6    l 2e-6  m 1   role sink}
    rq1   {model sky130_fd_pr__res_xhigh_po_0p35 p sq1 n sq2  b VSS  l 10.5e-6  m 1  role degeneration}
    rq2   {model sky130_fd_pr__res_xhigh_po_0p35 p sq2 n sq3  b VSS  l 10.5e-6  m 1  role degeneration}
    rq3   {model sky130_fd_pr__res_xhigh_po_0p35 p sq3 n sq4  b VSS  l 10.5e-6  m 1  role degeneration}
    rq4   {model sky130_fd_pr__res_xhigh_po_0p35 p sq4 n VSS  b VSS  l 10.5e-6  m 1  role degeneration}
    mcp   {model sky130_fd_pr__pfet_01v8        d VCP  g VCP  s VDD  b VDD  wf 1e-6    l 4e-6  m 1   role load_cascode}
    mfbd  {model sky130_fd_pr__pfet_01v8        d VFB  g VFB  s VDD  b VDD  wf 0.55e-6 l 4e-6  m 1   role feedback}
    cbp   {model sky130_fd_pr__pfet_01v8        d VDD  g VBP  s VDD  b VDD  wf 5e-6    l 5e-6  m 40  role filter}
    ccp   {model sky130_fd_pr__pfet_01v8        d VDD  g VCP  s VDD  b VDD  wf 5e-6    l 5e-6  m 40  role filter}
    cfb   {model sky130_fd_pr__pfet_01v8        d VDD  g VFB  s VDD  b VDD  wf 5e-6    l 5e-6  m 40  role filter}
    cbn   {model sky130_fd_pr__nfet_01v8        d VSS  g VBN  s VSS  b VSS  wf 5e-6    l 5e-6  m 40  role filter}
    ccn   {model sky130_fd_pr__nfet_01v8        d VSS  g VCN  s VSS  b VSS  wf 5e-6    l 5e-6  m 40  role filter}
}

