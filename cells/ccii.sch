v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
ccii.sch -- class-A CCII with cancelled Z standing current
---------------------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}

T {---- Ports ----} -600 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -130 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -100 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -600 -70 0 0 {name=p4 lab=X}
C {devices/ipin.sym} -600 -40 0 0 {name=p5 lab=XF}
C {devices/opin.sym} -600 -10 0 0 {name=p6 lab=ZP}
C {devices/opin.sym} -600 20 0 0 {name=p7 lab=ZN}
C {devices/ipin.sym} -600 50 0 0 {name=p8 lab=ICC}

T {---- Bias ----} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=8 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lb0d lab=ICC}
C {devices/lab_pin.sym} -20 0 0 0 {name=lb0g lab=ICC}
C {devices/lab_pin.sym} 20 30 0 1 {name=lb0s lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=lb0b lab=VSS}
T {MB0: ICC diode, 10 uA; 8 um long like every
mirror taken from it, so the ratios hold} 160 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT L=8 W=96 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=ltd lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=ltg lab=ICC}
C {devices/lab_pin.sym} 20 230 0 1 {name=lts lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=ltb lab=VSS}
T {MT: 30 uA tail; W/L 12 keeps it saturated with
0.17 V across it at ss, 1.62 V, -40 C} 160 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB1 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lb1d lab=bp}
C {devices/lab_pin.sym} -20 400 0 0 {name=lb1g lab=ICC}
C {devices/lab_pin.sym} 20 430 0 1 {name=lb1s lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lb1b lab=VSS}
T {MB1, MB2: 1 uA legs for the cascode biases} 160 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=lbpd lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=lbpg lab=bp}
C {devices/lab_pin.sym} 20 630 0 1 {name=lbps lab=bp}
C {devices/lab_pin.sym} 20 600 0 1 {name=lbpb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MBP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lbp2s lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=lbp2g lab=bp}
C {devices/lab_pin.sym} 20 830 0 1 {name=lbp2d lab=vbcn}
C {devices/lab_pin.sym} 20 800 0 1 {name=lbp2b lab=VDD}
T {MBP, MBP2: 1:1 pfet mirror feeding the VBCN diode} 160 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MBN L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=lbnd lab=vbcn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lbng lab=vbcn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lbns lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lbnb lab=VSS}
T {MBN: long diode puts VBCN near 0.95 V, so every
1 uA sink keeps 0.25 V under its cascode} 160 980 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB2 L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lb2d lab=vbcp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lb2g lab=ICC}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lb2s lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lb2b lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MBPC L=8 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=lbpcs lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lbpcg lab=vbcp}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lbpcd lab=vbcp}
C {devices/lab_pin.sym} 20 1400 0 1 {name=lbpcb lab=VDD}
T {MBPC: long diode holds VBCP at 0.05 to 0.4 V; MB2
leaves saturation at ss, which is harmless, and the
sensed pfet still keeps 0.29 V across it} 160 1380 0 0 0.2 0.2 {}

T {---- Follower: lvt pair and its load ----} 800 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN1 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=ln1d lab=d1}
C {devices/lab_pin.sym} 780 0 0 0 {name=ln1g lab=XF}
C {devices/lab_pin.sym} 820 30 0 1 {name=ln1s lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=ln1b lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN2 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=ln2d lab=g}
C {devices/lab_pin.sym} 780 200 0 0 {name=ln2g lab=Y}
C {devices/lab_pin.sym} 820 230 0 1 {name=ln2s lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=ln2b lab=VSS}
T {MN1, MN2: W/L 32 near weak inversion, 0.31 mS at 15 uA;
short, because the pair's drain capacitance loads g} 960 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPD1 L=1 W=15 nf=15 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lpd1s lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=lpd1g lab=d1}
C {devices/lab_pin.sym} 820 430 0 1 {name=lpd1d lab=d1}
C {devices/lab_pin.sym} 820 400 0 1 {name=lpd1b lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPM2 L=1 W=15 nf=15 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=lpm2s lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=lpm2g lab=d1}
C {devices/lab_pin.sym} 820 630 0 1 {name=lpm2d lab=g}
C {devices/lab_pin.sym} 820 600 0 1 {name=lpm2b lab=VDD}
T {MPD1, MPM2: 1 um fingers at the sensed device's current
density, so d1 sits within 15 mV of g.  The pair then
sees equal drain voltages, which keeps the Y-to-X gain
error under 0.1 % at ss, where the pair has only 0.23 V} 960 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPD2 L=1.75 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=lpd2s lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=lpd2g lab=g}
C {devices/lab_pin.sym} 820 830 0 1 {name=lpd2d lab=g}
C {devices/lab_pin.sym} 820 800 0 1 {name=lpd2b lab=VDD}
T {MPD2: sets the gain at g (about 0.4 uA) with
little gate area.  Longer raises the loop bandwidth,
shorter buys phase margin} 960 780 0 0 0.2 0.2 {}

T {---- Sensed device and Z copies ----} 1600 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lmss lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lmsg lab=g}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lmsd lab=a}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lmsb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lmscs lab=a}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lmscg lab=vbcp}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lmscd lab=X}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lmscb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MC1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lc1s lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lc1g lab=g}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lc1d lab=a1}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lc1b lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MCC1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lcc1s lab=a1}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lcc1g lab=vbcp}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lcc1d lab=ZP}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lcc1b lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=lc2s lab=VDD}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lc2g lab=g}
C {devices/lab_pin.sym} 1620 830 0 1 {name=lc2d lab=a2}
C {devices/lab_pin.sym} 1620 800 0 1 {name=lc2b lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MCC2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=lcc2s lab=a2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=lcc2g lab=vbcp}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=lcc2d lab=n}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=lcc2b lab=VDD}
T {MS, MC1, MC2: sensed device and its 1:1 copies at 1.1 uA.
The smallest unit that is 1 um long: their gates load g,
and g's pole must stay near 2.5 times the loop's unity gain} 1760 380 0 0 0.2 0.2 {}
T {MSC, MCC1, MCC2: one cascode each, so every copy's drain
sits where the sensed device's does, whatever X, ZP or n do} 1760 580 0 0 0.2 0.2 {}

T {---- X sink and ZP standing-current sink ----} 2400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MXS L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=lxsd lab=s1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lxsg lab=ICC}
C {devices/lab_pin.sym} 2420 30 0 1 {name=lxss lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=lxsb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MXC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=lxcd lab=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=lxcg lab=vbcn}
C {devices/lab_pin.sym} 2420 230 0 1 {name=lxcs lab=s1}
C {devices/lab_pin.sym} 2420 200 0 1 {name=lxcb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MZS L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=lzsd lab=s2}
C {devices/lab_pin.sym} 2380 400 0 0 {name=lzsg lab=ICC}
C {devices/lab_pin.sym} 2420 430 0 1 {name=lzss lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=lzsb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MZC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=lzcd lab=ZP}
C {devices/lab_pin.sym} 2380 600 0 0 {name=lzcg lab=vbcn}
C {devices/lab_pin.sym} 2420 630 0 1 {name=lzcs lab=s2}
C {devices/lab_pin.sym} 2420 600 0 1 {name=lzcb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MDS L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=ldsd lab=s3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=ldsg lab=ICC}
C {devices/lab_pin.sym} 2420 830 0 1 {name=ldss lab=VSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=ldsb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MDC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 1 {name=ldcd lab=p}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=ldcg lab=vbcn}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=ldcs lab=s3}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=ldcb lab=VSS}
T {MXS, MZS, MDS: 1 uA sinks, 32 um2 each.  MZS and MDS
carry no signal, so only matching limits their size} 2560 380 0 0 0.2 0.2 {}
T {MXC, MZC, MDC: cascodes, 1 um long; with MXC the X
sink adds about 1 nS at X, which F sees multiplied by k} 2560 580 0 0 0.2 0.2 {}

T {---- Z- inversion and ZN standing-current source ----} 3200 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MIC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=licd lab=n}
C {devices/lab_pin.sym} 3180 0 0 0 {name=licg lab=vbcn}
C {devices/lab_pin.sym} 3220 30 0 1 {name=lics lab=ns}
C {devices/lab_pin.sym} 3220 0 0 1 {name=licb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MID L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 1 {name=lidd lab=ns}
C {devices/lab_pin.sym} 3180 200 0 0 {name=lidg lab=n}
C {devices/lab_pin.sym} 3220 230 0 1 {name=lids lab=VSS}
C {devices/lab_pin.sym} 3220 200 0 1 {name=lidb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MIO L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=liod lab=no}
C {devices/lab_pin.sym} 3180 400 0 0 {name=liog lab=n}
C {devices/lab_pin.sym} 3220 430 0 1 {name=lios lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=liob lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MIOC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=liocd lab=ZN}
C {devices/lab_pin.sym} 3180 600 0 0 {name=liocg lab=vbcn}
C {devices/lab_pin.sym} 3220 630 0 1 {name=liocs lab=no}
C {devices/lab_pin.sym} 3220 600 0 1 {name=liocb lab=VSS}
T {MID, MIO: 1:1 inversion, W = L = 1 um keeps its pole
near 130 MHz.  MIC gives MID the drain voltage of MIO
(low-voltage cascode), so ZN reaches down to 0.4 V} 3360 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=MPB L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 1 {name=lpbs lab=VDD}
C {devices/lab_pin.sym} 3180 800 0 0 {name=lpbg lab=p}
C {devices/lab_pin.sym} 3220 830 0 1 {name=lpbd lab=pa}
C {devices/lab_pin.sym} 3220 800 0 1 {name=lpbb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1000 0 0 {name=MPBC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 970 0 1 {name=lpbcs lab=pa}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=lpbcg lab=vbcp}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=lpbcd lab=p}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=lpbcb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MPS L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=lpss lab=VDD}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=lpsg lab=p}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=lpsd lab=pb}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=lpsb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3200 1400 0 0 {name=MPSC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=lpscs lab=pb}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=lpscg lab=vbcp}
C {devices/lab_pin.sym} 3220 1430 0 1 {name=lpscd lab=ZN}
C {devices/lab_pin.sym} 3220 1400 0 1 {name=lpscb lab=VDD}
T {MPB, MPS: 1:1 copy of the X sink's current (through
MDS) back into ZN, 32 um2 each and DC only.  W/L 2 keeps
p above 0.35 V at ss, so MDC stays saturated} 3360 980 0 0 0.2 0.2 {}
T {MPBC, MPSC: low-voltage cascode pair, as MCC1, MCC2} 3360 1380 0 0 0.2 0.2 {}

T {---- Wire loads ----} 4000 -250 0 0 0.3 0.3 {}
C {devices/capa.sym} 4000 0 0 0 {name=CWY value=20f m=1}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=lwyp lab=Y}
C {devices/lab_pin.sym} 4000 30 0 1 {name=lwym lab=VSS}
C {devices/capa.sym} 4000 150 0 0 {name=CWX value=20f m=1}
C {devices/lab_pin.sym} 4000 120 0 1 {name=lwxp lab=X}
C {devices/lab_pin.sym} 4000 180 0 1 {name=lwxm lab=VSS}
C {devices/capa.sym} 4000 300 0 0 {name=CWXF value=20f m=1}
C {devices/lab_pin.sym} 4000 270 0 1 {name=lwxfp lab=XF}
C {devices/lab_pin.sym} 4000 330 0 1 {name=lwxfm lab=VSS}
C {devices/capa.sym} 4000 450 0 0 {name=CWZP value=20f m=1}
C {devices/lab_pin.sym} 4000 420 0 1 {name=lwzpp lab=ZP}
C {devices/lab_pin.sym} 4000 480 0 1 {name=lwzpm lab=VSS}
C {devices/capa.sym} 4000 600 0 0 {name=CWZN value=20f m=1}
C {devices/lab_pin.sym} 4000 570 0 1 {name=lwznp lab=ZN}
C {devices/lab_pin.sym} 4000 630 0 1 {name=lwznm lab=VSS}
C {devices/capa.sym} 4000 750 0 0 {name=CWICC value=20f m=1}
C {devices/lab_pin.sym} 4000 720 0 1 {name=lwiccp lab=ICC}
C {devices/lab_pin.sym} 4000 780 0 1 {name=lwiccm lab=VSS}
T {CWY to CWICC: wire-load estimate, 20 fF on each port net} 4100 -20 0 0 0.2 0.2 {}
