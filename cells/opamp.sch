v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
opamp.sch -- two-stage Miller op-amp, lvt input pair
---------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}

T {---- Ports ----} -400 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -100 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -70 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -10 0 0 {name=p6 lab=IBUF}

T {---- Bias mirror ----} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l1d lab=IBUF}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1g lab=IBUF}
C {devices/lab_pin.sym} 20 430 0 1 {name=l1s lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M2 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l2d lab=tail}
C {devices/lab_pin.sym} 280 400 0 0 {name=l2g lab=IBUF}
C {devices/lab_pin.sym} 320 430 0 1 {name=l2s lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M3 L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l3d lab=OUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l3g lab=IBUF}
C {devices/lab_pin.sym} 820 430 0 1 {name=l3s lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l3b lab=VSS}
T {M1, M2: 10 uA tail, 1:1; 0.1 V overdrive leaves the
tail in saturation at 0.2 V (ss, -40 C, input at 0.8 V)
M3: 40 uA (1:4) for the second stage's gm into 5 pF} 0 470 0 0 0.2 0.2 {}

T {---- First stage ----} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M4 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l4d lab=first}
C {devices/lab_pin.sym} 80 200 0 0 {name=l4g lab=INP}
C {devices/lab_pin.sym} 120 230 0 1 {name=l4s lab=tail}
C {devices/lab_pin.sym} 120 200 0 1 {name=l4b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M5 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5d lab=mirror}
C {devices/lab_pin.sym} 380 200 0 0 {name=l5g lab=INN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l5s lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l5b lab=VSS}
T {M4, M5: 96 uS at 5 uA in moderate inversion;
10 um2 each gives 1.7 mV sigma(Vt), 2.4 mV for the pair} 500 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M7 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7s lab=VDD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l7g lab=mirror}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7d lab=first}
C {devices/lab_pin.sym} 120 0 0 1 {name=l7b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M6 L=1 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6s lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6g lab=mirror}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6d lab=mirror}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6b lab=VDD}
T {M6, M7: wide load near weak inversion, so its VSG stays
low enough to keep M4, M5 saturated at ss, -40 C, 1.62 V;
40 um2 each adds about 1 mV of offset} 500 -20 0 0 0.2 0.2 {}

T {---- Second stage and compensation ----} 1000 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.5 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l8s lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l8g lab=first}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l8d lab=OUT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l8b lab=VDD}
T {M8: short and wide, 0.52 mS at 40 uA, puts the
output pole near 16 MHz with 5 pF, well above the 5 MHz
unity-gain frequency} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=lr1p lab=first}
C {devices/lab_pin.sym} 1000 230 0 1 {name=lr1m lab=comp}
C {devices/lab_pin.sym} 980 200 0 0 {name=lr1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 350 0 0 {name=C1 W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 320 0 1 {name=lc1a lab=comp}
C {devices/lab_pin.sym} 1000 380 0 1 {name=lc1b lab=OUT}
T {C1: 2.9 pF Miller capacitor sets 5 MHz with gm = 100 uS
R1: 3.9 kOhm, twice 1/gm of M8, moves the right-half-plane zero
into the left half plane} 1100 200 0 0 0.2 0.2 {}

T {---- OUT pull-down ----} 1000 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M9 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l9d lab=OUT}
C {devices/lab_pin.sym} 980 800 0 0 {name=l9g lab=VDD}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l9s lab=pd}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l9b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M10 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l10d lab=pd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l10g lab=VDD}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l10s lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l10b lab=VSS}
T {M9, M10: always on, under 2 uA against the 40 uA
output stage.  With IREF absent the buffer has no
bias, and they pull OUT to VSS} 1100 780 0 0 0.2 0.2 {}
T {---- Bias-absent detector ----} 1800 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M11 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=lm11d lab=sense}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lm11g lab=IBUF}
C {devices/lab_pin.sym} 1820 830 0 1 {name=lm11s lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=lm11b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=lm12d lab=sense}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=lm12g lab=VSS}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=lm12s lab=pu1}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=lm12b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=lm13d lab=pu1}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lm13g lab=VSS}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=lm13s lab=VDD}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=lm13b lab=VDD}
T {M11: IBUF copy, holds sense low while the buffer is biased.
M12, M13: always on, about 0.5 uA, lift sense when IBUF is absent} 1900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M14 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=lm14d lab=senseb}
C {devices/lab_pin.sym} 2380 800 0 0 {name=lm14g lab=sense}
C {devices/lab_pin.sym} 2420 830 0 1 {name=lm14s lab=VSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=lm14b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=M15 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=lm15d lab=senseb}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=lm15g lab=VSS}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=lm15s lab=pu2}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=lm15b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M16 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=lm16d lab=pu2}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=lm16g lab=VSS}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=lm16s lab=VDD}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=lm16b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=M17 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=lm17d lab=first}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=lm17g lab=senseb}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=lm17s lab=VDD}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=lm17b lab=VDD}
T {M14-M16: inverter, senseb falls only when IBUF is absent.
M17: then lifts first to VDD, so M8 is off and
M9, M10 take OUT to VSS; off and drawing nothing in normal use} 2500 780 0 0 0.2 0.2 {}
T {---- Wire loads ----} 1800 -250 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 0 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=lc2p lab=INP}
C {devices/lab_pin.sym} 1800 30 0 0 {name=lc2m lab=VSS}
C {devices/capa.sym} 1950 0 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1950 -30 0 0 {name=lc3p lab=INN}
C {devices/lab_pin.sym} 1950 30 0 0 {name=lc3m lab=VSS}
C {devices/capa.sym} 2100 0 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=lc4p lab=OUT}
C {devices/lab_pin.sym} 2100 30 0 0 {name=lc4m lab=VSS}
C {devices/capa.sym} 2250 0 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 2250 -30 0 0 {name=lc5p lab=IBUF}
C {devices/lab_pin.sym} 2250 30 0 0 {name=lc5m lab=VSS}
T {C2-C5: 20 fF wire-load estimate on each port} 1800 80 0 0 0.2 0.2 {}
