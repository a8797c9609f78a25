v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bias.sch -- unit current, coded IS sink and fixed outputs
---------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}

T {---- Ports ----} -400 -450 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=CODE2}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=ICC}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=IS}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=IMA}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=IMB}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=IAA}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=IAB}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=IFA}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=IFB}
C {devices/opin.sym} -400 20 0 0 {name=p15 lab=IO}
C {devices/opin.sym} -400 50 0 0 {name=p16 lab=IBUF}

T {---- IREF mirrors and cascode bias ----} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1 L=8 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=iref_x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=M2 L=8 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l5 lab=vbp_x}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1K L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l11 lab=iref_x}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -320 0 0 {name=M2K L=1 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 230 -320 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 270 -290 0 1 {name=l15 lab=vbp_x}
C {devices/lab_pin.sym} 270 -320 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M3 L=8 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l17 lab=VCP}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l20 lab=VSS}
T {M1, M2: 4/8 um fingers at 1 uA, 0.19 V overdrive, 0.79 % a finger.
M1K, M2K: wide self-cascodes hold both drains near 0.14 V. VBP sits at
0.27 V at slow, and a long nfet gives 2 % more current at 0.75 V than there.
M3: 1 uA into M6 for VCP} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -100 0 0 {name=MP[9:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -130 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 230 -100 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 270 -70 0 1 {name=l23 lab=ref_mid}
C {devices/lab_pin.sym} 270 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 50 0 0 {name=MPK L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 20 0 1 {name=l25 lab=ref_mid}
C {devices/lab_pin.sym} 230 50 0 0 {name=l26 lab=VCP}
C {devices/lab_pin.sym} 270 80 0 1 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 270 50 0 1 {name=l28 lab=VDD}
T {MP: master, ten 4/8 um units at 1 uA, 0.22 V overdrive, 0.80 % a unit.
Every IREF output repeats this unit as its own instance,
so the ratios hold at ss and ff} 330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l30 lab=VCP}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l31 lab=VCP}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l32 lab=VDD}
T {M6: narrow and long at 1 uA, so VCP leaves each unit
0.24 V (slow) to 0.33 V (fast) of VSD} 580 -120 0 0 0.2 0.2 {}

T {---- Fixed outputs from IREF ----} 1100 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MICC[9:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l35 lab=icc_mid}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MICCK L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l37 lab=icc_mid}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l38 lab=VCP}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l39 lab=ICC}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l40 lab=VDD}
T {10 units, 10 uA} 1160 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MIMA[9:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l43 lab=ima_mid}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MIMAK L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l45 lab=ima_mid}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l46 lab=VCP}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l47 lab=IMA}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l48 lab=VDD}
T {10 units, 10 uA} 1460 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MIMB[9:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l51 lab=imb_mid}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MIMBK L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l53 lab=imb_mid}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l54 lab=VCP}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l55 lab=IMB}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l56 lab=VDD}
T {10 units, 10 uA} 1760 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MIFA[4:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l59 lab=ifa_mid}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=MIFAK L=1 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l61 lab=ifa_mid}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l62 lab=VCP}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l63 lab=IFA}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l64 lab=VDD}
T {5 units, 5 uA} 2060 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MIFB[4:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l67 lab=ifb_mid}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=MIFBK L=1 W=20 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l69 lab=ifb_mid}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l70 lab=VCP}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l71 lab=IFB}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l72 lab=VDD}
T {5 units, 5 uA} 2360 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MIO[11:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l75 lab=io_mid}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MIOK L=1 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l77 lab=io_mid}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l78 lab=VCP}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l79 lab=IO}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l80 lab=VDD}
T {12 units, 12 uA} 2660 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=MIBUF[9:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l83 lab=ibuf_mid}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -150 0 0 {name=MIBUFK L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -180 0 1 {name=l85 lab=ibuf_mid}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=l86 lab=VCP}
C {devices/lab_pin.sym} 2920 -120 0 1 {name=l87 lab=IBUF}
C {devices/lab_pin.sym} 2920 -150 0 1 {name=l88 lab=VDD}
T {10 units, 10 uA} 2960 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MIAA[11:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l90 lab=VBP}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l91 lab=iaa_mid}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -150 0 0 {name=MIAAK L=1 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l93 lab=iaa_mid}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l94 lab=VCP}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l95 lab=IAA}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l96 lab=VDD}
T {12 units, 12 uA:
0.23 % (tt), 0.26 % (ss)} 3260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MIAB[11:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l98 lab=VBP}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l99 lab=iab_mid}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -150 0 0 {name=MIABK L=1 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -180 0 1 {name=l101 lab=iab_mid}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=l102 lab=VCP}
C {devices/lab_pin.sym} 3520 -120 0 1 {name=l103 lab=IAB}
C {devices/lab_pin.sym} 3520 -150 0 1 {name=l104 lab=VDD}
T {12 units, 12 uA:
0.23 % (tt), 0.26 % (ss)} 3560 -90 0 0 0.2 0.2 {}
T {Outputs: 4/8 um units on VBP with a 4/1 um cascode finger per unit on VCP.
IAA and IAB spread 0.80 % / sqrt(12) each (0.90 % a unit at ss, -40 C)} 1100 10 0 0 0.2 0.2 {}

T {---- Unit current Iu = V_GS / R_u ----} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MZ[2:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -20 550 0 0 {name=l106 lab=VBP}
C {devices/lab_pin.sym} 20 580 0 1 {name=l107 lab=ztc_mid}
C {devices/lab_pin.sym} 20 550 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MZK L=1 W=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l109 lab=ztc_mid}
C {devices/lab_pin.sym} -20 700 0 0 {name=l110 lab=VCP}
C {devices/lab_pin.sym} 20 730 0 1 {name=l111 lab=ztc_d}
C {devices/lab_pin.sym} 20 700 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MZTC L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l113 lab=ztc_d}
C {devices/lab_pin.sym} -20 850 0 0 {name=l114 lab=iu_a}
C {devices/lab_pin.sym} 20 880 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 850 0 1 {name=l116 lab=VSS}
T {MZTC: 2/8 um at 3 uA, its zero-TC current.
V_GS 0.86 V, +2.5 % at ss, -40 C, -2.7 % at ff, 105 C} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 850 0 0 {name=RG W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 820 0 0 {name=l117 lab=ztc_d}
C {devices/lab_pin.sym} 250 880 0 0 {name=l118 lab=ztc_g}
C {devices/lab_pin.sym} 230 850 0 0 {name=l119 lab=VSS}
T {RG: loop-break resistor; the bench injects
across it to read the Iu loop gain} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 850 0 0 {name=MG L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l120 lab=iu_e}
C {devices/lab_pin.sym} 480 850 0 0 {name=l121 lab=ztc_g}
C {devices/lab_pin.sym} 520 880 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 520 850 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 550 0 0 {name=MPU L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 520 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 480 550 0 0 {name=l125 lab=iu_e}
C {devices/lab_pin.sym} 520 580 0 1 {name=l126 lab=iu_e}
C {devices/lab_pin.sym} 520 550 0 1 {name=l127 lab=VDD}
T {MG, MPU: loop output stage near 3.6 uA.
MPU is short so the MPA/MPC gate node stays fast} 560 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MPA[3:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 780 550 0 0 {name=l129 lab=iu_e}
C {devices/lab_pin.sym} 820 580 0 1 {name=l130 lab=iu_a}
C {devices/lab_pin.sym} 820 550 0 1 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 550 0 0 {name=MPC L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 520 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1030 550 0 0 {name=l133 lab=iu_e}
C {devices/lab_pin.sym} 1070 580 0 1 {name=l134 lab=is_ref}
C {devices/lab_pin.sym} 1070 550 0 1 {name=l135 lab=VDD}
T {MPA, MPC: 4/8 um units at 0.5 uA, 0.15 V overdrive, 1.07 % a unit;
MPC, one unit, gives the IS reference the flat part of Iu, 0.5 uA} 800 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 850 0 0 {name=RU1 W=0.69 L=227.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 820 0 0 {name=l136 lab=iu_a}
C {devices/lab_pin.sym} 800 880 0 0 {name=l137 lab=ru1}
C {devices/lab_pin.sym} 780 850 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 850 0 0 {name=RU2 W=0.69 L=227.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 820 0 0 {name=l139 lab=ru1}
C {devices/lab_pin.sym} 920 880 0 0 {name=l140 lab=ru2}
C {devices/lab_pin.sym} 900 850 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 850 0 0 {name=RU3 W=0.69 L=227.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 820 0 0 {name=l142 lab=ru2}
C {devices/lab_pin.sym} 1040 880 0 0 {name=l143 lab=ru3}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1160 850 0 0 {name=RU4 W=0.69 L=227.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 820 0 0 {name=l145 lab=ru3}
C {devices/lab_pin.sym} 1160 880 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1140 850 0 0 {name=l147 lab=VSS}
T {RU1-RU4: 911 um of 0.69 um res_high_po, the width of the filter's
100 kOhm, so the loop's 2.0 uA = V_GS/R_u follows that resistor} 800 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 850 0 0 {name=CC model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 820 0 0 {name=l148 lab=iu_a}
C {devices/lab_pin.sym} 1350 880 0 0 {name=l149 lab=cz}
C {sky130_fd_pr/res_high_po.sym} 1500 850 0 0 {name=RZ W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 820 0 0 {name=l150 lab=cz}
C {devices/lab_pin.sym} 1500 880 0 0 {name=l151 lab=ztc_d}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l152 lab=VSS}
T {---- Unit current, PTAT part: I_p = n U_T ln(8 x 1 uA / I_p) / (2 R_p) ----} 4000 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1100 0 0 {name=MPT1 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1070 0 1 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 3980 1100 0 0 {name=l410 lab=VBP}
C {devices/lab_pin.sym} 4020 1130 0 1 {name=l411 lab=pt1_mid}
C {devices/lab_pin.sym} 4020 1100 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1250 0 0 {name=MPT1K L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1220 0 1 {name=l413 lab=pt1_mid}
C {devices/lab_pin.sym} 3980 1250 0 0 {name=l414 lab=VCP}
C {devices/lab_pin.sym} 4020 1280 0 1 {name=l415 lab=pa}
C {devices/lab_pin.sym} 4020 1250 0 1 {name=l416 lab=VDD}
T {MPT1, MPT1K: one IREF unit, 1 uA, into MA} 4060 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 1150 0 0 {name=MA[3:0] L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4370 1120 0 1 {name=l417 lab=pa}
C {devices/lab_pin.sym} 4330 1150 0 0 {name=l418 lab=pa}
C {devices/lab_pin.sym} 4370 1180 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 4370 1150 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4650 1150 0 0 {name=MB[31:0] L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4670 1120 0 1 {name=l421 lab=pb}
C {devices/lab_pin.sym} 4630 1150 0 0 {name=l422 lab=pa}
C {devices/lab_pin.sym} 4670 1180 0 1 {name=l423 lab=p}
C {devices/lab_pin.sym} 4670 1150 0 1 {name=l424 lab=VSS}
T {MA, MB: 5/1 um units in weak inversion, MA four at 1 uA (0.05 uA a
square), MB 32 at 0.75 uA, so V_GS(MA) - V_GS(MB) = n U_T ln(8 x 1 uA/I_p)
sits across R_p.  sigma(V_T) 1.1 mV for MA, 0.4 mV for MB: 1.7 % of I_p} 4350 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1100 0 0 {name=MPB L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 1070 0 1 {name=l425 lab=VDD}
C {devices/lab_pin.sym} 5080 1100 0 0 {name=l426 lab=pb}
C {devices/lab_pin.sym} 5120 1130 0 1 {name=l427 lab=pb}
C {devices/lab_pin.sym} 5120 1100 0 1 {name=l428 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5350 1100 0 0 {name=MPP L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5370 1070 0 1 {name=l429 lab=VDD}
C {devices/lab_pin.sym} 5330 1100 0 0 {name=l430 lab=pb}
C {devices/lab_pin.sym} 5370 1130 0 1 {name=l431 lab=p}
C {devices/lab_pin.sym} 5370 1100 0 1 {name=l432 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1100 0 0 {name=MPPC[1:0] L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 1070 0 1 {name=l433 lab=VDD}
C {devices/lab_pin.sym} 5580 1100 0 0 {name=l434 lab=pb}
C {devices/lab_pin.sym} 5620 1130 0 1 {name=l435 lab=is_ref}
C {devices/lab_pin.sym} 5620 1100 0 1 {name=l436 lab=VDD}
T {MPB, MPP, MPPC: 4/8 um units at 0.75 uA.  MPB takes MB's current, MPP
puts the same into p, so R_p carries 2 I_p; MPPC, two units, gives the
IS reference 1.5 uA.  Iu = 0.5 uA flat + 1.5 uA PTAT, both over a
res_high_po: k_a follows 1/R and rises with temperature, where the
squarer's gain falls (+7 % at -40 C, -10.5 % at 105 C): -17 % at slow,
+21 % at fast, +4 % at ss with res and cap low, -3 % at ff with res
and cap high (bias bench)} 5100 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6100 1150 0 0 {name=RP W=0.69 L=107 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6100 1120 0 0 {name=l437 lab=p}
C {devices/lab_pin.sym} 6100 1180 0 0 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 6080 1150 0 0 {name=l439 lab=VSS}
T {RP: 107 um of 0.69 um res_high_po, as R_u, about 40 kOhm} 6150 1200 0 0 0.2 0.2 {}
T {CC, RZ: 35 um MIM from the R_u node to MZTC's drain with a 90 um
zero resistor; margin 80 deg or more, gain margin 9 dB or more} 1350 920 0 0 0.2 0.2 {}

T {---- IS sink: reference and legs of 1, 2 and 4 units ----} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MR[14:0] L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l153 lab=is_src}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l154 lab=is_ref}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 1350 0 0 {name=MRK[14:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1320 0 1 {name=l157 lab=is_ref}
C {devices/lab_pin.sym} 230 1350 0 0 {name=l158 lab=VCN}
C {devices/lab_pin.sym} 270 1380 0 1 {name=l159 lab=is_src}
C {devices/lab_pin.sym} 270 1350 0 1 {name=l160 lab=VSS}
T {MR, MS: 1/20 um units at 133 nA (Iu/15), 0.16 V overdrive,
1.05 % a unit (1.19 % at ss). MRK, MSK: one 1/1 um cascode per unit,
so every unit sits at the same drain voltage} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 1300 0 0 {name=MCN0 L=8 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1270 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 530 1300 0 0 {name=l162 lab=VBP}
C {devices/lab_pin.sym} 570 1330 0 1 {name=l163 lab=vcn_mid}
C {devices/lab_pin.sym} 570 1300 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 550 1420 0 0 {name=MCNK L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1390 0 1 {name=l165 lab=vcn_mid}
C {devices/lab_pin.sym} 530 1420 0 0 {name=l166 lab=VCP}
C {devices/lab_pin.sym} 570 1450 0 1 {name=l167 lab=VCN}
C {devices/lab_pin.sym} 570 1420 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 1540 0 0 {name=MCN L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1510 0 1 {name=l169 lab=VCN}
C {devices/lab_pin.sym} 530 1540 0 0 {name=l170 lab=VCN}
C {devices/lab_pin.sym} 570 1570 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 570 1540 0 1 {name=l172 lab=VSS}
T {MCN: 0.5/8 um diode at 1 uA; the units get 0.28 V (slow)
to 0.32 V (tt) of VDS and IS holds down to 0.35 V} 610 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1650 0 0 {name=MS0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1620 0 1 {name=l173 lab=leg0}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l174 lab=is_ref}
C {devices/lab_pin.sym} 1020 1680 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1020 1650 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MSK0 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l177 lab=sw0}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l178 lab=VCN}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l179 lab=leg0}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1350 0 0 {name=MSW0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1320 0 1 {name=l181 lab=IS}
C {devices/lab_pin.sym} 900 1350 0 0 {name=l182 lab=code0_buf}
C {devices/lab_pin.sym} 940 1380 0 1 {name=l183 lab=sw0}
C {devices/lab_pin.sym} 940 1350 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1350 0 0 {name=MSD0 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1320 0 1 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 1080 1350 0 0 {name=l186 lab=code0_bar}
C {devices/lab_pin.sym} 1120 1380 0 1 {name=l187 lab=sw0}
C {devices/lab_pin.sym} 1120 1350 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1650 0 0 {name=MS1[1:0] L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l189 lab=leg1}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l190 lab=is_ref}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MSK1[1:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l193 lab=sw1}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l194 lab=VCN}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l195 lab=leg1}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1350 0 0 {name=MSW1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1320 0 1 {name=l197 lab=IS}
C {devices/lab_pin.sym} 1300 1350 0 0 {name=l198 lab=code1_buf}
C {devices/lab_pin.sym} 1340 1380 0 1 {name=l199 lab=sw1}
C {devices/lab_pin.sym} 1340 1350 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1350 0 0 {name=MSD1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l202 lab=code1_bar}
C {devices/lab_pin.sym} 1520 1380 0 1 {name=l203 lab=sw1}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=MS2[3:0] L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l205 lab=leg2}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l206 lab=is_ref}
C {devices/lab_pin.sym} 1820 1680 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MSK2[3:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l209 lab=sw2}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l210 lab=VCN}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l211 lab=leg2}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 1350 0 0 {name=MSW2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1320 0 1 {name=l213 lab=IS}
C {devices/lab_pin.sym} 1700 1350 0 0 {name=l214 lab=code2_buf}
C {devices/lab_pin.sym} 1740 1380 0 1 {name=l215 lab=sw2}
C {devices/lab_pin.sym} 1740 1350 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1350 0 0 {name=MSD2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1320 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 1880 1350 0 0 {name=l218 lab=code2_bar}
C {devices/lab_pin.sym} 1920 1380 0 1 {name=l219 lab=sw2}
C {devices/lab_pin.sym} 1920 1350 0 1 {name=l220 lab=VSS}
T {MS0, MS1, MS2: legs of 1, 2 and 4 units. MSW passes a leg to IS and
MSD dumps it to VDD, so every unit keeps its bias at every code.
No fixed leg: IS is 1 nA or less at code 0} 1000 1720 0 0 0.2 0.2 {}

T {---- Code inputs: weak pull-down and buffers ----} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MPD0A L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l221 lab=CODE0}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l223 lab=code0_pull}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MPD0B L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l225 lab=code0_pull}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 2000 0 0 {name=MIN0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1970 0 1 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 230 2000 0 0 {name=l230 lab=CODE0}
C {devices/lab_pin.sym} 270 2030 0 1 {name=l231 lab=code0_bar}
C {devices/lab_pin.sym} 270 2000 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 2120 0 0 {name=MIN0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2090 0 1 {name=l233 lab=code0_bar}
C {devices/lab_pin.sym} 230 2120 0 0 {name=l234 lab=CODE0}
C {devices/lab_pin.sym} 270 2150 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 270 2120 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 2000 0 0 {name=MBF0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 1970 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 430 2000 0 0 {name=l238 lab=code0_bar}
C {devices/lab_pin.sym} 470 2030 0 1 {name=l239 lab=code0_buf}
C {devices/lab_pin.sym} 470 2000 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 450 2120 0 0 {name=MBF0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 2090 0 1 {name=l241 lab=code0_buf}
C {devices/lab_pin.sym} 430 2120 0 0 {name=l242 lab=code0_bar}
C {devices/lab_pin.sym} 470 2150 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 470 2120 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=MPD1A L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l245 lab=CODE1}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l246 lab=VDD}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l247 lab=code1_pull}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 2120 0 0 {name=MPD1B L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2090 0 1 {name=l249 lab=code1_pull}
C {devices/lab_pin.sym} 680 2120 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 720 2150 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 720 2120 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 2000 0 0 {name=MIN1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 1970 0 1 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 930 2000 0 0 {name=l254 lab=CODE1}
C {devices/lab_pin.sym} 970 2030 0 1 {name=l255 lab=code1_bar}
C {devices/lab_pin.sym} 970 2000 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 2120 0 0 {name=MIN1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 2090 0 1 {name=l257 lab=code1_bar}
C {devices/lab_pin.sym} 930 2120 0 0 {name=l258 lab=CODE1}
C {devices/lab_pin.sym} 970 2150 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 970 2120 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 2000 0 0 {name=MBF1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 1970 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1130 2000 0 0 {name=l262 lab=code1_bar}
C {devices/lab_pin.sym} 1170 2030 0 1 {name=l263 lab=code1_buf}
C {devices/lab_pin.sym} 1170 2000 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1150 2120 0 0 {name=MBF1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 2090 0 1 {name=l265 lab=code1_buf}
C {devices/lab_pin.sym} 1130 2120 0 0 {name=l266 lab=code1_bar}
C {devices/lab_pin.sym} 1170 2150 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1170 2120 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MPD2A L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l269 lab=CODE2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l271 lab=code2_pull}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2120 0 0 {name=MPD2B L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2090 0 1 {name=l273 lab=code2_pull}
C {devices/lab_pin.sym} 1380 2120 0 0 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 1420 2150 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1420 2120 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 2000 0 0 {name=MIN2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1970 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 1630 2000 0 0 {name=l278 lab=CODE2}
C {devices/lab_pin.sym} 1670 2030 0 1 {name=l279 lab=code2_bar}
C {devices/lab_pin.sym} 1670 2000 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 2120 0 0 {name=MIN2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 2090 0 1 {name=l281 lab=code2_bar}
C {devices/lab_pin.sym} 1630 2120 0 0 {name=l282 lab=CODE2}
C {devices/lab_pin.sym} 1670 2150 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1670 2120 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 2000 0 0 {name=MBF2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 1970 0 1 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 1830 2000 0 0 {name=l286 lab=code2_bar}
C {devices/lab_pin.sym} 1870 2030 0 1 {name=l287 lab=code2_buf}
C {devices/lab_pin.sym} 1870 2000 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 2120 0 0 {name=MBF2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 2090 0 1 {name=l289 lab=code2_buf}
C {devices/lab_pin.sym} 1830 2120 0 0 {name=l290 lab=code2_bar}
C {devices/lab_pin.sym} 1870 2150 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 1870 2120 0 1 {name=l292 lab=VSS}
T {MPD: two 0.5/20 um in series, since one 0.42/20 um device evaluates to nan at ss, -40 C.
An open code pin reads 0} 0 2200 0 0 0.2 0.2 {}

T {---- Wire loads ----} 2300 1900 0 0 0.3 0.3 {}
C {devices/capa.sym} 2300 2000 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 2300 1970 0 0 {name=l293 lab=IREF}
C {devices/lab_pin.sym} 2300 2030 0 0 {name=l294 lab=VSS}
C {devices/capa.sym} 2450 2000 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 2450 1970 0 0 {name=l295 lab=CODE0}
C {devices/lab_pin.sym} 2450 2030 0 0 {name=l296 lab=VSS}
C {devices/capa.sym} 2600 2000 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 2600 1970 0 0 {name=l297 lab=CODE1}
C {devices/lab_pin.sym} 2600 2030 0 0 {name=l298 lab=VSS}
C {devices/capa.sym} 2750 2000 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 2750 1970 0 0 {name=l299 lab=CODE2}
C {devices/lab_pin.sym} 2750 2030 0 0 {name=l300 lab=VSS}
C {devices/capa.sym} 2900 2000 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 2900 1970 0 0 {name=l301 lab=ICC}
C {devices/lab_pin.sym} 2900 2030 0 0 {name=l302 lab=VSS}
C {devices/capa.sym} 3050 2000 0 0 {name=C6 m=1 value=20f}
C {devices/lab_pin.sym} 3050 1970 0 0 {name=l303 lab=IS}
C {devices/lab_pin.sym} 3050 2030 0 0 {name=l304 lab=VSS}
C {devices/capa.sym} 3200 2000 0 0 {name=C7 m=1 value=20f}
C {devices/lab_pin.sym} 3200 1970 0 0 {name=l305 lab=IMA}
C {devices/lab_pin.sym} 3200 2030 0 0 {name=l306 lab=VSS}
C {devices/capa.sym} 2300 2200 0 0 {name=C8 m=1 value=20f}
C {devices/lab_pin.sym} 2300 2170 0 0 {name=l307 lab=IMB}
C {devices/lab_pin.sym} 2300 2230 0 0 {name=l308 lab=VSS}
C {devices/capa.sym} 2450 2200 0 0 {name=C9 m=1 value=20f}
C {devices/lab_pin.sym} 2450 2170 0 0 {name=l309 lab=IAA}
C {devices/lab_pin.sym} 2450 2230 0 0 {name=l310 lab=VSS}
C {devices/capa.sym} 2600 2200 0 0 {name=C10 m=1 value=20f}
C {devices/lab_pin.sym} 2600 2170 0 0 {name=l311 lab=IAB}
C {devices/lab_pin.sym} 2600 2230 0 0 {name=l312 lab=VSS}
C {devices/capa.sym} 2750 2200 0 0 {name=C11 m=1 value=20f}
C {devices/lab_pin.sym} 2750 2170 0 0 {name=l313 lab=IFA}
C {devices/lab_pin.sym} 2750 2230 0 0 {name=l314 lab=VSS}
C {devices/capa.sym} 2900 2200 0 0 {name=C12 m=1 value=20f}
C {devices/lab_pin.sym} 2900 2170 0 0 {name=l315 lab=IFB}
C {devices/lab_pin.sym} 2900 2230 0 0 {name=l316 lab=VSS}
C {devices/capa.sym} 3050 2200 0 0 {name=C13 m=1 value=20f}
C {devices/lab_pin.sym} 3050 2170 0 0 {name=l317 lab=IO}
C {devices/lab_pin.sym} 3050 2230 0 0 {name=l318 lab=VSS}
C {devices/capa.sym} 3200 2200 0 0 {name=C14 m=1 value=20f}
C {devices/lab_pin.sym} 3200 2170 0 0 {name=l319 lab=IBUF}
C {devices/lab_pin.sym} 3200 2230 0 0 {name=l320 lab=VSS}
T {C1-C14: 20 fF wire-load estimate on each port} 2300 2400 0 0 0.2 0.2 {}
