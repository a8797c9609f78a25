v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
mirror_in.sch -- common-gate input, followed 1:15 pfet mirror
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
still sinks 30 uA with the gate node at 0.3 V (slow, code 7)} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -300 0 0 {name=MF L=0.15 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l10 lab=follow}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l12 lab=VSS}
T {MF: follower at 30 uA, wide and short for weak inversion.
Its gate is most of the capacitance at sense, so its width
sets the follower loop's damping: 16 um gives 48 degrees or
more at every corner, and a wider gate only adds lag} 610 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 850 -300 0 0 {name=RF W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l13 lab=sense}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l14 lab=follow}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l15 lab=VSS}
T {RF: loop-break resistor; the bench
injects across it to read the follower loop} 880 -240 0 0 0.2 0.2 {}

T {---- Common-gate input and its gate bias ----} 1300 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MCG L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l45 lab=sense}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l46 lab=vcg}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l47 lab=IN}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l48 lab=VSS}
T {MCG: passes the Z current from sense to IN in weak inversion
(21 uS at 933 nA), so IN sees 47 kOhm and the 40 fF of wire
on the Z net makes a 70 MHz pole.  With the follower on IN that
node sat near 10 MHz.  It carries no bias of its own, so it adds
no error, and sense keeps only the small follower loop's load} 1460 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MBS L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l49 lab=pb}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l50 lab=IM}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPB L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l55 lab=pb}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MPS L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l59 lab=vcg}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l60 lab=VDD}
T {MBS, MPB, MPS: 1 uA into vcg, one finger of MB.  The
pfets are wide so MPS stays saturated with vcg at 1.43 V (slow)} 1460 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MCR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l61 lab=vcg}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l62 lab=vcg}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l63 lab=rb}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 550 0 0 {name=RB W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l65 lab=rb}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l67 lab=VSS}
T {MCR, RB: vcg is one MCG gate-source voltage (MCR at MCG's
density) above 0.65 V of res_high_po, so IN stays between
0.63 V and 0.8 V over corners and codes: above the CCII's Z
cascodes and 0.3 V or more below sense} 1460 380 0 0 0.2 0.2 {}

T {---- Mirror: one input unit and 15 output units ----} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MUI L=2.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 lab=in_mid}
C {devices/lab_pin.sym} 20 150 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MKI L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l20 lab=in_mid}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 lab=cas}
C {devices/lab_pin.sym} 20 330 0 1 {name=l22 lab=sense}
C {devices/lab_pin.sym} 20 300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MUO[14:0] L=2.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l25 lab=gate}
C {devices/lab_pin.sym} 320 180 0 1 {name=l26 lab=out_mid}
C {devices/lab_pin.sym} 320 150 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MKO[14:0] L=0.25 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l28 lab=out_mid}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 lab=cas}
C {devices/lab_pin.sym} 320 330 0 1 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 320 300 0 1 {name=l31 lab=VDD}
T {MUI, MUO: 1/2.5 um units at 933 nA (code 7), 0.25 V overdrive, 2.57 % a unit
(2.87 % at ss, -40 C), 5.1 % at 133 nA.  Short units for their transit time, which
sits inside the node loop: with 1/6 um units (1.09 %) and the follower on IN the
mirror lagged 34 degrees at 10 MHz in the filter, now 14 degrees} 400 130 0 0 0.2 0.2 {}
T {MKI, MKO: one 4/0.25 um cascode per unit. Their gate follows the mirror gate,
so the units keep 0.05 V over VDSAT at tt.  The stack is tight: at fast, code 1
MKI is left 20 mV and the code-1 ratio moves 0.15 %, at slow, code 7 the units
sit at the edge of saturation} 400 280 0 0 0.2 0.2 {}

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

T {---- Wire loads ----} 1100 700 0 0 0.3 0.3 {}
C {devices/capa.sym} 1100 800 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l39 lab=IN}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 1250 800 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1250 770 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1250 830 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 1400 800 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l43 lab=IM}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l44 lab=VSS}
T {C1-C3: 20 fF wire-load estimate on each port} 1100 880 0 0 0.2 0.2 {}
