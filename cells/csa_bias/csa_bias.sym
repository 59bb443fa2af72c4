v {xschem version=3.4.7 file_version=1.2
* ---------------------------------------------------------------------------
* csa_bias.sym    csa_bias symbol, pins in subcircuit port order
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path csa_bias.spice])"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in pinnumber=1 descr="reference current input, diode-connected"}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=out pinnumber=2 descr="bias output to the pixels of a column, gate of the output load current sources"}
B 5 97.5 -22.5 102.5 -17.5 {name=VCN dir=out pinnumber=3 descr="bias output to the pixels of a column, gate of the n cascodes"}
B 5 97.5 17.5 102.5 22.5 {name=VCP dir=out pinnumber=4 descr="bias output to the pixels of a column, gate of the p cascodes"}
B 5 97.5 57.5 102.5 62.5 {name=VFB dir=out pinnumber=5 descr="bias output to the pixels of a column, gate of the feedback tails"}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout pinnumber=6 descr="1.8 V supply"}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout pinnumber=7 descr="ground, substrate and guard ring"}
T {@symname} 10 25 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -105 0 1 0.25 0.25 {}
T {VBN} -75 -6 0 0 0.2 0.2 {}
T {VBP} 75 -66 0 1 0.2 0.2 {}
T {VCN} 75 -26 0 1 0.2 0.2 {}
T {VCP} 75 14 0 1 0.2 0.2 {}
T {VFB} 75 54 0 1 0.2 0.2 {}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
