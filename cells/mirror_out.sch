v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
mirror_out.sch -- squarer B's folded output onto FO
----------------------------------------------------------------} -40 -700 0 0 0.3 0.3 {}
T {Each squarer sources PCU - I1 - I2 (2 to 6 uA): squarer A into FO, squarer B into INB.  CB sinks B's
share from FO, so FO sinks (I1 + I2) of A minus (I1 + I2) of B with only a few uA standing on it.} -40 -560 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -440 0 0 {name=p3 lab=INB}
C {devices/iopin.sym} -600 -410 0 0 {name=p4 lab=FO}
C {devices/iopin.sym} -600 -380 0 0 {name=p5 lab=IO}
T {cascode bias} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=BNO L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=IO}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=IO}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=VSS}
T {BNO: IO diode, sets the cascode gates near 0.9 V.
2 uA of IO would do} 110 -260 0 0 0.2 0.2 {}
T {mirror} 0 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=DB[1:0] L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l5 lab=DB0}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l7 lab=INB}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l8 lab=VSS}
T {DB: INB diode, 2 units; INB sits near 0.75 V like FO} 110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=DBK L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 lab=INB}
C {devices/lab_pin.sym} 20 110 0 1 {name=l10 lab=DB0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l11 lab=IO}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 lab=DB0}
T {DBK, CBK: cascodes, DB and CB at one drain voltage} 110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=CB[1:0] L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=CO0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=INB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {CB: copy of DB, sinks B's share from FO} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=CBK L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=FO}
C {devices/lab_pin.sym} 20 350 0 1 {name=l18 lab=CO0}
C {devices/lab_pin.sym} -20 320 0 0 {name=l19 lab=IO}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=CO0}
T {wire-load estimate} 900 -340 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 -250 0 0 {name=CW1 value=20f m=1}
C {devices/lab_pin.sym} 900 -280 0 0 {name=l21 lab=INB}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 1020 -250 0 0 {name=CW2 value=20f m=1}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l23 lab=FO}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l24 lab=VSS}
C {devices/capa.sym} 1140 -250 0 0 {name=CW3 value=10f m=1}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l25 lab=IO}
C {devices/lab_pin.sym} 1140 -220 0 0 {name=l26 lab=VSS}
