v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -760 0 0 0.4 0.4 {}
T {classab.sch : class-AB control with minimum selector} 0 -730 0 0 0.4 0.4 {}
T {============================================================} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -540 0 0 {name=p3 lab=O2}
C {iopin.sym} -300 -510 0 0 {name=p4 lab=GP}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=SNSP}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=SNSN}
C {iopin.sym} -300 -420 0 0 {name=p7 lab=IB_AB}

T {reference diode, 5 uA headphone, 1.25 uA line} 0 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=IB_AB}
C {lab_pin.sym} 20 -570 0 1 {name=l4 lab=IB_AB}

T {floating pair current, 8x: 40 uA headphone} 200 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MPT W=32 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -600 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l7 lab=IB_AB}
C {lab_pin.sym} 220 -570 0 1 {name=l8 lab=GP}

T {floating pair between GP and O2, its nmos held at VABN, its pmos steered by VCTL} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MABN W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=VABN}
C {lab_pin.sym} 220 -400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -370 0 1 {name=l12 lab=O2}
T {own well on GP, so no body effect at 1.62 V} 400 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MABP W=60 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l13 lab=GP}
C {lab_pin.sym} 420 -400 0 1 {name=l14 lab=GP}
C {lab_pin.sym} 380 -400 0 0 {name=l15 lab=VCTL}
C {lab_pin.sym} 420 -370 0 1 {name=l16 lab=O2}

T {VABN: output nmos replica under a pair replica, one reference current} 600 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MPV W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -630 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 -600 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l19 lab=IB_AB}
C {lab_pin.sym} 620 -570 0 1 {name=l20 lab=VABN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MDV1 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=VABN}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=VABN}
C {lab_pin.sym} 620 -400 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -370 0 1 {name=l24 lab=NV}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MDV2 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=NV}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=NV}
C {lab_pin.sym} 620 -200 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=VSS}

T {minimum selector: pmos sense current into an output-nmos replica, stacked on the nmos sense replica} 0 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MDP W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=SNSP}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=SNSP}
C {lab_pin.sym} 20 -200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -170 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MS2 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -230 0 1 {name=l33 lab=STK}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=SNSP}
C {lab_pin.sym} 220 -200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -170 0 1 {name=l36 lab=SNSN}

T {regulating amplifier: selected current against the reference at VCTL} 800 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=MRD W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 -600 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l39 lab=STK}
C {lab_pin.sym} 820 -570 0 1 {name=l40 lab=STK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MRM W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 -600 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l43 lab=STK}
C {lab_pin.sym} 1020 -570 0 1 {name=l44 lab=VCTL}
T {reference, 0.28x the pin current} 1200 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MPR W=0.8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -630 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 -600 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l47 lab=IB_AB}
C {lab_pin.sym} 1220 -570 0 1 {name=l48 lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNR W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 1 {name=l49 lab=NR}
C {lab_pin.sym} 1180 -400 0 0 {name=l50 lab=NR}
C {lab_pin.sym} 1220 -400 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 -370 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MNM W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -430 0 1 {name=l53 lab=VCTL}
C {lab_pin.sym} 980 -400 0 0 {name=l54 lab=NR}
C {lab_pin.sym} 1020 -400 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 -370 0 1 {name=l56 lab=VSS}
T {loop compensation, 0.8 pF} 800 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CAB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l57 lab=VCTL}
C {lab_pin.sym} 800 -170 0 1 {name=l58 lab=VSS}
