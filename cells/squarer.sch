v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
squarer.sch -- low-voltage square-law current squarer
----------------------------------------------------------------} -40 -700 0 0 0.3 0.3 {}
T {The loop VGS(M1) - VGS(R1) + VGS(M2) - VGS(R2) = 0 holds VGS(M1) + VGS(M2) fixed, and the flip makes
I1 - I2 = Iin at IN, so I1 + I2 = 2 IA + Iin^2 / (8 IA).  R1, M2, M2O and every cascode sit in their own
p-well (bulk at source), to be drawn in deep n-well.} -40 -560 0 0 0.25 0.25 {}
T {The output is folded: M1O and M2O sink I1 + I2 from U, PCU feeds U with 28 uA and PCG passes the rest
(2 to 6 uA) to OUT, so OUT sources PCU - I1 - I2.  The gate bias of PCG is the spare port SUB.} -40 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -440 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -600 -410 0 0 {name=p4 lab=SUB}
C {devices/iopin.sym} -600 -380 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -600 -350 0 0 {name=p6 lab=IA}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=IF}
T {square-law loop} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=R2 L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=IA}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=IA}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {R2, R2U: IA diode, 2 units, twice the M density} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=R2U L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l5 lab=IA}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l7 lab=IA}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=R1 L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l9 lab=IF}
C {devices/lab_pin.sym} 20 50 0 1 {name=l10 lab=N}
C {devices/lab_pin.sym} -20 20 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 20 20 0 1 {name=l12 lab=N}
T {R1, R1U: 5 units at IF, a third of the M density,
so N sits 0.1 V or more above VSS} 110 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=R1U[3:0] L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l13 lab=IF}
C {devices/lab_pin.sym} 20 170 0 1 {name=l14 lab=N}
C {devices/lab_pin.sym} -20 140 0 0 {name=l15 lab=IN}
C {devices/lab_pin.sym} 20 140 0 1 {name=l16 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 0 290 0 0 {name=MS L=0.5 W=48 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 260 0 1 {name=l17 lab=N}
C {devices/lab_pin.sym} 20 320 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 290 0 0 {name=l19 lab=IF}
C {devices/lab_pin.sym} 20 290 0 1 {name=l20 lab=VSS}
T {MS: shunt of the follower holding N, wide so it
saturates with 0.1 V across it} 110 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M1 L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l21 lab=A1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 440 0 0 {name=l23 lab=IN}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=VSS}
T {M1, M1U: 4 units, 0.33 V overdrive at IA} 110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M1U[2:0] L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l25 lab=A1}
C {devices/lab_pin.sym} 20 590 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 560 0 0 {name=l27 lab=IN}
C {devices/lab_pin.sym} 20 560 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=C1 L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l29 lab=IN}
C {devices/lab_pin.sym} 20 710 0 1 {name=l30 lab=A1}
C {devices/lab_pin.sym} -20 680 0 0 {name=l31 lab=VC1}
C {devices/lab_pin.sym} 20 680 0 1 {name=l32 lab=A1}
T {C1: gives M1 the drain voltage of M1O} 110 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 830 0 0 {name=M2 L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 800 0 1 {name=l33 lab=A2}
C {devices/lab_pin.sym} 20 860 0 1 {name=l34 lab=N}
C {devices/lab_pin.sym} -20 830 0 0 {name=l35 lab=IA}
C {devices/lab_pin.sym} 20 830 0 1 {name=l36 lab=N}
T {M2, M2U: matches M1} 110 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M2U[2:0] L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l37 lab=A2}
C {devices/lab_pin.sym} 20 980 0 1 {name=l38 lab=N}
C {devices/lab_pin.sym} -20 950 0 0 {name=l39 lab=IA}
C {devices/lab_pin.sym} 20 950 0 1 {name=l40 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 0 1070 0 0 {name=C2 L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l41 lab=D2}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l42 lab=A2}
C {devices/lab_pin.sym} -20 1070 0 0 {name=l43 lab=VC2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l44 lab=A2}
T {C2: gives M2 the drain voltage of M2O} 110 1060 0 0 0.2 0.2 {}
T {output copies} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M1O L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l45 lab=A1O}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l47 lab=IN}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l48 lab=VSS}
T {M1O, M1OU: copy of M1 into U} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=M1OU[2:0] L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l49 lab=A1O}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l51 lab=IN}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -10 0 0 {name=C1O L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l53 lab=U}
C {devices/lab_pin.sym} 920 20 0 1 {name=l54 lab=A1O}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l55 lab=VC1}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l56 lab=A1O}
T {C1O, C2O: weak inversion, 0.1 V saturation} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=M2O L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 110 0 1 {name=l57 lab=A2O}
C {devices/lab_pin.sym} 920 170 0 1 {name=l58 lab=N}
C {devices/lab_pin.sym} 880 140 0 0 {name=l59 lab=IA}
C {devices/lab_pin.sym} 920 140 0 1 {name=l60 lab=N}
T {M2O, M2OU: copy of M2 into U} 1010 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M2OU[2:0] L=3 W=0.72 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l61 lab=A2O}
C {devices/lab_pin.sym} 920 290 0 1 {name=l62 lab=N}
C {devices/lab_pin.sym} 880 260 0 0 {name=l63 lab=IA}
C {devices/lab_pin.sym} 920 260 0 1 {name=l64 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=C2O L=1 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l65 lab=U}
C {devices/lab_pin.sym} 920 410 0 1 {name=l66 lab=A2O}
C {devices/lab_pin.sym} 880 380 0 0 {name=l67 lab=VC2}
C {devices/lab_pin.sym} 920 380 0 1 {name=l68 lab=A2O}
T {current flip} 900 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 610 0 0 {name=PD L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 640 0 1 {name=l69 lab=B2}
C {devices/lab_pin.sym} 920 580 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 880 610 0 0 {name=l71 lab=D2}
C {devices/lab_pin.sym} 920 610 0 1 {name=l72 lab=VDD}
T {PD, PC: I2 into IN; wide and short, so D2 stays
near 0.5 V at 1.62 V, -40 C} 1010 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 730 0 0 {name=PDC L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 760 0 1 {name=l73 lab=D2}
C {devices/lab_pin.sym} 920 700 0 1 {name=l74 lab=B2}
C {devices/lab_pin.sym} 880 730 0 0 {name=l75 lab=BB}
C {devices/lab_pin.sym} 920 730 0 1 {name=l76 lab=VDD}
T {PDC, PCC: cascodes, equal drain voltage for PD and PC} 1010 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=PC L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 880 0 1 {name=l77 lab=BP}
C {devices/lab_pin.sym} 920 820 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 880 850 0 0 {name=l79 lab=D2}
C {devices/lab_pin.sym} 920 850 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 970 0 0 {name=PCC L=0.5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l81 lab=IN}
C {devices/lab_pin.sym} 920 940 0 1 {name=l82 lab=BP}
C {devices/lab_pin.sym} 880 970 0 0 {name=l83 lab=BB}
C {devices/lab_pin.sym} 920 970 0 1 {name=l84 lab=VDD}
T {folded output} 1800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=PCU[14:0] L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l85 lab=U}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l87 lab=GCU}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l88 lab=VDD}
T {PCU: 15 units, 28 uA into U, above the largest I1 + I2} 1910 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -130 0 0 {name=PCUR L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l89 lab=GCU}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l91 lab=GCU}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l92 lab=VDD}
T {PCUR: PCU reference diode} 1910 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -10 0 0 {name=KCU L=6.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l93 lab=GCU}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1780 -10 0 0 {name=l95 lab=IA}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l96 lab=VSS}
T {KCU: IA copy at R2 density, 1.9 uA into PCUR} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 110 0 0 {name=PCG L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l98 lab=U}
C {devices/lab_pin.sym} 1780 110 0 0 {name=l99 lab=SUB}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l100 lab=VDD}
T {PCG: common gate, passes PCU - I1 - I2 to OUT} 1910 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 230 0 0 {name=PVB L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l101 lab=SUB}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l103 lab=SUB}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l104 lab=VDD}
T {PVB: bias diode of PCG, 0.3 V more VSG than PCG, so PCU
keeps 0.3 V across it} 1910 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=KVB L=12.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l105 lab=SUB}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l107 lab=IA}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l108 lab=VSS}
T {KVB: IA copy, 1 uA into PVB} 1910 340 0 0 0.2 0.2 {}
T {cascode biases} 1800 470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 560 0 0 {name=KB L=6.25 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l109 lab=BB}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1780 560 0 0 {name=l111 lab=IA}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l112 lab=VSS}
T {KB: IA copy, 2 uA into PBD} 1910 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 680 0 0 {name=PBD[1:0] L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l113 lab=BB}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l115 lab=BB}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l116 lab=VDD}
T {PBD: pfet bias diode; BB also biases PDC, PCC} 1910 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=PB1 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l117 lab=VC1}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l119 lab=BB}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l120 lab=VDD}
T {PB1, PB2: 1 uA into each cascode bias diode} 1910 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 920 0 0 {name=PB2 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l121 lab=VC2}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l123 lab=BB}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=B1 L=19 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l125 lab=VC1}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l127 lab=VC1}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l128 lab=VSS}
T {B1: VC1 diode at 3.2 x the M density, so M1 keeps
about 0.1 V above saturation at every corner} 1910 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=B2 L=14.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=l129 lab=VC2}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l131 lab=VC2}
C {devices/lab_pin.sym} 1820 1160 0 1 {name=l132 lab=VSS}
T {B2: VC2 diode; its length sets M2's drain voltage,
trimmed so k_a keeps its ratio from code 0 to code 7} 1910 1150 0 0 0.2 0.2 {}
T {capacitors} 2700 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -250 0 0 {name=CP model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -280 0 0 {name=l133 lab=IN}
C {devices/lab_pin.sym} 2700 -220 0 0 {name=l134 lab=VSS}
T {CP: 3 pF, the path's dominant pole near 7 MHz} 2760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -130 0 0 {name=CQ model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -160 0 0 {name=l135 lab=IA}
C {devices/lab_pin.sym} 2700 -100 0 0 {name=l136 lab=VSS}
T {CQ: 1 pF.  IA moves with N through the gate-source
capacitance of M2 and M2O; at this value that lead
cancels the lag of N behind IN, which would peak the
path at code 0} 2760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 40 0 0 {name=CFB model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 10 0 0 {name=l137 lab=IF}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l138 lab=VSS}
T {CFB: 150 fF, damps the follower loop at IF} 2760 30 0 0 0.2 0.2 {}
T {wire-load estimate} 2700 200 0 0 0.3 0.3 {}
C {devices/capa.sym} 2700 290 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 2700 260 0 0 {name=l139 lab=IN}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 2820 290 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 2820 260 0 0 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 2940 290 0 0 {name=CW3 value=10f m=1}
C {devices/lab_pin.sym} 2940 260 0 0 {name=l143 lab=SUB}
C {devices/lab_pin.sym} 2940 320 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 3060 290 0 0 {name=CW4 value=10f m=1}
C {devices/lab_pin.sym} 3060 260 0 0 {name=l145 lab=IA}
C {devices/lab_pin.sym} 3060 320 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 3180 290 0 0 {name=CW5 value=10f m=1}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l147 lab=IF}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l148 lab=VSS}
