v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bias.sch -- reference mirrors, coded IB legs and current outputs
---------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}

T {---- Ports ----} -400 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -70 0 0 {name=p4 lab=CODE0}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=CODE1}
C {devices/ipin.sym} -400 -10 0 0 {name=p6 lab=CODE2}
C {devices/opin.sym} -400 20 0 0 {name=p7 lab=ICC}
C {devices/opin.sym} -400 50 0 0 {name=p8 lab=IBUF}
C {devices/opin.sym} -400 80 0 0 {name=p9 lab=IBA}
C {devices/opin.sym} -400 110 0 0 {name=p10 lab=IBB}
C {devices/opin.sym} -400 140 0 0 {name=p11 lab=IAA}
C {devices/opin.sym} -400 170 0 0 {name=p12 lab=IAB}

T {---- Reference and cascode bias ----} -40 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1d lab=IREF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1g lab=IREF}
C {devices/lab_pin.sym} 20 330 0 1 {name=l1s lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l2d lab=VBP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l2g lab=IREF}
C {devices/lab_pin.sym} 320 330 0 1 {name=l2s lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l3d lab=VCP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l3g lab=IREF}
C {devices/lab_pin.sym} 620 330 0 1 {name=l3s lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l3b lab=VSS}
T {M1-M3: 2 um fingers at 1 uA each, 0.1 V overdrive,
so M2 still sinks with VBP near 0.3 V at slow} 0 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4s lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4g lab=VBP}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4d lab=master}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M5 L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l5s lab=master}
C {devices/lab_pin.sym} 280 150 0 0 {name=l5g lab=VCP}
C {devices/lab_pin.sym} 320 180 0 1 {name=l5d lab=VBP}
C {devices/lab_pin.sym} 320 150 0 1 {name=l5b lab=VDD}
T {M4-M5: ten half units in one device, common to
every output, closed as a low-voltage cascode diode} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6s lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6g lab=VCP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6d lab=VCP}
C {devices/lab_pin.sym} 620 0 0 1 {name=l6b lab=VDD}
T {M6: narrow and long at 1 uA, so VCP leaves each
mirror 0.24 V (slow) to 0.35 V (fast) of VDS} 650 -80 0 0 0.2 0.2 {}

T {---- ICC and IBUF: 10 uA each ----} 1000 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l7s lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l7g lab=VBP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l7d lab=icc_mid}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l7b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M8 L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l8s lab=icc_mid}
C {devices/lab_pin.sym} 980 150 0 0 {name=l8g lab=VCP}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l8d lab=ICC}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l8b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M9 L=4 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l9s lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l9g lab=VBP}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l9d lab=ibuf_mid}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l9b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=M10 L=1 W=40 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l10s lab=ibuf_mid}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l10g lab=VCP}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l10d lab=IBUF}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l10b lab=VDD}
T {M7-M10: ten half units as one 10-finger device,
since only the ratio of IB to IA must be exact} 1000 230 0 0 0.2 0.2 {}

T {---- IAA and IAB: twelve half units each ----} 1700 -250 0 0 0.3 0.3 {}
T {Half unit: one 4/4 um pfet finger at 1 uA, 0.17 V overdrive, 1.5 mV sigma(Vt).
The kit's ss and ff corners shift a device's current with its finger count,
so every IA and IB unit is its own single-finger instance} 1700 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M11 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l11s lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l11g lab=VBP}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l11d lab=iaa_mid}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l11b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M12 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l12s lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l12g lab=VBP}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l12d lab=iaa_mid}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l12b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M13 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13s lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l13g lab=VBP}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l13d lab=iaa_mid}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l13b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M14 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l14s lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l14g lab=VBP}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l14d lab=iaa_mid}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l14b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M15 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l15s lab=VDD}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l15g lab=VBP}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l15d lab=iaa_mid}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l15b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M16 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l16s lab=VDD}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l16g lab=VBP}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l16d lab=iaa_mid}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l16b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M17 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l17s lab=VDD}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l17g lab=VBP}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l17d lab=iaa_mid}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l17b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M18 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l18s lab=VDD}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l18g lab=VBP}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l18d lab=iaa_mid}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l18b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M19 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l19s lab=VDD}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l19g lab=VBP}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l19d lab=iaa_mid}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l19b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M20 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l20s lab=VDD}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l20g lab=VBP}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l20d lab=iaa_mid}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l20b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=M21 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l21s lab=VDD}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l21g lab=VBP}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l21d lab=iaa_mid}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l21b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M22 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l22s lab=VDD}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l22g lab=VBP}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l22d lab=iaa_mid}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l22b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=M23 L=1 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l23s lab=iaa_mid}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l23g lab=VCP}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l23d lab=IAA}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l23b lab=VDD}
T {M11-M22: IAA mirror, one half unit each
M23: cascode, one 4/1 um finger per half unit} 1800 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 350 0 0 {name=M24 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l24s lab=VDD}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l24g lab=VBP}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l24d lab=iab_mid}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l24b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 350 0 0 {name=M25 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l25s lab=VDD}
C {devices/lab_pin.sym} 1880 350 0 0 {name=l25g lab=VBP}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l25d lab=iab_mid}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l25b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 350 0 0 {name=M26 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l26s lab=VDD}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l26g lab=VBP}
C {devices/lab_pin.sym} 2120 380 0 1 {name=l26d lab=iab_mid}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l26b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2300 350 0 0 {name=M27 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l27s lab=VDD}
C {devices/lab_pin.sym} 2280 350 0 0 {name=l27g lab=VBP}
C {devices/lab_pin.sym} 2320 380 0 1 {name=l27d lab=iab_mid}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l27b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 350 0 0 {name=M28 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 320 0 1 {name=l28s lab=VDD}
C {devices/lab_pin.sym} 2480 350 0 0 {name=l28g lab=VBP}
C {devices/lab_pin.sym} 2520 380 0 1 {name=l28d lab=iab_mid}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l28b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 350 0 0 {name=M29 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 320 0 1 {name=l29s lab=VDD}
C {devices/lab_pin.sym} 2680 350 0 0 {name=l29g lab=VBP}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l29d lab=iab_mid}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l29b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2900 350 0 0 {name=M30 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 320 0 1 {name=l30s lab=VDD}
C {devices/lab_pin.sym} 2880 350 0 0 {name=l30g lab=VBP}
C {devices/lab_pin.sym} 2920 380 0 1 {name=l30d lab=iab_mid}
C {devices/lab_pin.sym} 2920 350 0 1 {name=l30b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 350 0 0 {name=M31 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 320 0 1 {name=l31s lab=VDD}
C {devices/lab_pin.sym} 3080 350 0 0 {name=l31g lab=VBP}
C {devices/lab_pin.sym} 3120 380 0 1 {name=l31d lab=iab_mid}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l31b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 350 0 0 {name=M32 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 320 0 1 {name=l32s lab=VDD}
C {devices/lab_pin.sym} 3280 350 0 0 {name=l32g lab=VBP}
C {devices/lab_pin.sym} 3320 380 0 1 {name=l32d lab=iab_mid}
C {devices/lab_pin.sym} 3320 350 0 1 {name=l32b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 350 0 0 {name=M33 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 320 0 1 {name=l33s lab=VDD}
C {devices/lab_pin.sym} 3480 350 0 0 {name=l33g lab=VBP}
C {devices/lab_pin.sym} 3520 380 0 1 {name=l33d lab=iab_mid}
C {devices/lab_pin.sym} 3520 350 0 1 {name=l33b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 350 0 0 {name=M34 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 320 0 1 {name=l34s lab=VDD}
C {devices/lab_pin.sym} 3680 350 0 0 {name=l34g lab=VBP}
C {devices/lab_pin.sym} 3720 380 0 1 {name=l34d lab=iab_mid}
C {devices/lab_pin.sym} 3720 350 0 1 {name=l34b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 350 0 0 {name=M35 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 320 0 1 {name=l35s lab=VDD}
C {devices/lab_pin.sym} 3880 350 0 0 {name=l35g lab=VBP}
C {devices/lab_pin.sym} 3920 380 0 1 {name=l35d lab=iab_mid}
C {devices/lab_pin.sym} 3920 350 0 1 {name=l35b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M36 L=1 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l36s lab=iab_mid}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l36g lab=VCP}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l36d lab=IAB}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l36b lab=VDD}
T {M24-M36: IAB, as M11-M23} 1800 480 0 0 0.2 0.2 {}

T {---- IBA: fixed leg of three half units, legs of 2, 4 and 8 half units ----} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M37 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l37s lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l37g lab=VBP}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37d lab=iba_fixed1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l37b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=M38 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l38s lab=iba_fixed1}
C {devices/lab_pin.sym} -20 950 0 0 {name=l38g lab=VCP}
C {devices/lab_pin.sym} 20 980 0 1 {name=l38d lab=IBA}
C {devices/lab_pin.sym} 20 950 0 1 {name=l38b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 800 0 0 {name=M39 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 770 0 1 {name=l39s lab=VDD}
C {devices/lab_pin.sym} 230 800 0 0 {name=l39g lab=VBP}
C {devices/lab_pin.sym} 270 830 0 1 {name=l39d lab=iba_fixed2}
C {devices/lab_pin.sym} 270 800 0 1 {name=l39b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 950 0 0 {name=M40 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 920 0 1 {name=l40s lab=iba_fixed2}
C {devices/lab_pin.sym} 230 950 0 0 {name=l40g lab=VCP}
C {devices/lab_pin.sym} 270 980 0 1 {name=l40d lab=IBA}
C {devices/lab_pin.sym} 270 950 0 1 {name=l40b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M41 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 1 {name=l41s lab=VDD}
C {devices/lab_pin.sym} 480 800 0 0 {name=l41g lab=VBP}
C {devices/lab_pin.sym} 520 830 0 1 {name=l41d lab=iba_fixed3}
C {devices/lab_pin.sym} 520 800 0 1 {name=l41b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 950 0 0 {name=M42 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 920 0 1 {name=l42s lab=iba_fixed3}
C {devices/lab_pin.sym} 480 950 0 0 {name=l42g lab=VCP}
C {devices/lab_pin.sym} 520 980 0 1 {name=l42d lab=IBA}
C {devices/lab_pin.sym} 520 950 0 1 {name=l42b lab=VDD}
T {M37-M42: f = 1.5 units as three half-unit pairs;
drop or add a pair to set f to 1.0 or 2.0} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M43 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l43s lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l43g lab=VBP}
C {devices/lab_pin.sym} 820 830 0 1 {name=l43d lab=iba_leg0}
C {devices/lab_pin.sym} 820 800 0 1 {name=l43b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M44 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l44s lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l44g lab=VBP}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l44d lab=iba_leg0}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l44b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 950 0 0 {name=M45 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 1 {name=l45s lab=iba_leg0}
C {devices/lab_pin.sym} 780 950 0 0 {name=l45g lab=code0_bar}
C {devices/lab_pin.sym} 820 980 0 1 {name=l45d lab=iba_out0}
C {devices/lab_pin.sym} 820 950 0 1 {name=l45b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=M46 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l46s lab=iba_out0}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l46g lab=VCP}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l46d lab=IBA}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l46b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 950 0 0 {name=M47 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 920 0 1 {name=l47s lab=iba_leg0}
C {devices/lab_pin.sym} 1030 950 0 0 {name=l47g lab=code0_buf}
C {devices/lab_pin.sym} 1070 980 0 1 {name=l47d lab=iba_dump0}
C {devices/lab_pin.sym} 1070 950 0 1 {name=l47b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1100 0 0 {name=M48 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1070 0 1 {name=l48s lab=iba_dump0}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=l48g lab=VCP}
C {devices/lab_pin.sym} 1070 1130 0 1 {name=l48d lab=VSS}
C {devices/lab_pin.sym} 1070 1100 0 1 {name=l48b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M49 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l49s lab=VDD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l49g lab=VBP}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l49d lab=iba_leg1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l49b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M50 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l50s lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l50g lab=VBP}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l50d lab=iba_leg1}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l50b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M51 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l51s lab=VDD}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l51g lab=VBP}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l51d lab=iba_leg1}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l51b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M52 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l52s lab=VDD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l52g lab=VBP}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l52d lab=iba_leg1}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l52b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 950 0 0 {name=M53 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l53s lab=iba_leg1}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l53g lab=code1_bar}
C {devices/lab_pin.sym} 1420 980 0 1 {name=l53d lab=iba_out1}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l53b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=M54 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 1 {name=l54s lab=iba_out1}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l54g lab=VCP}
C {devices/lab_pin.sym} 1420 1130 0 1 {name=l54d lab=IBA}
C {devices/lab_pin.sym} 1420 1100 0 1 {name=l54b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 950 0 0 {name=M55 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 920 0 1 {name=l55s lab=iba_leg1}
C {devices/lab_pin.sym} 1630 950 0 0 {name=l55g lab=code1_buf}
C {devices/lab_pin.sym} 1670 980 0 1 {name=l55d lab=iba_dump1}
C {devices/lab_pin.sym} 1670 950 0 1 {name=l55b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1100 0 0 {name=M56 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1070 0 1 {name=l56s lab=iba_dump1}
C {devices/lab_pin.sym} 1630 1100 0 0 {name=l56g lab=VCP}
C {devices/lab_pin.sym} 1670 1130 0 1 {name=l56d lab=VSS}
C {devices/lab_pin.sym} 1670 1100 0 1 {name=l56b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M57 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l57s lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l57g lab=VBP}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l57d lab=iba_leg2}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l57b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=M58 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l58s lab=VDD}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l58g lab=VBP}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l58d lab=iba_leg2}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l58b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M59 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l59s lab=VDD}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l59g lab=VBP}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l59d lab=iba_leg2}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l59b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M60 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l60s lab=VDD}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l60g lab=VBP}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l60d lab=iba_leg2}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l60b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=M61 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l61s lab=VDD}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l61g lab=VBP}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l61d lab=iba_leg2}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l61b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 800 0 0 {name=M62 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 770 0 1 {name=l62s lab=VDD}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l62g lab=VBP}
C {devices/lab_pin.sym} 3420 830 0 1 {name=l62d lab=iba_leg2}
C {devices/lab_pin.sym} 3420 800 0 1 {name=l62b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 800 0 0 {name=M63 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l63s lab=VDD}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l63g lab=VBP}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l63d lab=iba_leg2}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l63b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 800 0 0 {name=M64 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l64s lab=VDD}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l64g lab=VBP}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l64d lab=iba_leg2}
C {devices/lab_pin.sym} 3820 800 0 1 {name=l64b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 950 0 0 {name=M65 L=0.15 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l65s lab=iba_leg2}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l65g lab=code2_bar}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l65d lab=iba_out2}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l65b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1100 0 0 {name=M66 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l66s lab=iba_out2}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l66g lab=VCP}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l66d lab=IBA}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l66b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 950 0 0 {name=M67 L=0.15 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 920 0 1 {name=l67s lab=iba_leg2}
C {devices/lab_pin.sym} 2630 950 0 0 {name=l67g lab=code2_buf}
C {devices/lab_pin.sym} 2670 980 0 1 {name=l67d lab=iba_dump2}
C {devices/lab_pin.sym} 2670 950 0 1 {name=l67b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 1100 0 0 {name=M68 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1070 0 1 {name=l68s lab=iba_dump2}
C {devices/lab_pin.sym} 2630 1100 0 0 {name=l68g lab=VCP}
C {devices/lab_pin.sym} 2670 1130 0 1 {name=l68d lab=VSS}
C {devices/lab_pin.sym} 2670 1100 0 1 {name=l68b lab=VDD}
T {Legs steer their current to IBA or through an equal dump cascode to VSS,
so each mirror finger keeps its VDS whatever the code.
Switches: 1 um of minimum-length pfet per half unit, a few mV drop.
Cascodes: one 4/1 um finger per half unit} 800 1180 0 0 0.2 0.2 {}

T {---- IBB: a copy of IBA ----} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M69 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l69s lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l69g lab=VBP}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l69d lab=ibb_fixed1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l69b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=M70 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l70s lab=ibb_fixed1}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l70g lab=VCP}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l70d lab=IBB}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l70b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 1500 0 0 {name=M71 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1470 0 1 {name=l71s lab=VDD}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l71g lab=VBP}
C {devices/lab_pin.sym} 270 1530 0 1 {name=l71d lab=ibb_fixed2}
C {devices/lab_pin.sym} 270 1500 0 1 {name=l71b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 1650 0 0 {name=M72 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1620 0 1 {name=l72s lab=ibb_fixed2}
C {devices/lab_pin.sym} 230 1650 0 0 {name=l72g lab=VCP}
C {devices/lab_pin.sym} 270 1680 0 1 {name=l72d lab=IBB}
C {devices/lab_pin.sym} 270 1650 0 1 {name=l72b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1500 0 0 {name=M73 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 1 {name=l73s lab=VDD}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l73g lab=VBP}
C {devices/lab_pin.sym} 520 1530 0 1 {name=l73d lab=ibb_fixed3}
C {devices/lab_pin.sym} 520 1500 0 1 {name=l73b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 1650 0 0 {name=M74 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1620 0 1 {name=l74s lab=ibb_fixed3}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l74g lab=VCP}
C {devices/lab_pin.sym} 520 1680 0 1 {name=l74d lab=IBB}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l74b lab=VDD}
T {M69-M74: fixed leg, as M37-M42} 0 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M75 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l75s lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l75g lab=VBP}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l75d lab=ibb_leg0}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l75b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M76 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l76s lab=VDD}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l76g lab=VBP}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l76d lab=ibb_leg0}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l76b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1650 0 0 {name=M77 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 1 {name=l77s lab=ibb_leg0}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l77g lab=code0_bar}
C {devices/lab_pin.sym} 820 1680 0 1 {name=l77d lab=ibb_out0}
C {devices/lab_pin.sym} 820 1650 0 1 {name=l77b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M78 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l78s lab=ibb_out0}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l78g lab=VCP}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l78d lab=IBB}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l78b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1650 0 0 {name=M79 L=0.15 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1620 0 1 {name=l79s lab=ibb_leg0}
C {devices/lab_pin.sym} 1030 1650 0 0 {name=l79g lab=code0_buf}
C {devices/lab_pin.sym} 1070 1680 0 1 {name=l79d lab=ibb_dump0}
C {devices/lab_pin.sym} 1070 1650 0 1 {name=l79b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1800 0 0 {name=M80 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1770 0 1 {name=l80s lab=ibb_dump0}
C {devices/lab_pin.sym} 1030 1800 0 0 {name=l80g lab=VCP}
C {devices/lab_pin.sym} 1070 1830 0 1 {name=l80d lab=VSS}
C {devices/lab_pin.sym} 1070 1800 0 1 {name=l80b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=M81 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l81s lab=VDD}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l81g lab=VBP}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l81d lab=ibb_leg1}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l81b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M82 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l82s lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l82g lab=VBP}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l82d lab=ibb_leg1}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l82b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=M83 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l83s lab=VDD}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l83g lab=VBP}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l83d lab=ibb_leg1}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l83b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M84 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l84s lab=VDD}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l84g lab=VBP}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l84d lab=ibb_leg1}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l84b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1650 0 0 {name=M85 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l85s lab=ibb_leg1}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l85g lab=code1_bar}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l85d lab=ibb_out1}
C {devices/lab_pin.sym} 1420 1650 0 1 {name=l85b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1800 0 0 {name=M86 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l86s lab=ibb_out1}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l86g lab=VCP}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l86d lab=IBB}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l86b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1650 0 0 {name=M87 L=0.15 W=4 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1620 0 1 {name=l87s lab=ibb_leg1}
C {devices/lab_pin.sym} 1630 1650 0 0 {name=l87g lab=code1_buf}
C {devices/lab_pin.sym} 1670 1680 0 1 {name=l87d lab=ibb_dump1}
C {devices/lab_pin.sym} 1670 1650 0 1 {name=l87b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1800 0 0 {name=M88 L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 1770 0 1 {name=l88s lab=ibb_dump1}
C {devices/lab_pin.sym} 1630 1800 0 0 {name=l88g lab=VCP}
C {devices/lab_pin.sym} 1670 1830 0 1 {name=l88d lab=VSS}
C {devices/lab_pin.sym} 1670 1800 0 1 {name=l88b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=M89 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l89s lab=VDD}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l89g lab=VBP}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l89d lab=ibb_leg2}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l89b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1500 0 0 {name=M90 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1470 0 1 {name=l90s lab=VDD}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l90g lab=VBP}
C {devices/lab_pin.sym} 2620 1530 0 1 {name=l90d lab=ibb_leg2}
C {devices/lab_pin.sym} 2620 1500 0 1 {name=l90b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=M91 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l91s lab=VDD}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l91g lab=VBP}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l91d lab=ibb_leg2}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l91b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=M92 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l92s lab=VDD}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l92g lab=VBP}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l92d lab=ibb_leg2}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l92b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1500 0 0 {name=M93 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1470 0 1 {name=l93s lab=VDD}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l93g lab=VBP}
C {devices/lab_pin.sym} 3220 1530 0 1 {name=l93d lab=ibb_leg2}
C {devices/lab_pin.sym} 3220 1500 0 1 {name=l93b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1500 0 0 {name=M94 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1470 0 1 {name=l94s lab=VDD}
C {devices/lab_pin.sym} 3380 1500 0 0 {name=l94g lab=VBP}
C {devices/lab_pin.sym} 3420 1530 0 1 {name=l94d lab=ibb_leg2}
C {devices/lab_pin.sym} 3420 1500 0 1 {name=l94b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1500 0 0 {name=M95 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l95s lab=VDD}
C {devices/lab_pin.sym} 3580 1500 0 0 {name=l95g lab=VBP}
C {devices/lab_pin.sym} 3620 1530 0 1 {name=l95d lab=ibb_leg2}
C {devices/lab_pin.sym} 3620 1500 0 1 {name=l95b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1500 0 0 {name=M96 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1470 0 1 {name=l96s lab=VDD}
C {devices/lab_pin.sym} 3780 1500 0 0 {name=l96g lab=VBP}
C {devices/lab_pin.sym} 3820 1530 0 1 {name=l96d lab=ibb_leg2}
C {devices/lab_pin.sym} 3820 1500 0 1 {name=l96b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1650 0 0 {name=M97 L=0.15 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1620 0 1 {name=l97s lab=ibb_leg2}
C {devices/lab_pin.sym} 2380 1650 0 0 {name=l97g lab=code2_bar}
C {devices/lab_pin.sym} 2420 1680 0 1 {name=l97d lab=ibb_out2}
C {devices/lab_pin.sym} 2420 1650 0 1 {name=l97b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=M98 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l98s lab=ibb_out2}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l98g lab=VCP}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l98d lab=IBB}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l98b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 1650 0 0 {name=M99 L=0.15 W=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1620 0 1 {name=l99s lab=ibb_leg2}
C {devices/lab_pin.sym} 2630 1650 0 0 {name=l99g lab=code2_buf}
C {devices/lab_pin.sym} 2670 1680 0 1 {name=l99d lab=ibb_dump2}
C {devices/lab_pin.sym} 2670 1650 0 1 {name=l99b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2650 1800 0 0 {name=M100 L=1 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 1770 0 1 {name=l100s lab=ibb_dump2}
C {devices/lab_pin.sym} 2630 1800 0 0 {name=l100g lab=VCP}
C {devices/lab_pin.sym} 2670 1830 0 1 {name=l100d lab=VSS}
C {devices/lab_pin.sym} 2670 1800 0 1 {name=l100b lab=VDD}
T {M75-M100: legs, as M43-M68} 800 1880 0 0 0.2 0.2 {}

T {---- Code inputs ----} 0 2100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M101 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l101d lab=CODE0}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l101g lab=VDD}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l101s lab=code0_pull}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l101b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=M102 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l102d lab=code0_pull}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l102g lab=VDD}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l102s lab=VSS}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l102b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 2250 0 0 {name=M103 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2220 0 1 {name=l103s lab=VDD}
C {devices/lab_pin.sym} 230 2250 0 0 {name=l103g lab=CODE0}
C {devices/lab_pin.sym} 270 2280 0 1 {name=l103d lab=code0_bar}
C {devices/lab_pin.sym} 270 2250 0 1 {name=l103b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 2400 0 0 {name=M104 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2370 0 1 {name=l104d lab=code0_bar}
C {devices/lab_pin.sym} 230 2400 0 0 {name=l104g lab=CODE0}
C {devices/lab_pin.sym} 270 2430 0 1 {name=l104s lab=VSS}
C {devices/lab_pin.sym} 270 2400 0 1 {name=l104b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 2250 0 0 {name=M105 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2220 0 1 {name=l105s lab=VDD}
C {devices/lab_pin.sym} 480 2250 0 0 {name=l105g lab=code0_bar}
C {devices/lab_pin.sym} 520 2280 0 1 {name=l105d lab=code0_buf}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l105b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=M106 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2370 0 1 {name=l106d lab=code0_buf}
C {devices/lab_pin.sym} 480 2400 0 0 {name=l106g lab=code0_bar}
C {devices/lab_pin.sym} 520 2430 0 1 {name=l106s lab=VSS}
C {devices/lab_pin.sym} 520 2400 0 1 {name=l106b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M107 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l107d lab=CODE1}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l107g lab=VDD}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l107s lab=code1_pull}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l107b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2550 0 0 {name=M108 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2520 0 1 {name=l108d lab=code1_pull}
C {devices/lab_pin.sym} 780 2550 0 0 {name=l108g lab=VDD}
C {devices/lab_pin.sym} 820 2580 0 1 {name=l108s lab=VSS}
C {devices/lab_pin.sym} 820 2550 0 1 {name=l108b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 2250 0 0 {name=M109 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 2220 0 1 {name=l109s lab=VDD}
C {devices/lab_pin.sym} 1030 2250 0 0 {name=l109g lab=CODE1}
C {devices/lab_pin.sym} 1070 2280 0 1 {name=l109d lab=code1_bar}
C {devices/lab_pin.sym} 1070 2250 0 1 {name=l109b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 2400 0 0 {name=M110 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 2370 0 1 {name=l110d lab=code1_bar}
C {devices/lab_pin.sym} 1030 2400 0 0 {name=l110g lab=CODE1}
C {devices/lab_pin.sym} 1070 2430 0 1 {name=l110s lab=VSS}
C {devices/lab_pin.sym} 1070 2400 0 1 {name=l110b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2250 0 0 {name=M111 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2220 0 1 {name=l111s lab=VDD}
C {devices/lab_pin.sym} 1280 2250 0 0 {name=l111g lab=code1_bar}
C {devices/lab_pin.sym} 1320 2280 0 1 {name=l111d lab=code1_buf}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l111b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=M112 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l112d lab=code1_buf}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l112g lab=code1_bar}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l112s lab=VSS}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l112b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M113 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l113d lab=CODE2}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l113g lab=VDD}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l113s lab=code2_pull}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l113b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2550 0 0 {name=M114 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2520 0 1 {name=l114d lab=code2_pull}
C {devices/lab_pin.sym} 1580 2550 0 0 {name=l114g lab=VDD}
C {devices/lab_pin.sym} 1620 2580 0 1 {name=l114s lab=VSS}
C {devices/lab_pin.sym} 1620 2550 0 1 {name=l114b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 2250 0 0 {name=M115 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 2220 0 1 {name=l115s lab=VDD}
C {devices/lab_pin.sym} 1830 2250 0 0 {name=l115g lab=CODE2}
C {devices/lab_pin.sym} 1870 2280 0 1 {name=l115d lab=code2_bar}
C {devices/lab_pin.sym} 1870 2250 0 1 {name=l115b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 2400 0 0 {name=M116 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 2370 0 1 {name=l116d lab=code2_bar}
C {devices/lab_pin.sym} 1830 2400 0 0 {name=l116g lab=CODE2}
C {devices/lab_pin.sym} 1870 2430 0 1 {name=l116s lab=VSS}
C {devices/lab_pin.sym} 1870 2400 0 1 {name=l116b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2250 0 0 {name=M117 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2220 0 1 {name=l117s lab=VDD}
C {devices/lab_pin.sym} 2080 2250 0 0 {name=l117g lab=code2_bar}
C {devices/lab_pin.sym} 2120 2280 0 1 {name=l117d lab=code2_buf}
C {devices/lab_pin.sym} 2120 2250 0 1 {name=l117b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=M118 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l118d lab=code2_buf}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l118g lab=code2_bar}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l118s lab=VSS}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l118b lab=VSS}
T {M101/M102, M107/M108, M113/M114: two 0.5/20 um nfets in series, always on,
1.5 to 1.9 uA from a pin held high, so an open pin reads 0.
A single 0.42/20 um device gives no operating point at ss, -40 C.
Inverters: minimum size, they only drive the leg switches' gates} 0 2650 0 0 0.2 0.2 {}

T {---- Wire loads ----} 4200 -250 0 0 0.3 0.3 {}
C {devices/capa.sym} 4200 0 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=lc1p lab=IREF}
C {devices/lab_pin.sym} 4200 30 0 0 {name=lc1m lab=VSS}
C {devices/capa.sym} 4350 0 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 4350 -30 0 0 {name=lc2p lab=CODE0}
C {devices/lab_pin.sym} 4350 30 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 4500 0 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=lc3p lab=CODE1}
C {devices/lab_pin.sym} 4500 30 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 4650 0 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 4650 -30 0 0 {name=lc4p lab=CODE2}
C {devices/lab_pin.sym} 4650 30 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 4800 0 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=lc5p lab=ICC}
C {devices/lab_pin.sym} 4800 30 0 0 {name=lc5m lab=VSS}
C {devices/capa.sym} 4200 200 0 0 {name=C6 m=1 value=20f}
C {devices/lab_pin.sym} 4200 170 0 0 {name=lc6p lab=IBUF}
C {devices/lab_pin.sym} 4200 230 0 0 {name=lc6m lab=VSS}
C {devices/capa.sym} 4350 200 0 0 {name=C7 m=1 value=20f}
C {devices/lab_pin.sym} 4350 170 0 0 {name=lc7p lab=IBA}
C {devices/lab_pin.sym} 4350 230 0 0 {name=lc7m lab=VSS}
C {devices/capa.sym} 4500 200 0 0 {name=C8 m=1 value=20f}
C {devices/lab_pin.sym} 4500 170 0 0 {name=lc8p lab=IBB}
C {devices/lab_pin.sym} 4500 230 0 0 {name=lc8m lab=VSS}
C {devices/capa.sym} 4650 200 0 0 {name=C9 m=1 value=20f}
C {devices/lab_pin.sym} 4650 170 0 0 {name=lc9p lab=IAA}
C {devices/lab_pin.sym} 4650 230 0 0 {name=lc9m lab=VSS}
C {devices/capa.sym} 4800 200 0 0 {name=C10 m=1 value=20f}
C {devices/lab_pin.sym} 4800 170 0 0 {name=lc10p lab=IAB}
C {devices/lab_pin.sym} 4800 230 0 0 {name=lc10m lab=VSS}
T {C1-C10: 20 fF wire-load estimate on each port} 4200 280 0 0 0.2 0.2 {}
