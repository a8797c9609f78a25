v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -63 -3 -57 3 {name=VDD dir=inout}
L 4 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -63 17 -57 23 {name=VSS dir=inout}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -63 37 -57 43 {name=IN dir=in}
L 4 -80 40 -60 40 {}
T {IN} -55 34 0 0 0.2 0.2 {}
B 5 -63 57 -57 63 {name=OUT dir=out}
L 4 -80 60 -60 60 {}
T {OUT} -55 54 0 0 0.2 0.2 {}
B 5 -63 77 -57 83 {name=IA dir=in}
L 4 -80 80 -60 80 {}
T {IA} -55 74 0 0 0.2 0.2 {}
B 5 -63 97 -57 103 {name=IF dir=in}
L 4 -80 100 -60 100 {}
T {IF} -55 94 0 0 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 125 0 0 0.2 0.2 {}
