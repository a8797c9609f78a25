v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
mirror_out.sch -- squarer B's folded output onto FO
---------------------------------------------------------------------------} -600 -700 0 0 0.3 0.3 {}
T {Each squarer sources PCU - I1 - I2 (about 8 uA at code 7): squarer A into FO, squarer B into INB.  CB sinks B's
share from FO, so FO carries (I1 + I2) of A less (I1 + I2) of B with only the fold mismatch standing on it.} -600 -560 0 0 0.25 0.25 {}
T {---- Ports ----} -600 -340 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -290 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -230 0 0 {name=p3 lab=INB}
C {devices/iopin.sym} -600 -200 0 0 {name=p4 lab=FO}
C {devices/ipin.sym} -600 -170 0 0 {name=p5 lab=IO}
T {---- Cascode bias ----} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=BNO L=10 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=IO}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=IO}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {BNO: IO diode at 12 uA; the cascode gates sit one VGS
above the mirror's drains, 0.45 V at tt} 110 -260 0 0 0.2 0.2 {}
T {---- Mirror ----} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=DB L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l5 lab=DB0}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l8 lab=VSS}
T {DB, DBU: INB diode, 4 units at 2.1 uA (code 7), Vov 0.2 V;
1.92 % a unit (2.16 % ss).  Short enough for a 100 MHz pole} 1010 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -130 0 0 {name=DBU[2:0] L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l9 lab=DB0}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l11 lab=INB}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -10 0 0 {name=DBK L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l13 lab=INB}
C {devices/lab_pin.sym} 920 20 0 1 {name=l14 lab=DB0}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l15 lab=IO}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l16 lab=VSS}
T {DBK, CBK: cascodes, DB and CB at one drain voltage} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 110 0 0 {name=CB L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 80 0 1 {name=l17 lab=CO0}
C {devices/lab_pin.sym} 920 140 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 880 110 0 0 {name=l19 lab=INB}
C {devices/lab_pin.sym} 920 110 0 1 {name=l20 lab=VSS}
T {CB, CBU: copy of DB, sinks B's share from FO} 1010 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 230 0 0 {name=CBU[2:0] L=3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 200 0 1 {name=l21 lab=CO0}
C {devices/lab_pin.sym} 920 260 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 880 230 0 0 {name=l23 lab=INB}
C {devices/lab_pin.sym} 920 230 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=CBK L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l25 lab=FO}
C {devices/lab_pin.sym} 920 380 0 1 {name=l26 lab=CO0}
C {devices/lab_pin.sym} 880 350 0 0 {name=l27 lab=IO}
C {devices/lab_pin.sym} 920 350 0 1 {name=l28 lab=VSS}
T {---- Wire-load estimate ----} 1800 -340 0 0 0.3 0.3 {}
C {devices/capa.sym} 1800 -250 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 1800 -280 0 0 {name=l29 lab=INB}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 1800 -130 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 1800 -160 0 0 {name=l31 lab=FO}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 1800 -10 0 0 {name=CW3 value=10f m=1}
C {devices/lab_pin.sym} 1800 -40 0 0 {name=l33 lab=IO}
C {devices/lab_pin.sym} 1800 20 0 0 {name=l34 lab=VSS}
