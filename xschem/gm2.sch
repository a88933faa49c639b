v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -560 0 0 0.4 0.4 {}
T {gm2.sch : non-inverting common-source second stage} 0 -530 0 0 0.4 0.4 {}
T {============================================================} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=O1}
C {opin.sym} -300 -310 0 0 {name=p4 lab=O2}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=IB_GM2}

T {input device, lvt in weak inversion for gm per current, L 0.5 for gain} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M8 W=80 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=O1}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=D8}

T {1:2 mirror, the gain of 2 makes Gm2 positive} 0 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M7 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=D8}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=D8}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M7A W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=O2}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=D8}
C {lab_pin.sym} 220 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M7B W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=O2}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=D8}
C {lab_pin.sym} 420 -200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -170 0 1 {name=l16 lab=VSS}

T {standing current into O2, 16x the reference: 80 uA headphone, 40 uA line} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l19 lab=IB_GM2}
C {lab_pin.sym} 220 -370 0 1 {name=l20 lab=IB_GM2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPS W=64 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l23 lab=IB_GM2}
C {lab_pin.sym} 420 -370 0 1 {name=l24 lab=O2}
