v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
squarer.sch -- square-law current squarer with folded output
---------------------------------------------------------------------------} -600 -700 0 0 0.3 0.3 {}
T {The loop VGS(M1) - VGS(R1) + VGS(M2) - VGS(R2) = 0 holds Vov1 + Vov2 fixed, and the flip PC returns I2 into D,
where MF passes it to IN, so I1 - I2 is the input current and I1 + I2 = 2 IA + Iin^2 / (8 IA).  IN is MF's source,
a low-impedance node with no capacitor; the loop's dominant pole is the gate node D.  R1, M2 and M2O sit in their
own p-well (bulk at N); MF and the cascodes C2, C2O, C1O have their bulk at their source (deep n-well when drawn).
OUT sources PCU - I1 - I2 through the common-gate PCG.} -600 -560 0 0 0.25 0.25 {}
T {---- Ports ----} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -290 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -230 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -600 -200 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -600 -170 0 0 {name=p5 lab=IA}
C {devices/ipin.sym} -600 -140 0 0 {name=p6 lab=IF}
T {---- Square-law loop ----} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M1 L=3 W=0.59 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=DG}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {M1, M1U: 3 units, I1 = IA + Iin/2 + ..., 6.2 uA a unit at code 7, Vov 0.57 V;
0.42 V at IA, so the weak side keeps 150 mV at IB/IA = 1.45 (slow).
1.22 % a unit (1.41 % ss).  W 5 nm under M2's trims k_a at code 1} 110 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -115 0 0 {name=M1U[1:0] L=3 W=0.59 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -145 0 1 {name=l5 lab=IN}
C {devices/lab_pin.sym} 20 -85 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -115 0 0 {name=l7 lab=DG}
C {devices/lab_pin.sym} 20 -115 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 5 0 0 {name=M2 L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -25 0 1 {name=l9 lab=A2}
C {devices/lab_pin.sym} 20 35 0 1 {name=l10 lab=N}
C {devices/lab_pin.sym} -20 5 0 0 {name=l11 lab=IA}
C {devices/lab_pin.sym} 20 5 0 1 {name=l12 lab=N}
T {M2, M2U: matches M1; 1.6 uA a unit at code 7, Vov 0.27 V.
2.47 % a unit (2.78 % ss)} 110 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 125 0 0 {name=M2U[1:0] L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 95 0 1 {name=l13 lab=A2}
C {devices/lab_pin.sym} 20 155 0 1 {name=l14 lab=N}
C {devices/lab_pin.sym} -20 125 0 0 {name=l15 lab=IA}
C {devices/lab_pin.sym} 20 125 0 1 {name=l16 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 0 245 0 0 {name=R1 L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 215 0 1 {name=l17 lab=IF}
C {devices/lab_pin.sym} 20 275 0 1 {name=l18 lab=N}
C {devices/lab_pin.sym} -20 245 0 0 {name=l19 lab=DG}
C {devices/lab_pin.sym} 20 245 0 1 {name=l20 lab=N}
T {R1, R1U: follower at IF less KLS, 1.3 uA a unit, a third of the
M density, so N sits 0.15 V or more above VSS.  2.77 % (3.09 % ss)} 110 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 365 0 0 {name=R1U[1:0] L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 335 0 1 {name=l21 lab=IF}
C {devices/lab_pin.sym} 20 395 0 1 {name=l22 lab=N}
C {devices/lab_pin.sym} -20 365 0 0 {name=l23 lab=DG}
C {devices/lab_pin.sym} 20 365 0 1 {name=l24 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 0 485 0 0 {name=R2 L=3 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 455 0 1 {name=l25 lab=IA}
C {devices/lab_pin.sym} 20 515 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 485 0 0 {name=l27 lab=IA}
C {devices/lab_pin.sym} 20 485 0 1 {name=l28 lab=VSS}
T {R2: IA diode at 1.7 times the M density, sized with R1 for
k_a = IB/(4 IA) at tt.  0.79 % (0.92 % ss)} 110 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 605 0 0 {name=MS L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 575 0 1 {name=l29 lab=N}
C {devices/lab_pin.sym} 20 635 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -20 605 0 0 {name=l31 lab=GS}
C {devices/lab_pin.sym} 20 605 0 1 {name=l32 lab=VSS}
T {MS: shunt of the follower, 9 uA to 25 uA.  Short, so its gate
adds little to the follower loop} 110 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 725 0 0 {name=RLS W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 695 0 0 {name=l33 lab=IF}
C {devices/lab_pin.sym} 0 755 0 0 {name=l34 lab=GS}
C {devices/lab_pin.sym} -20 725 0 0 {name=l35 lab=VSS}
T {RLS, CLS, KLS: 0.13 V shift from IF down to MS's gate, so R1
stays saturated at fast with N at 0.45 V.  CLS carries the loop} 110 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 845 0 0 {name=CLS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 815 0 0 {name=l36 lab=IF}
C {devices/lab_pin.sym} 0 875 0 0 {name=l37 lab=GS}
C {sky130_fd_pr/nfet_01v8.sym} 0 965 0 0 {name=KLS L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 935 0 1 {name=l38 lab=GS}
C {devices/lab_pin.sym} 20 995 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -20 965 0 0 {name=l40 lab=IA}
C {devices/lab_pin.sym} 20 965 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1085 0 0 {name=RSI W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1055 0 0 {name=l42 lab=IF}
C {devices/lab_pin.sym} 0 1115 0 0 {name=l43 lab=SI}
C {devices/lab_pin.sym} -20 1085 0 0 {name=l44 lab=VSS}
T {RSI, CSI: damp the follower loop.  A bare capacitor at IF
would slow N and lift the path near 10 MHz} 110 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1205 0 0 {name=CSI model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1175 0 0 {name=l45 lab=SI}
C {devices/lab_pin.sym} 0 1235 0 0 {name=l46 lab=VSS}
T {---- Input follower and cascodes ----} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MF L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l47 lab=D}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l48 lab=IN}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l49 lab=VCF}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l50 lab=IN}
T {MF: carries I2 from D into IN; weak inversion, so IN moves
less than 0.1 V over the input range} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=C2 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l51 lab=D2}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l52 lab=A2}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l53 lab=VCF}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l54 lab=A2}
T {C2, C2O: MF's size at MF's current, so M2 and M2O drain
at IN's level, the same as M1} 1010 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -10 0 0 {name=C2O L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l55 lab=U}
C {devices/lab_pin.sym} 920 20 0 1 {name=l56 lab=A2O}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l57 lab=VCF}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l58 lab=A2O}
C {sky130_fd_pr/nfet_01v8.sym} 900 110 0 0 {name=C1O L=0.5 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 80 0 1 {name=l59 lab=U}
C {devices/lab_pin.sym} 920 140 0 1 {name=l60 lab=A1O}
C {devices/lab_pin.sym} 880 110 0 0 {name=l61 lab=VCF}
C {devices/lab_pin.sym} 920 110 0 1 {name=l62 lab=A1O}
T {C1O: three times MF for I1, so M1O drains near IN} 1010 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 230 0 0 {name=RB W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 200 0 0 {name=l63 lab=D}
C {devices/lab_pin.sym} 900 260 0 0 {name=l64 lab=DG}
C {devices/lab_pin.sym} 880 230 0 0 {name=l65 lab=VSS}
T {RB: 2 kOhm between the drivers of D and the gates, where
the testbench injects to read the local loop gain} 1010 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 350 0 0 {name=CD model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 320 0 0 {name=l66 lab=D}
C {devices/lab_pin.sym} 900 380 0 0 {name=l67 lab=VSS}
T {CD: 0.3 pF at D sets the local loop's crossover near
35 MHz, 65 degrees, with nothing added at IN} 1010 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 470 0 0 {name=CIA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 440 0 0 {name=l68 lab=IA}
C {devices/lab_pin.sym} 900 500 0 0 {name=l69 lab=VSS}
T {CIA: 0.8 pF.  N drives IA through the gate-source capacitance
of M2 and M2O, which lifts the path at low codes} 1010 460 0 0 0.2 0.2 {}
T {---- Output copies ----} 1800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M1O L=3 W=0.59 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l70 lab=A1O}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l72 lab=DO}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l73 lab=VSS}
T {M1O, M1OU: copy of M1 into U; 1.22 % a unit} 1910 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -130 0 0 {name=M1OU[1:0] L=3 W=0.59 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l74 lab=A1O}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1780 -130 0 0 {name=l76 lab=DO}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -10 0 0 {name=RG1O W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -40 0 0 {name=l78 lab=DG}
C {devices/lab_pin.sym} 1800 20 0 0 {name=l79 lab=DO}
C {devices/lab_pin.sym} 1780 -10 0 0 {name=l80 lab=VSS}
T {RG1O: 14 kOhm with M1O's gate delays M1O as the follower
delays N, so the two copies still cancel above 1 MHz} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 110 0 0 {name=M2O L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l81 lab=A2O}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l82 lab=N}
C {devices/lab_pin.sym} 1780 110 0 0 {name=l83 lab=IA}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l84 lab=N}
T {M2O, M2OU: copy of M2 into U; 2.47 % a unit} 1910 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 230 0 0 {name=M2OU[1:0] L=3 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l85 lab=A2O}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l86 lab=N}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l87 lab=IA}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l88 lab=N}
T {---- Current flip ----} 2700 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -250 0 0 {name=PD L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l89 lab=E1}
C {devices/lab_pin.sym} 2720 -280 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2680 -250 0 0 {name=l91 lab=PG}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l92 lab=VDD}
T {PD, PC: I2 + 1.2 uA, 5.9 uA at code 7, weak inversion;
1.90 % (2.30 % ss)} 2810 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -130 0 0 {name=PDC L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l93 lab=D2}
C {devices/lab_pin.sym} 2720 -160 0 1 {name=l94 lab=E1}
C {devices/lab_pin.sym} 2680 -130 0 0 {name=l95 lab=BB}
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l96 lab=VDD}
T {PDC, PCC: cascodes, PD and PC at one drain voltage} 2810 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -10 0 0 {name=PC L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 20 0 1 {name=l97 lab=E2}
C {devices/lab_pin.sym} 2720 -40 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 2680 -10 0 0 {name=l99 lab=PG}
C {devices/lab_pin.sym} 2720 -10 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 110 0 0 {name=PCC L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 140 0 1 {name=l101 lab=D}
C {devices/lab_pin.sym} 2720 80 0 1 {name=l102 lab=E2}
C {devices/lab_pin.sym} 2680 110 0 0 {name=l103 lab=BB}
C {devices/lab_pin.sym} 2720 110 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 2700 230 0 0 {name=RFS W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l105 lab=D2}
C {devices/lab_pin.sym} 2700 260 0 0 {name=l106 lab=PG}
C {devices/lab_pin.sym} 2680 230 0 0 {name=l107 lab=VSS}
T {RFS, CFS, KFS: PD is a diode through a 0.33 V shift, so D2
clears IN plus C2 at slow.  CFS carries the signal} 2810 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 350 0 0 {name=CFS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l108 lab=D2}
C {devices/lab_pin.sym} 2700 380 0 0 {name=l109 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2700 470 0 0 {name=KFS L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 440 0 1 {name=l110 lab=PG}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2680 470 0 0 {name=l112 lab=IA}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l113 lab=VSS}
T {KFS, KFC: KFC takes back at D the shift current that PC
copies; 0.69 % each} 2810 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 590 0 0 {name=KFC L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 560 0 1 {name=l114 lab=D}
C {devices/lab_pin.sym} 2720 620 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2680 590 0 0 {name=l116 lab=IA}
C {devices/lab_pin.sym} 2720 590 0 1 {name=l117 lab=VSS}
T {---- Folded output ----} 3600 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -250 0 0 {name=PCU L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -220 0 1 {name=l118 lab=U}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 3580 -250 0 0 {name=l120 lab=GP}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l121 lab=VDD}
T {PCU, PCUU: 11 units, 31 uA into U, above I1 + I2 at code 7
with the full swing; 0.95 % a unit (1.09 % ss)} 3710 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -130 0 0 {name=PCUU[9:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l122 lab=U}
C {devices/lab_pin.sym} 3620 -160 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 3580 -130 0 0 {name=l124 lab=GP}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -10 0 0 {name=PCUR L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 20 0 1 {name=l126 lab=GP}
C {devices/lab_pin.sym} 3620 -40 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 3580 -10 0 0 {name=l128 lab=GP}
C {devices/lab_pin.sym} 3620 -10 0 1 {name=l129 lab=VDD}
T {PCUR: PCU reference diode} 3710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 110 0 0 {name=KCU L=18 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 80 0 1 {name=l130 lab=GP}
C {devices/lab_pin.sym} 3620 140 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3580 110 0 0 {name=l132 lab=IA}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l133 lab=VSS}
T {KCU: IA copy, 2.8 uA into PCUR; 0.25 %} 3710 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 230 0 0 {name=PCG L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l134 lab=OUT}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l135 lab=U}
C {devices/lab_pin.sym} 3580 230 0 0 {name=l136 lab=GG}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l137 lab=VDD}
T {PCG: common gate, passes PCU - I1 - I2 to OUT} 3710 220 0 0 0.2 0.2 {}
T {---- Bias ----} 4500 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -250 0 0 {name=PB1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -220 0 1 {name=l138 lab=VCF}
C {devices/lab_pin.sym} 4520 -280 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 4480 -250 0 0 {name=l140 lab=GP}
C {devices/lab_pin.sym} 4520 -250 0 1 {name=l141 lab=VDD}
T {PB1: 1.8 uA into BX} 4610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -130 0 0 {name=BX L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=l142 lab=VCF}
C {devices/lab_pin.sym} 4520 -100 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4480 -130 0 0 {name=l144 lab=VCF}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l145 lab=VSS}
T {BX: VCF diode at 5 times the M density; IN tracks the
overdrive M1 needs, 0.55 V at slow, 0.85 V at fast} 4610 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -10 0 0 {name=KB L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -40 0 1 {name=l146 lab=BB}
C {devices/lab_pin.sym} 4520 20 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 4480 -10 0 0 {name=l148 lab=IA}
C {devices/lab_pin.sym} 4520 -10 0 1 {name=l149 lab=VSS}
T {KB: 1 uA into PBB} 4610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 110 0 0 {name=PBB L=8 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 140 0 1 {name=l150 lab=BB}
C {devices/lab_pin.sym} 4520 80 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 4480 110 0 0 {name=l152 lab=BB}
C {devices/lab_pin.sym} 4520 110 0 1 {name=l153 lab=VDD}
T {PBB: BB diode, long, so PD and PC keep 0.15 V} 4610 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 230 0 0 {name=KG L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l154 lab=GG}
C {devices/lab_pin.sym} 4520 260 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 4480 230 0 0 {name=l156 lab=IA}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l157 lab=VSS}
T {KG: 1 uA into PGG} 4610 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 350 0 0 {name=PGG L=14 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 380 0 1 {name=l158 lab=GG}
C {devices/lab_pin.sym} 4520 320 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 4480 350 0 0 {name=l160 lab=GG}
C {devices/lab_pin.sym} 4520 350 0 1 {name=l161 lab=VDD}
T {PGG: PCG's gate diode; U sits 0.3 V under VDD} 4610 340 0 0 0.2 0.2 {}
T {---- Wire-load estimate ----} 5400 -340 0 0 0.3 0.3 {}
C {devices/capa.sym} 5400 -250 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 5400 -280 0 0 {name=l162 lab=IN}
C {devices/lab_pin.sym} 5400 -220 0 0 {name=l163 lab=VSS}
C {devices/capa.sym} 5400 -130 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 5400 -160 0 0 {name=l164 lab=OUT}
C {devices/lab_pin.sym} 5400 -100 0 0 {name=l165 lab=VSS}
C {devices/capa.sym} 5400 -10 0 0 {name=CW3 value=10f m=1}
C {devices/lab_pin.sym} 5400 -40 0 0 {name=l166 lab=IA}
C {devices/lab_pin.sym} 5400 20 0 0 {name=l167 lab=VSS}
C {devices/capa.sym} 5400 110 0 0 {name=CW4 value=10f m=1}
C {devices/lab_pin.sym} 5400 80 0 0 {name=l168 lab=IF}
C {devices/lab_pin.sym} 5400 140 0 0 {name=l169 lab=VSS}
