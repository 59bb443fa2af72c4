v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* csa.sym    csa symbol, pins in subcircuit port order
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path csa.spice])"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 100 {}
L 4 -120 100 120 100 {}
L 4 -120 -80 -120 100 {}
L 4 -140 0 -120 0 {}
L 4 120 0 140 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 40 -120 40 {}
L 4 -100 100 -100 120 {}
L 4 -60 100 -60 120 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 60 100 60 120 {}
L 4 0 -100 0 -80 {}
L 4 100 100 100 120 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IN dir=in pinnumber=1 descr="detector input, virtual ground at about 0.88 V"}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out pinnumber=2 descr="output; baseline at VBL, rises by Q/Cf for collected electrons"}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INJ dir=in pinnumber=3 descr="test-charge injection through the on-cell injection capacitor (about 4 fF)"}
B 5 -142.5 37.5 -137.5 42.5 {name=VBL dir=in pinnumber=4 descr="baseline reference of the feedback pair (0.8 V from the periphery DAC)"}
B 5 -102.5 117.5 -97.5 122.5 {name=VBP dir=in pinnumber=5 descr="gate bias of the output load current source (from csa_bias)"}
B 5 -62.5 117.5 -57.5 122.5 {name=VBN dir=in pinnumber=6 descr="gate bias of the input-branch current sinks (from csa_bias)"}
B 5 -22.5 117.5 -17.5 122.5 {name=VCN dir=in pinnumber=7 descr="gate bias of the n cascode (from csa_bias)"}
B 5 17.5 117.5 22.5 122.5 {name=VCP dir=in pinnumber=8 descr="gate bias of the p cascode (from csa_bias)"}
B 5 57.5 117.5 62.5 122.5 {name=VFB dir=in pinnumber=9 descr="gate bias of the feedback tail, which sets the feedback current I_F (0.5 nA)"}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=10 descr="1.8 V supply"}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout pinnumber=11 descr="ground, substrate and guard ring"}
T {@symname} -120 -110 0 0 0.3 0.3 {}
T {@name} 120 -105 0 1 0.25 0.25 {}
T {IN} -115 -6 0 0 0.2 0.2 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
T {INJ} -115 -46 0 0 0.2 0.2 {}
T {VBL} -115 34 0 0 0.2 0.2 {}
T {VBP} -106 95 3 0 0.2 0.2 {}
T {VBN} -66 95 3 0 0.2 0.2 {}
T {VCN} -26 95 3 0 0.2 0.2 {}
T {VCP} 14 95 3 0 0.2 0.2 {}
T {VFB} 54 95 3 0 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 94 95 3 0 0.2 0.2 {}
