v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* csa_bias_top.sch    one csa_bias instance, every pin an iopin
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {csa_bias.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=VBN}
C {devices/iopin.sym} 100 -60 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} 100 -20 0 0 {name=p3 lab=VCN}
C {devices/iopin.sym} 100 20 0 0 {name=p4 lab=VCP}
C {devices/iopin.sym} 100 60 0 0 {name=p5 lab=VFB}
C {devices/iopin.sym} 0 -100 3 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 100 1 0 {name=p7 lab=VSS}
