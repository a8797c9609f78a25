v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
mirror_in.sch -- followed 1:15 pfet mirror into the squarer
---------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}

T {---- Ports ----} -400 -450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=IM}

T {---- Follower bias from IM ----} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=IM}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=IM}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -300 0 0 {name=MFS[2:0] L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l5 lab=gate}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l6 lab=IM}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l8 lab=VSS}
T {MB, MFS: 4/1 um fingers at 1 uA in weak inversion, so MFS
still sinks 30 uA with the gate node at 0.14 V (slow, code 7)} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=MF L=0.15 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l10 lab=follow}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l12 lab=VSS}
T {MF: follower at 30 uA, wide and short for weak inversion.
Its pole is near 150 MHz with the 16 unit gates on it} 610 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 -300 0 0 {name=RF W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l14 lab=follow}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l15 lab=VSS}
T {RF: loop-break resistor; the bench
injects across it to read the follower loop} 880 -240 0 0 0.2 0.2 {}

T {---- Mirror: one input unit and 15 output units ----} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MUI L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 lab=in_mid}
C {devices/lab_pin.sym} 20 150 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MKI L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l20 lab=in_mid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 lab=cas}
C {devices/lab_pin.sym} 20 330 0 1 {name=l22 lab=IN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MUO[14:0] L=6 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 320 180 0 1 {name=l26 lab=out_mid}
C {devices/lab_pin.sym} 320 150 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MKO[14:0] L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l28 lab=out_mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 lab=cas}
C {devices/lab_pin.sym} 320 330 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 320 300 0 1 {name=l31 lab=VDD}
T {MUI, MUO: 1/6 um units at 933 nA (code 7), 0.41 V overdrive, 1.09 % a unit
(1.24 % at ss, -40 C), 2.6 % at 133 nA. Keep the gate small: the drain's share
of a larger unit's channel charge puts a right-half-plane zero below
the follower loop's crossover at code 1} 400 130 0 0 0.2 0.2 {}
T {MKI, MKO: one 4/0.25 um cascode per unit. Their gate follows the mirror gate,
so MKI keeps its VSD down to 133 nA while the units keep 0.04 V over VDSAT at slow} 400 280 0 0 0.2 0.2 {}

T {---- Cascode gate: the mirror gate, filtered ----} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RC W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 620 0 0 {name=l32 lab=gate}
C {devices/lab_pin.sym} 0 680 0 0 {name=l33 lab=cas}
C {devices/lab_pin.sym} -20 650 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 650 0 0 {name=MC L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 620 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 230 650 0 0 {name=l36 lab=cas}
C {devices/lab_pin.sym} 270 680 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 270 650 0 1 {name=l38 lab=VDD}
T {RC, MC: 150 kOhm and a 10/10 um pfet gate capacitor filter the cascode gate above
about 1 MHz. Tied straight to the mirror gate, the cascodes pull the code-7 pole
down to 40 MHz} 330 630 0 0 0.2 0.2 {}

T {---- Wire loads ----} 1100 500 0 0 0.3 0.3 {}
C {devices/capa.sym} 1100 600 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l39 lab=IN}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 1250 600 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1250 570 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1250 630 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 1400 600 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l43 lab=IM}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l44 lab=VSS}
T {C1-C3: 20 fF wire-load estimate on each port} 1100 680 0 0 0.2 0.2 {}
