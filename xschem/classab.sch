v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -1360 0 0 0.4 0.4 {}
T {classab.sch : folded-mesh class-AB control with minimum selector} 0 -1330 0 0 0.4 0.4 {}
T {============================================================} 0 -1300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -1170 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -1140 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -1110 0 0 {name=p3 lab=O2}
C {iopin.sym} -300 -1080 0 0 {name=p4 lab=GP}
C {iopin.sym} -300 -1050 0 0 {name=p5 lab=SNSP}
C {iopin.sym} -300 -1020 0 0 {name=p6 lab=SNSN}
C {iopin.sym} -300 -990 0 0 {name=p7 lab=IB_AB}
C {iopin.sym} -300 -960 0 0 {name=p8 lab=CASN}
C {iopin.sym} -300 -930 0 0 {name=p9 lab=CASP}
T {PMOS bias, one 16/1 unit per 5 uA headphone, 1.25 uA line} 0 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MPD W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -1030 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 lab=IB_AB}
C {lab_pin.sym} 20 -1000 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -970 0 1 {name=l4 lab=IB_AB}
T {MPD: reference diode, low density for 0.1 V of Vdsat} -20 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1000 0 0 {name=MPT W=256 L=1 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -1030 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -1000 0 0 {name=l6 lab=IB_AB}
C {lab_pin.sym} 420 -1000 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -970 0 1 {name=l8 lab=GY}
T {MPT: 16 units: 40 uA pair, 40 uA level shift} 380 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1000 0 0 {name=MBC W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -1030 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l10 lab=IB_AB}
C {lab_pin.sym} 1220 -1000 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1220 -970 0 1 {name=l12 lab=CASN}
T {MBC: NMOS cascode reference in gm3, 5 uA} 1180 -1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1000 0 0 {name=MPR W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -1030 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1580 -1000 0 0 {name=l14 lab=IB_AB}
C {lab_pin.sym} 1620 -1000 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1620 -970 0 1 {name=l16 lab=NB}
T {MPR: feeds the NMOS bias diode, 5 uA} 1580 -1075 0 0 0.2 0.2 {}
T {NMOS bias, one 20/2 unit per 5 uA} 0 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNR W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -730 0 1 {name=l17 lab=NB}
C {lab_pin.sym} -20 -700 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 -700 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -670 0 1 {name=l20 lab=VSS}
T {MNR: diode, L of 2 so that the copies hold their ratio from 0.3 to 1.5 V} -20 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MSK W=160 L=2 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -730 0 1 {name=l21 lab=GP}
C {lab_pin.sym} 380 -700 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 420 -700 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -670 0 1 {name=l24 lab=VSS}
T {MSK: 8 units: level shift current, GP at 0.33 V at full drive} 380 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MBP W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -730 0 1 {name=l25 lab=CASP}
C {lab_pin.sym} 1180 -700 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1220 -700 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 -670 0 1 {name=l28 lab=VSS}
T {MBP: PMOS cascode reference in gm3, 5 uA} 1180 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=MNM W=9 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -730 0 1 {name=l29 lab=VCTL}
C {lab_pin.sym} 1580 -700 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1620 -700 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 -670 0 1 {name=l32 lab=VSS}
T {MNM: 0.45 unit: 2.25 uA reference, for the 10 nF loop margin} 1580 -775 0 0 0.2 0.2 {}
T {floating pair between GY and GN (O2); GP one PMOS diode below GY} 0 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MABN W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l33 lab=GY}
C {lab_pin.sym} -20 -400 0 0 {name=l34 lab=VABN}
C {lab_pin.sym} 20 -400 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l36 lab=O2}
T {MABN: 20 uA at 2 uA/um; density of MRN2} -20 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MABP W=86 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l37 lab=GY}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=VABP}
C {lab_pin.sym} 420 -400 0 1 {name=l39 lab=GY}
C {lab_pin.sym} 420 -370 0 1 {name=l40 lab=O2}
T {MABP: own well; 20 uA at the density of MD; L of 0.5 halves the drain-voltage error against MD} 380 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MD W=172 L=0.5 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l41 lab=GY}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=GP}
C {lab_pin.sym} 820 -400 0 1 {name=l43 lab=GY}
C {lab_pin.sym} 820 -370 0 1 {name=l44 lab=GP}
T {MD: 40 uA; lets GP sit below GN at full drive; its gate sits between GY and GP} 780 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=CLS1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l45 lab=GY}
C {lab_pin.sym} 1200 -370 0 1 {name=l46 lab=GP}
T {CLS1: bypass of MD, with CLS2 3.6 pF against 1.3 pF on GP} 1180 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CLS2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l47 lab=GY}
C {lab_pin.sym} 1500 -370 0 1 {name=l48 lab=GP}
T {CLS2: second half of the bypass} 1480 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=COY model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 1 {name=l49 lab=GY}
C {lab_pin.sym} 1800 -370 0 1 {name=l50 lab=O2}
T {COY: 1.8 pF: GY follows O2 above the pair's own bandwidth} 1780 -475 0 0 0.2 0.2 {}
T {translinear stacks, both fed with the regulated current} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MRN1 W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l51 lab=NV}
C {lab_pin.sym} -20 -100 0 0 {name=l52 lab=NV}
C {lab_pin.sym} 20 -100 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l54 lab=VSS}
T {MRN1: one whole NMOS unit, 1/20 of the array} -20 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MRN2 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l55 lab=VABN}
C {lab_pin.sym} 380 -100 0 0 {name=l56 lab=VABN}
C {lab_pin.sym} 420 -100 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 420 -70 0 1 {name=l58 lab=NV}
T {MRN2: replica of MABN} 380 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MRP W=128 L=0.15 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -130 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l60 lab=VABP}
C {lab_pin.sym} 820 -100 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l62 lab=VABP}
T {MRP: 16 fingers of the PMOS array, 1/5; wide so VABP stays fast at nA} 780 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MCT1 W=96 L=1 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l64 lab=VCTL}
C {lab_pin.sym} 1220 -100 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l66 lab=VABN}
T {MCT1: control current to the NMOS stack; W/L of 96 for 50 mV of headroom at ss, -20 C, 1.62 V with low resistors, where VABN sits 0.16 V below VDD} 1180 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=MCT2 W=96 L=1 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -130 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l68 lab=VCTL}
C {lab_pin.sym} 1620 -100 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1620 -70 0 1 {name=l70 lab=CTLN}
T {MCT2: copy of MCT1 for the PMOS stack, same L} 1580 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MCD W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -130 0 1 {name=l71 lab=CTLN}
C {lab_pin.sym} 1980 -100 0 0 {name=l72 lab=CTLN}
C {lab_pin.sym} 2020 -100 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 -70 0 1 {name=l74 lab=VSS}
T {MCD: diode of the control copy} 1980 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MCM W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -130 0 1 {name=l75 lab=VABP}
C {lab_pin.sym} 2380 -100 0 0 {name=l76 lab=CTLN}
C {lab_pin.sym} 2420 -100 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2420 -70 0 1 {name=l78 lab=VSS}
T {MCM: pulls the PMOS stack with the same current as the NMOS stack} 2380 -175 0 0 0.2 0.2 {}
T {sense currents: NMOS 1/40 and PMOS 1/100 of the arrays; minimum selector stack} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MDN W=40 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l80 lab=SNSN}
C {lab_pin.sym} 20 200 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l82 lab=SNSN}
T {MDN: NMOS sense load; wide for a low VSG, so MCN stays saturated} -20 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MCY W=16 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l84 lab=SNSN}
C {lab_pin.sym} 420 200 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l86 lab=VN}
T {MCY: 0.4 copy: NMOS sense at the 1/100 scale} 380 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MDN2 W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l87 lab=VN}
C {lab_pin.sym} 780 200 0 0 {name=l88 lab=VN}
C {lab_pin.sym} 820 200 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l90 lab=VSS}
T {MDN2: diode of the NMOS side, as MS1} 780 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MDP W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l91 lab=SNSP}
C {lab_pin.sym} 1180 200 0 0 {name=l92 lab=SNSP}
C {lab_pin.sym} 1220 200 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1220 230 0 1 {name=l94 lab=VSS}
T {MDP: diode of the PMOS side, as MS2} 1180 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MS1 W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 170 0 1 {name=l95 lab=MID}
C {lab_pin.sym} 1580 200 0 0 {name=l96 lab=VN}
C {lab_pin.sym} 1620 200 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1620 230 0 1 {name=l98 lab=VSS}
T {MS1: selector, NMOS side} 1580 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MS2 W=16 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 1 {name=l99 lab=STK}
C {lab_pin.sym} 1980 200 0 0 {name=l100 lab=SNSP}
C {lab_pin.sym} 2020 200 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2020 230 0 1 {name=l102 lab=MID}
T {MS2: selector, PMOS side; STK is the loop break} 1980 125 0 0 0.2 0.2 {}
T {regulating amplifier: selected current against 2.5 uA at VCTL} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MRD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l104 lab=STK}
C {lab_pin.sym} 20 500 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l106 lab=STK}
T {MRD: selector load; L of 1 as MRM} -20 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MRM W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l108 lab=STK}
C {lab_pin.sym} 420 500 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 420 530 0 1 {name=l110 lab=VCTL}
T {MRM: copy against MNM; L of 1 keeps it saturated under the smaller Vsg of MCT at ff, 85 C} 380 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CAB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 800 530 0 1 {name=l112 lab=VCTL}
T {CAB: 1.8 pF dominant pole, to VDD for supply rejection} 780 425 0 0 0.2 0.2 {}
