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

T {input device, pfet_01v8 at L 0.15: 0.7 to 0.9 V of Vsg puts O1 where gm1's cascodes keep their headroom} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 W=40 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=O1}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=D8}

T {1:4 mirror: Gm2 positive with a fifth of the stage current in the M8 branch; small gates keep the D8 pole far above the loop} 0 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M7 W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=D8}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=D8}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M7A W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l9 lab=O2}
C {lab_pin.sym} 220 -200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=D8}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M7B W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=O2}
C {lab_pin.sym} 420 -200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l15 lab=D8}
C {lab_pin.sym} 420 -170 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M7C W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=O2}
C {lab_pin.sym} 620 -200 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=D8}
C {lab_pin.sym} 620 -170 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M7D W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=O2}
C {lab_pin.sym} 820 -200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 780 -200 0 0 {name=l23 lab=D8}
C {lab_pin.sym} 820 -170 0 1 {name=l24 lab=VSS}

T {standing current into O2, 24x the reference: 120 uA headphone, 60 uA line} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l27 lab=IB_GM2}
C {lab_pin.sym} 220 -370 0 1 {name=l28 lab=IB_GM2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPS W=96 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l31 lab=IB_GM2}
C {lab_pin.sym} 420 -370 0 1 {name=l32 lab=O2}
