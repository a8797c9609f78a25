v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
ccii.sch -- class-A CCII with 4:1 nfet Z copies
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
C {devices/iopin.sym} -600 80 0 0 {name=p9 lab=IS}

T {---- Bias from ICC ----} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MICC L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=licd lab=ICC}
C {devices/lab_pin.sym} -20 0 0 0 {name=licg lab=ICC}
C {devices/lab_pin.sym} 20 30 0 1 {name=lics lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=licb lab=VSS}
T {MICC: ICC diode, 10 uA at 0.5 uA a square.  Every sink
below copies this density in 5 um fingers} 160 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT L=1 W=360 nf=72 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=ltd lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=ltg lab=ICC}
C {devices/lab_pin.sym} 20 230 0 1 {name=lts lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=ltb lab=VSS}
T {MT: 170 uA tail.  The low density keeps it saturated
on the 0.18 V left under the lvt pair at slow} 160 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MBN L=1.25 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lbnd lab=bp}
C {devices/lab_pin.sym} -20 400 0 0 {name=lbng lab=ICC}
C {devices/lab_pin.sym} 20 430 0 1 {name=lbns lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=lbnb lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=lbps lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=lbpg lab=bp}
C {devices/lab_pin.sym} 20 630 0 1 {name=lbpd lab=bp}
C {devices/lab_pin.sym} 20 600 0 1 {name=lbpb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MBPN L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lbqs lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=lbqg lab=bp}
C {devices/lab_pin.sym} 20 830 0 1 {name=lbqd lab=vbcn}
C {devices/lab_pin.sym} 20 800 0 1 {name=lbqb lab=VDD}
T {MBN, MBP, MBPN: 2 uA into the vbcn replica} 160 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCN L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=lcnd lab=vbcn}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lcng lab=vbcn}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lcns lab=rn}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lcnb lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RCN W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lrcnp lab=rn}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lrcnm lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lrcnb lab=VSS}
T {MCN, RCN: vbcn is one cascode VGS (MCN at the cascodes'
density) above 0.45 V of res_high_po, so the cascode sources
stay within 0.42 V to 0.46 V over the corners.  A plain diode
let them drift 0.27 V, which left either the output device
or the ZN cascodes in triode} 160 1000 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RCP W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=lrcpp lab=VDD}
C {devices/lab_pin.sym} 0 1430 0 0 {name=lrcpm lab=rp}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lrcpb lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MCP L=0.5 W=64 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lcps lab=rp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lcpg lab=vbcp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lcpd lab=vbcp}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lcpb lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MBNP L=1.25 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lbrd lab=vbcp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lbrg lab=ICC}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lbrs lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lbrb lab=VSS}
T {RCP, MCP, MBNP: the same replica for the pfet cascodes.
Every pfet unit keeps 0.42 V to 0.48 V of source-drain
voltage.  MBNP is left 0.08 V at slow, just saturated, and
only trims the leg current there} 160 1580 0 0 0.2 0.2 {}

T {---- Follower: lvt pair and its load ----} 900 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MN1 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=ln1d lab=d1}
C {devices/lab_pin.sym} 880 0 0 0 {name=ln1g lab=XF}
C {devices/lab_pin.sym} 920 30 0 1 {name=ln1s lab=tail}
C {devices/lab_pin.sym} 920 0 0 1 {name=ln1b lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MN2 L=0.5 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=ln2d lab=g}
C {devices/lab_pin.sym} 880 200 0 0 {name=ln2g lab=Y}
C {devices/lab_pin.sym} 920 230 0 1 {name=ln2s lab=tail}
C {devices/lab_pin.sym} 920 200 0 1 {name=ln2b lab=VSS}
T {MN1, MN2: 85 uA a side in weak inversion, gm 1.8 mS on
the Y side.  gm1 sets the loop's crossover, so the pair takes
most of the supply current.  MN1 is a third of MN2's width
because its gate capacitance carries F's swing through the
tail into X, and MO copies that current into both Z outputs.
The unequal pair holds X 55 mV above Y, which draws no current} 1060 80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPD L=1.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=lpds lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=lpdg lab=dg}
C {devices/lab_pin.sym} 920 430 0 1 {name=lpdd lab=d1}
C {devices/lab_pin.sym} 920 400 0 1 {name=lpdb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPM L=1.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=lpms lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=lpmg lab=dg}
C {devices/lab_pin.sym} 920 630 0 1 {name=lpmd lab=g}
C {devices/lab_pin.sym} 920 600 0 1 {name=lpmb lab=VDD}
T {MPD, MPM: load mirror.  1.5 um long, so MPD stays
saturated with d1 lifted by MFD, and dg stays 0.13 V
above VSS at slow for MFDS} 1060 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MFD L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=lfdd lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=lfdg lab=d1}
C {devices/lab_pin.sym} 920 830 0 1 {name=lfds lab=dg}
C {devices/lab_pin.sym} 920 800 0 1 {name=lfdb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MFDS L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=lfsd lab=dg}
C {devices/lab_pin.sym} 880 1000 0 0 {name=lfsg lab=ICC}
C {devices/lab_pin.sym} 920 1030 0 1 {name=lfss lab=VSS}
C {devices/lab_pin.sym} 920 1000 0 1 {name=lfsb lab=VSS}
T {MFD, MFDS: MFD lifts d1 one VGS above the mirror gate,
so MN1's drain sits near MN2's (g) at every corner.  On
a plain diode d1 is 0.5 V under g at slow, and the pair's
output conductances differ enough to make a Y-to-X gain
error of 0.8 %.  4 uA puts the dg pole near 40 MHz} 1060 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MG L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=lgd lab=g}
C {devices/lab_pin.sym} 880 1200 0 0 {name=lgg lab=g}
C {devices/lab_pin.sym} 920 1230 0 1 {name=lgs lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=lgb lab=VSS}
T {MG: with MN2's output conductance it sets R_g.  2/1 um, not
1/1: on the extracted core the wiring at X, Z and the squarers
took the node loop to -28 deg at fast with 1/1; 2/1 spreads the
closed-loop poles apart and gives 54 deg there} 1060 1180 0 0 0.2 0.2 {}

T {---- Output device and Z copies ----} 1800 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MO L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=lod lab=od}
C {devices/lab_pin.sym} 1780 0 0 0 {name=log lab=g}
C {devices/lab_pin.sym} 1820 30 0 1 {name=los lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lob lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MOC L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=locd lab=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=locg lab=vbcn}
C {devices/lab_pin.sym} 1820 230 0 1 {name=locs lab=od}
C {devices/lab_pin.sym} 1820 200 0 1 {name=locb lab=VSS}
T {MO: output device, one unit at I_s = IS/4 (233 nA at code 7),
Vov 0.19 V, sigma(I)/I 2.40 % (2.64 % at ss).  L = 8 um trades
matching for the units' transit time, which delays the Z current
inside the node loop.  At 20 um the delay alone cost that loop
its margin; at 10 um it cost 8 degrees against 8 um} 1960 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MZP[3:0] L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=lzpd lab=zpd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=lzpg lab=g}
C {devices/lab_pin.sym} 1820 430 0 1 {name=lzps lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=lzpb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MZPC[3:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=lzqd lab=ZP}
C {devices/lab_pin.sym} 1780 600 0 0 {name=lzqg lab=vbcn}
C {devices/lab_pin.sym} 1820 630 0 1 {name=lzqs lab=zpd}
C {devices/lab_pin.sym} 1820 600 0 1 {name=lzqb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MZA[3:0] L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=lzad lab=zad}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lzag lab=g}
C {devices/lab_pin.sym} 1820 830 0 1 {name=lzas lab=VSS}
C {devices/lab_pin.sym} 1820 800 0 1 {name=lzab lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MZAC[3:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=lzbd lab=n}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=lzbg lab=vbcn}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=lzbs lab=zad}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=lzbb lab=VSS}
T {MZP, MZA: ZP copy and ZN's copy into n, four units each
of MO, 233 nA a unit, Vov 0.19 V, sigma(I)/I 2.40 % a unit
(2.64 % at ss)} 1960 580 0 0 0.2 0.2 {}
T {MOC, MZPC, MZAC: one 1/1 cascode a unit, so every unit
sees od on its drain whatever X, ZP or n do (ZP from 0.6 V
to 1.4 V)} 1960 780 0 0 0.2 0.2 {}

T {---- ZN inversion ----} 2700 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MID[3:0] L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=lidd lab=idd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lidg lab=n}
C {devices/lab_pin.sym} 2720 30 0 1 {name=lids lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=lidb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MIDC[3:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=liqd lab=n}
C {devices/lab_pin.sym} 2680 200 0 0 {name=liqg lab=vbcn}
C {devices/lab_pin.sym} 2720 230 0 1 {name=liqs lab=idd}
C {devices/lab_pin.sym} 2720 200 0 1 {name=liqb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=MIZ[3:0] L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=lizd lab=izd}
C {devices/lab_pin.sym} 2680 400 0 0 {name=lizg lab=n}
C {devices/lab_pin.sym} 2720 430 0 1 {name=lizs lab=VSS}
C {devices/lab_pin.sym} 2720 400 0 1 {name=lizb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MIZC[3:0] L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=liwd lab=ZN}
C {devices/lab_pin.sym} 2680 600 0 0 {name=liwg lab=vbcn}
C {devices/lab_pin.sym} 2720 630 0 1 {name=liws lab=izd}
C {devices/lab_pin.sym} 2720 600 0 1 {name=liwb lab=VSS}
T {MID, MIZ: n takes 2 IS from MS2 less IS - 4i from MZA, so
MID carries IS + 4i and MIZ copies it to ZN.  233 nA a unit,
Vov 0.19 V, sigma(I)/I 2.40 % a unit (2.64 % at ss).  L = 8 um
trades matching for the node's pole, 6.3 MHz against 1.7 MHz
with 0.5/20 units} 2860 180 0 0 0.2 0.2 {}
T {MIDC, MIZC: low-voltage cascodes at vbcn, so MID and
MIZ see the same drain voltage} 2860 580 0 0 0.2 0.2 {}

T {---- IS reference and pfet sources ----} 3600 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MR[3:0] L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lrs lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lrg lab=pg}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lrd lab=rd}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lrb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MRC[3:0] L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lrcs lab=rd}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lrcg lab=vbcp}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lrcd lab=IS}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lrcb lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MF L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=lfd lab=VDD}
C {devices/lab_pin.sym} 3580 400 0 0 {name=lfg lab=IS}
C {devices/lab_pin.sym} 3620 430 0 1 {name=lfs lab=pg}
C {devices/lab_pin.sym} 3620 400 0 1 {name=lfb lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MFS L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 1 {name=lfsd2 lab=pg}
C {devices/lab_pin.sym} 3580 600 0 0 {name=lfsg2 lab=ICC}
C {devices/lab_pin.sym} 3620 630 0 1 {name=lfss2 lab=VSS}
C {devices/lab_pin.sym} 3620 600 0 1 {name=lfsb2 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 800 0 0 {name=CIS model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 770 0 0 {name=lcisp lab=IS}
C {devices/lab_pin.sym} 3600 830 0 0 {name=lcism lab=VSS}
T {MR: IS reference, four units of 233 nA at code 7, Vov 0.40 V,
sigma(I)/I 0.66 % a unit (0.76 % at ss).  A 1/20 pfet needs 1.43 V
of gate drive at slow, so the units are not diode-connected: MF
follows IS down to pg, and IS sits one nfet VGS above pg (0.87 V
at slow), which keeps the bias cell's sink saturated} 3760 -20 0 0 0.2 0.2 {}
T {MFS: 5 uA for MF, so the pg pole stays near 12 MHz.
CIS: about 1 pF makes IS the dominant node of the reference
loop.  Without it the loop oscillates after a code step} 3760 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 1000 0 0 {name=MSX L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 970 0 1 {name=lsxs lab=VDD}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=lsxg lab=pg}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=lsxd lab=sxd}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=lsxb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MSXC L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1170 0 1 {name=lsys lab=sxd}
C {devices/lab_pin.sym} 3580 1200 0 0 {name=lsyg lab=vbcp}
C {devices/lab_pin.sym} 3620 1230 0 1 {name=lsyd lab=X}
C {devices/lab_pin.sym} 3620 1200 0 1 {name=lsyb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3600 1400 0 0 {name=MS2[7:0] L=20 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1370 0 1 {name=lsts lab=VDD}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=lstg lab=pg}
C {devices/lab_pin.sym} 3620 1430 0 1 {name=lstd lab=s2d}
C {devices/lab_pin.sym} 3620 1400 0 1 {name=lstb lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 3600 1600 0 0 {name=MS2C[7:0] L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1570 0 1 {name=lsus lab=s2d}
C {devices/lab_pin.sym} 3580 1600 0 0 {name=lsug lab=vbcp}
C {devices/lab_pin.sym} 3620 1630 0 1 {name=lsud lab=n}
C {devices/lab_pin.sym} 3620 1600 0 1 {name=lsub lab=VDD}
T {MSX: X source, one unit at IS/4; MS2: 2 IS into n, eight
units.  233 nA a unit, Vov 0.40 V, sigma(I)/I 0.66 % a unit
(0.76 % at ss)} 3760 1180 0 0 0.2 0.2 {}
T {MRC, MSXC, MS2C: one 8/0.5 cascode a unit, so every
unit's drain sits at rd.  With the cascodes on X the
conductance at X stays under 1.4 nS} 3760 1380 0 0 0.2 0.2 {}

T {---- Wire loads ----} 4500 -250 0 0 0.3 0.3 {}
C {devices/capa.sym} 4500 0 0 0 {name=CWY value=20f m=1}
C {devices/lab_pin.sym} 4500 -30 0 1 {name=lwyp lab=Y}
C {devices/lab_pin.sym} 4500 30 0 1 {name=lwym lab=VSS}
C {devices/capa.sym} 4500 150 0 0 {name=CWX value=20f m=1}
C {devices/lab_pin.sym} 4500 120 0 1 {name=lwxp lab=X}
C {devices/lab_pin.sym} 4500 180 0 1 {name=lwxm lab=VSS}
C {devices/capa.sym} 4500 300 0 0 {name=CWXF value=20f m=1}
C {devices/lab_pin.sym} 4500 270 0 1 {name=lwxfp lab=XF}
C {devices/lab_pin.sym} 4500 330 0 1 {name=lwxfm lab=VSS}
C {devices/capa.sym} 4500 450 0 0 {name=CWZP value=20f m=1}
C {devices/lab_pin.sym} 4500 420 0 1 {name=lwzpp lab=ZP}
C {devices/lab_pin.sym} 4500 480 0 1 {name=lwzpm lab=VSS}
C {devices/capa.sym} 4500 600 0 0 {name=CWZN value=20f m=1}
C {devices/lab_pin.sym} 4500 570 0 1 {name=lwznp lab=ZN}
C {devices/lab_pin.sym} 4500 630 0 1 {name=lwznm lab=VSS}
C {devices/capa.sym} 4500 750 0 0 {name=CWICC value=20f m=1}
C {devices/lab_pin.sym} 4500 720 0 1 {name=lwiccp lab=ICC}
C {devices/lab_pin.sym} 4500 780 0 1 {name=lwiccm lab=VSS}
C {devices/capa.sym} 4500 900 0 0 {name=CWIS value=20f m=1}
C {devices/lab_pin.sym} 4500 870 0 1 {name=lwisp lab=IS}
C {devices/lab_pin.sym} 4500 930 0 1 {name=lwism lab=VSS}
T {CWY to CWIS: wire-load estimate, 20 fF on each port net} 4600 -20 0 0 0.2 0.2 {}
