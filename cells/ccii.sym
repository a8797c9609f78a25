v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 -80 -100 -80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=Y dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=X dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=XF dir=in}
B 5 117.5 17.5 122.5 22.5 {name=ZP dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ZN dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=ICC dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IS dir=inout}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 80 0 0 0.15 0.15 {}
T {Y} -95 -48 0 0 0.15 0.15 {}
T {X} 80 -48 0 0 0.15 0.15 {}
T {XF} -95 32 0 0 0.15 0.15 {}
T {ZP} 70 12 0 0 0.15 0.15 {}
T {ZN} 70 52 0 0 0.15 0.15 {}
T {ICC} -95 72 0 0 0.15 0.15 {}
T {IS} -95 -88 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 110 0 0 0.2 0.2 {}
