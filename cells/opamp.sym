v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -40 -80 -40 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -42.5 -82.5 -37.5 -77.5 {name=IBUF dir=in}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 60 0 0 0.15 0.15 {}
T {+} -75 -48 0 0 0.2 0.2 {}
T {-} -75 32 0 0 0.2 0.2 {}
T {IBUF} -60 -95 0 0 0.15 0.15 {}
T {@symname} 20 -60 0 0 0.2 0.2 {}
T {@name} 20 50 0 0 0.2 0.2 {}
