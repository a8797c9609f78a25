v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
mirror_in.sch -- Z current into the squarer input, gain 60
----------------------------------------------------------------} -40 -700 0 0 0.3 0.3 {}
T {IN runs at four times IB/60, so its pole stays above 10 MHz at code 0.  RY returns the extra 3 x 6 IB/60
at Y, ahead of the output gain of 10, where a ratio error weighs three times and not 60 times.  OUT sources
IB + 60 i into the squarer.  SUB is not used here.} -40 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -440 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -600 -410 0 0 {name=p4 lab=IN}
C {devices/iopin.sym} -600 -380 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -600 -350 0 0 {name=p6 lab=SUB}
T {IB reference} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=DB[11:0] L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=DB0}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {DB: IB diode, 12 units} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=DBK L=0.5 W=12 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 lab=DB0}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l7 lab=VCNM}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=DB0}
T {DBK, DBCK: cascodes, DB and DBC at one drain voltage} 110 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -10 0 0 {name=DBC L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l9 lab=R0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l12 lab=VSS}
T {DBC: one unit, IB/12 into RP} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 110 0 0 {name=DBCK L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 80 0 1 {name=l13 lab=R}
C {devices/lab_pin.sym} 20 140 0 1 {name=l14 lab=R0}
C {devices/lab_pin.sym} -20 110 0 0 {name=l15 lab=VCNM}
C {devices/lab_pin.sym} 20 110 0 1 {name=l16 lab=R0}
T {DC into IN and Y} 0 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=RP[4:0] L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 lab=RP0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l19 lab=R}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=VDD}
T {RP: pfet reference diode, 5 units at IB/60 each} 110 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=RPK L=0.5 W=5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l21 lab=R}
C {devices/lab_pin.sym} 20 410 0 1 {name=l22 lab=RP0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l23 lab=VCPM}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=VDD}
T {RPK, RXK, RYK: cascodes at the unit density} 110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=RX[3:0] L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l25 lab=RX0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -20 560 0 0 {name=l27 lab=R}
C {devices/lab_pin.sym} 20 560 0 1 {name=l28 lab=VDD}
T {RX: 4 units, 4 IB/60 into IN} 110 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=RXK L=0.5 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 710 0 1 {name=l29 lab=IN}
C {devices/lab_pin.sym} 20 650 0 1 {name=l30 lab=RX0}
C {devices/lab_pin.sym} -20 680 0 0 {name=l31 lab=VCPM}
C {devices/lab_pin.sym} 20 680 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=RY[17:0] L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l33 lab=RY0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 lab=R}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=VDD}
T {RY: 18 units, 18 IB/60 into Y: MO draws 24 IB/60,
the Y diode keeps 6 IB/60} 110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=RYK L=0.5 W=18 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} 20 890 0 1 {name=l38 lab=RY0}
C {devices/lab_pin.sym} -20 920 0 0 {name=l39 lab=VCPM}
C {devices/lab_pin.sym} 20 920 0 1 {name=l40 lab=VDD}
T {input stage, gain 6} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MI L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l41 lab=X0}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l43 lab=IN}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l44 lab=VSS}
T {MI: input diode, the smallest unit, so IN carries
little more than the Z output's 20 fF} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=MIK L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l45 lab=IN}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l46 lab=X0}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l47 lab=VCNM}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l48 lab=X0}
T {MIK, MOK: cascodes, MI at the drain voltage of MO} 1010 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -10 0 0 {name=MO[5:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l49 lab=Y0}
C {devices/lab_pin.sym} 920 20 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l51 lab=IN}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l52 lab=VSS}
T {MO: 6 units of MI} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 110 0 0 {name=MOK L=0.5 W=3 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 80 0 1 {name=l53 lab=Y}
C {devices/lab_pin.sym} 920 140 0 1 {name=l54 lab=Y0}
C {devices/lab_pin.sym} 880 110 0 0 {name=l55 lab=VCNM}
C {devices/lab_pin.sym} 920 110 0 1 {name=l56 lab=Y0}
T {output stage, gain 10} 900 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=PY L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l57 lab=YB}
C {devices/lab_pin.sym} 920 290 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 880 320 0 0 {name=l59 lab=Y}
C {devices/lab_pin.sym} 920 320 0 1 {name=l60 lab=VDD}
T {PY: Y diode at 6 IB/60, wide and short, so it needs
only 0.15 V at 1.62 V, -40 C} 1010 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=PYK L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=Y}
C {devices/lab_pin.sym} 920 410 0 1 {name=l62 lab=YB}
C {devices/lab_pin.sym} 880 440 0 0 {name=l63 lab=VCPM}
C {devices/lab_pin.sym} 920 440 0 1 {name=l64 lab=VDD}
T {PYK, POK: cascodes at one density} 1010 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 560 0 0 {name=PO[9:0] L=0.5 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 590 0 1 {name=l65 lab=OB}
C {devices/lab_pin.sym} 920 530 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 880 560 0 0 {name=l67 lab=Y}
C {devices/lab_pin.sym} 920 560 0 1 {name=l68 lab=VDD}
T {PO: 10 units of 1.1 x PY.  The extra 10 % makes up
the squarer's shortfall from the square law at tt} 1010 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=POK L=0.5 W=33 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 710 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 920 650 0 1 {name=l70 lab=OB}
C {devices/lab_pin.sym} 880 680 0 0 {name=l71 lab=VCPM}
C {devices/lab_pin.sym} 920 680 0 1 {name=l72 lab=VDD}
T {cascode biases} 1800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=DBN L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l73 lab=VCPM}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l75 lab=IB}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l76 lab=VSS}
T {DBN: IB/12 into BPM} 1910 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -130 0 0 {name=BPM L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l77 lab=VCPM}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l79 lab=VCPM}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l80 lab=VDD}
T {BPM: VCPM diode, pfet mains keep 0.2 V} 1910 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -10 0 0 {name=RPN L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l81 lab=VCNM}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1780 -10 0 0 {name=l83 lab=VCPM}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l84 lab=VDD}
T {RPN: copy of BPM, IB/12 into BNM} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 110 0 0 {name=BNM L=12 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l85 lab=VCNM}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1780 110 0 0 {name=l87 lab=VCNM}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l88 lab=VSS}
T {BNM: VCNM diode, nfet mains keep 0.15 V} 1910 100 0 0 0.2 0.2 {}
T {wire-load estimate} 1800 250 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 340 0 0 {name=CW1 value=10f m=1}
C {devices/lab_pin.sym} 1800 310 0 0 {name=l89 lab=IB}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 1920 340 0 0 {name=CW2 value=10f m=1}
C {devices/lab_pin.sym} 1920 310 0 0 {name=l91 lab=IN}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 2040 340 0 0 {name=CW3 value=20f m=1}
C {devices/lab_pin.sym} 2040 310 0 0 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 2160 340 0 0 {name=CW4 value=10f m=1}
C {devices/lab_pin.sym} 2160 310 0 0 {name=l95 lab=SUB}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l96 lab=VSS}
