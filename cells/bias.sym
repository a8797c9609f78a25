v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 420 {}
L 4 100 420 -100 420 {}
L 4 -100 420 -100 -20 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VDD dir=inout}
T {VDD} -95 14 0 0 0.15 0.15 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
T {VSS} -95 54 0 0 0.15 0.15 {}
L 4 -100 100 -120 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=IREF dir=in}
T {IREF} -95 94 0 0 0.15 0.15 {}
L 4 -100 140 -120 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CODE0 dir=in}
T {CODE0} -95 134 0 0 0.15 0.15 {}
L 4 -100 180 -120 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=CODE1 dir=in}
T {CODE1} -95 174 0 0 0.15 0.15 {}
L 4 -100 220 -120 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=CODE2 dir=in}
T {CODE2} -95 214 0 0 0.15 0.15 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=ICC dir=out}
T {ICC} 95 14 0 1 0.15 0.15 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=IS dir=inout}
T {IS} 95 54 0 1 0.15 0.15 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=IMA dir=out}
T {IMA} 95 94 0 1 0.15 0.15 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=IMB dir=out}
T {IMB} 95 134 0 1 0.15 0.15 {}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=IAA dir=out}
T {IAA} 95 174 0 1 0.15 0.15 {}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=IAB dir=out}
T {IAB} 95 214 0 1 0.15 0.15 {}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=IFA dir=out}
T {IFA} 95 254 0 1 0.15 0.15 {}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=IFB dir=out}
T {IFB} 95 294 0 1 0.15 0.15 {}
L 4 100 340 120 340 {}
B 5 117.5 337.5 122.5 342.5 {name=IO dir=out}
T {IO} 95 334 0 1 0.15 0.15 {}
L 4 100 380 120 380 {}
B 5 117.5 377.5 122.5 382.5 {name=IBUF dir=out}
T {IBUF} 95 374 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 425 0 0 0.2 0.2 {}
