v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 240 {}
L 4 100 240 -100 240 {}
L 4 -100 240 -100 -140 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IREF dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CODE0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=CODE1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=CODE2 dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=ICC dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=IBUF dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IBA dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IBB dir=out}
B 5 117.5 57.5 122.5 62.5 {name=IAA dir=out}
B 5 117.5 97.5 122.5 102.5 {name=IAB dir=out}
T {VDD} -95 -106 0 0 0.15 0.15 {}
T {VSS} -95 -66 0 0 0.15 0.15 {}
T {IREF} -95 -26 0 0 0.15 0.15 {}
T {CODE0} -95 14 0 0 0.15 0.15 {}
T {CODE1} -95 54 0 0 0.15 0.15 {}
T {CODE2} -95 94 0 0 0.15 0.15 {}
T {ICC} 95 -106 0 1 0.15 0.15 {}
T {IBUF} 95 -66 0 1 0.15 0.15 {}
T {IBA} 95 -26 0 1 0.15 0.15 {}
T {IBB} 95 14 0 1 0.15 0.15 {}
T {IAA} 95 54 0 1 0.15 0.15 {}
T {IAB} 95 94 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=IFA dir=out}
T {IFA} 95 134 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=IFB dir=out}
T {IFB} 95 174 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=IO dir=out}
T {IO} 95 214 0 1 0.15 0.15 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 245 0 0 0.2 0.2 {}
