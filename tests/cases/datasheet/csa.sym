v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
B 5 62.5 -2.5 67.5 2.5 {name=OUT dir=out pinnumber=2 descr="output, rises by Q/Cf"}
B 5 -67.5 -22.5 -62.5 -17.5 {name=IN dir=in pinnumber=1 descr="detector input"}
B 5 -2.5 37.5 2.5 42.5 {name=VDD dir=inout pinnumber=3 descr="1.8 V supply, \"quoted\" word"}
T {@symname} -20 -10 0 0 0.3 0.3 {}
