v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
T {VDD} -75 14 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {VSS} -75 54 0 0 0.15 0.15 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IN dir=inout}
T {IN} -75 94 0 0 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=inout}
T {OUT} 75 14 0 1 0.15 0.15 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=IM dir=in}
T {IM} -75 134 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
