v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -560 0 0 0.4 0.4 {}
T {gm3.sch : output unit array with sense replicas} 0 -530 0 0 0.4 0.4 {}
T {============================================================} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=GP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=GN}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=OUT}
C {opin.sym} -300 -250 0 0 {name=p6 lab=SNSP}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=SNSN}

T {20 pmos units, 640 um in all: 15.6 mA with 0.31 V across at 1.62 V} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP[19:0] W=32 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=GP}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=OUT}

T {20 nmos units, 240 um in all} 0 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN[19:0] W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}

T {sense replicas, 1/100 of each array} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPS W=6.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l11 lab=GP}
C {lab_pin.sym} 220 -370 0 1 {name=l12 lab=SNSP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNS W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=SNSN}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 220 -200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l16 lab=VSS}
