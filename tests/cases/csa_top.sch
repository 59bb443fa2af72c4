v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* csa_top.sch    one csa instance, every pin an iopin
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {csa.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} -140 0 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 140 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -140 -40 0 1 {name=p3 lab=INJ}
C {devices/iopin.sym} -140 40 0 1 {name=p4 lab=VBL}
C {devices/iopin.sym} -100 120 1 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -60 120 1 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -20 120 1 0 {name=p7 lab=VCN}
C {devices/iopin.sym} 20 120 1 0 {name=p8 lab=VCP}
C {devices/iopin.sym} 60 120 1 0 {name=p9 lab=VFB}
C {devices/iopin.sym} 0 -100 3 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 100 120 1 0 {name=p11 lab=VSS}
