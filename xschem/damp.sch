v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
damp.sch : switched damping network of piccolo-drive
============================================================================} -900 -1400 0 0 0.3 0.3 {}
T {Ports} -900 -1200 0 0 0.3 0.3 {}
T {Reference} -520 -1200 0 0 0.3 0.3 {}
T {Notes} -900 -500 0 0 0.3 0.3 {}
T {Every mirror is pfet_01v8_lvt with W of 1 um or more. At W = 0.42 um
the ratio to MREF moves by 22 % over the corners, against 2 to 4 % here.
Return mirrors repeat their leg device with mult = 5, so both sit in one
model bin and the return tracks MD within about 3 %.} -900 -460 0 0 0.2 0.2 {}
T {The coupling switches are lvt. At O2 = 0.75 V, 1.62 V and ss -20 C a plain
nfet_01v8 of W = 10 um gives 1.8 kohm against 0.78 kohm for the lvt at L = 0.5,
and a plain pfet with its gate at VSS does not conduct at the O2 level.} -900 -340 0 0 0.2 0.2 {}
T {CD bottom plate (c1, met3) goes to G_k, so its substrate capacitance
lands on the gate node and not on O2.} -900 -240 0 0 0.2 0.2 {}

C {devices/iopin.sym} -880 -1120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -1080 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -880 -1040 0 0 {name=p3 lab=O2}
C {devices/ipin.sym} -880 -1000 0 0 {name=p4 lab=SEG0}
C {devices/ipin.sym} -880 -960 0 0 {name=p5 lab=SEG1}
C {devices/ipin.sym} -880 -920 0 0 {name=p6 lab=SEG2}
C {devices/ipin.sym} -880 -880 0 0 {name=p7 lab=SEG3}
C {devices/ipin.sym} -880 -840 0 0 {name=p8 lab=SEG_B0}
C {devices/ipin.sym} -880 -800 0 0 {name=p9 lab=SEG_B1}
C {devices/ipin.sym} -880 -760 0 0 {name=p10 lab=SEG_B2}
C {devices/ipin.sym} -880 -720 0 0 {name=p11 lab=SEG_B3}
C {devices/iopin.sym} -880 -600 0 0 {name=p14 lab=IB_DAMP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -1100 0 0 {name=MREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -1130 0 1 {name=lMREFs lab=VDD}
C {devices/lab_pin.sym} -460 -1100 0 0 {name=lMREFg lab=IB_DAMP}
C {devices/lab_pin.sym} -420 -1070 0 1 {name=lMREFd lab=IB_DAMP}
C {devices/lab_pin.sym} -420 -1100 0 1 {name=lMREFb lab=VDD}
T {diode for the 5 uA that the bias cell sinks,
Vsg 0.66 V at tt, 0.81 V at ss -20 C} -520 -1020 0 0 0.2 0.2 {}

T {Class 0 : 50 uS} 0 -1200 0 0 0.3 0.3 {}
T {leg 0.37 uA, return 5 x leg} 0 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MLA0 W=1.5 L=4.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=lMLA0s lab=VDD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=lMLA0g lab=IB_DAMP}
C {devices/lab_pin.sym} 20 -970 0 1 {name=lMLA0d lab=G0}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=lMLA0b lab=VDD}


C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=MPA0 W=1.5 L=4.46 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=lMPA0s lab=RS0}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=lMPA0g lab=IB_DAMP}
C {devices/lab_pin.sym} 620 -970 0 1 {name=lMPA0d lab=O2}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=lMPA0b lab=VDD}






C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MR0 W=3.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=lMR0d lab=G0}
C {devices/lab_pin.sym} -20 -160 0 0 {name=lMR0g lab=G0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lMR0s lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=lMR0b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MD0 W=3.7 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=lMD0d lab=O2}
C {devices/lab_pin.sym} 280 -160 0 0 {name=lMD0g lab=G0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=lMD0s lab=MDS0}
C {devices/lab_pin.sym} 320 -160 0 1 {name=lMD0b lab=VSS}

T {MR0 0.37 uA at 0.1 uA per square, weak
inversion. MD0 = 5 x MR0, 1.9 uA. G0 stays
biased while the class is off.} 760 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MTN0 W=24 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=lMTN0d lab=CPL0}
C {devices/lab_pin.sym} -20 20 0 0 {name=lMTN0g lab=SEG0}
C {devices/lab_pin.sym} 20 50 0 1 {name=lMTN0s lab=O2}
C {devices/lab_pin.sym} 20 20 0 1 {name=lMTN0b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 20 0 0 {name=MTP0 W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 1 {name=lMTP0s lab=O2}
C {devices/lab_pin.sym} 280 20 0 0 {name=lMTP0g lab=SEG_B0}
C {devices/lab_pin.sym} 320 50 0 1 {name=lMTP0d lab=CPL0}
C {devices/lab_pin.sym} 320 20 0 1 {name=lMTP0b lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 20 0 0 {name=CD0 model=cap_mim_m3_1 W=28.9 L=28.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -10 0 1 {name=lCD0t lab=CPL0}
C {devices/lab_pin.sym} 600 50 0 1 {name=lCD0b lab=G0}
T {TG 330 ohm at ss -20 C, 1.62 V, O2 0.75 V
(limit 500). CD0 3.4 pF in two plates of
30 um or less.} 760 0 0 0 0.2 0.2 {}

T {Class 1 : 16 uS} 1500 -1200 0 0 0.3 0.3 {}
T {leg 0.12 uA, return 5 x leg} 1500 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1000 0 0 {name=MLA1 W=1.5 L=12.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=lMLA1s lab=VDD}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=lMLA1g lab=IB_DAMP}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=lMLA1d lab=G1}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=lMLA1b lab=VDD}


C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1000 0 0 {name=MPA1 W=1.5 L=12.36 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=lMPA1s lab=RS1}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=lMPA1g lab=IB_DAMP}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=lMPA1d lab=O2}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=lMPA1b lab=VDD}






C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MR1 W=1.18 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=lMR1d lab=G1}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=lMR1g lab=G1}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=lMR1s lab=VSS}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=lMR1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MD1 W=1.18 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=lMD1d lab=O2}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=lMD1g lab=G1}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=lMD1s lab=MDS1}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=lMD1b lab=VSS}

T {same density as MR0,
W scaled by 1 / sqrt(10)} 2260 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 20 0 0 {name=MTN1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=lMTN1d lab=CPL1}
C {devices/lab_pin.sym} 1480 20 0 0 {name=lMTN1g lab=SEG1}
C {devices/lab_pin.sym} 1520 50 0 1 {name=lMTN1s lab=O2}
C {devices/lab_pin.sym} 1520 20 0 1 {name=lMTN1b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 20 0 0 {name=MTP1 W=2.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=lMTP1s lab=O2}
C {devices/lab_pin.sym} 1780 20 0 0 {name=lMTP1g lab=SEG_B1}
C {devices/lab_pin.sym} 1820 50 0 1 {name=lMTP1d lab=CPL1}
C {devices/lab_pin.sym} 1820 20 0 1 {name=lMTP1b lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 20 0 0 {name=CD1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -10 0 1 {name=lCD1t lab=CPL1}
C {devices/lab_pin.sym} 2100 50 0 1 {name=lCD1b lab=G1}
T {TG 1.0 kohm worst (limit 1.56 k).
CD1 1.07 pF} 2260 0 0 0 0.2 0.2 {}

T {Class 2 : 5 uS} 3000 -1200 0 0 0.3 0.3 {}
T {leg 39 nA, two devices in series} 3000 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1000 0 0 {name=MLA2_1 W=1 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=lMLA2_1s lab=VDD}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=lMLA2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=lMLA2_1d lab=LEG2_S1}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=lMLA2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -880 0 0 {name=MLA2_2 W=1 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -910 0 1 {name=lMLA2_2s lab=LEG2_S1}
C {devices/lab_pin.sym} 2980 -880 0 0 {name=lMLA2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3020 -850 0 1 {name=lMLA2_2d lab=G2}
C {devices/lab_pin.sym} 3020 -880 0 1 {name=lMLA2_2b lab=VDD}


C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1000 0 0 {name=MPA2_1 W=1 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1030 0 1 {name=lMPA2_1s lab=RS2}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=lMPA2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3620 -970 0 1 {name=lMPA2_1d lab=RET2_S1}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=lMPA2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -880 0 0 {name=MPA2_2 W=1 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -910 0 1 {name=lMPA2_2s lab=RET2_S1}
C {devices/lab_pin.sym} 3580 -880 0 0 {name=lMPA2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3620 -850 0 1 {name=lMPA2_2d lab=O2}
C {devices/lab_pin.sym} 3620 -880 0 1 {name=lMPA2_2b lab=VDD}






C {sky130_fd_pr/nfet_01v8.sym} 3000 -160 0 0 {name=MR2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 0 1 {name=lMR2d lab=G2}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=lMR2g lab=G2}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=lMR2s lab=VSS}
C {devices/lab_pin.sym} 3020 -160 0 1 {name=lMR2b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3300 -160 0 0 {name=MD2 W=0.42 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=lMD2d lab=O2}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=lMD2g lab=G2}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=lMD2s lab=MDS2}
C {devices/lab_pin.sym} 3320 -160 0 1 {name=lMD2b lab=VSS}

T {minimum W, gm/Id near 21} 3760 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 20 0 0 {name=MTN2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -10 0 1 {name=lMTN2d lab=CPL2}
C {devices/lab_pin.sym} 2980 20 0 0 {name=lMTN2g lab=SEG2}
C {devices/lab_pin.sym} 3020 50 0 1 {name=lMTN2s lab=O2}
C {devices/lab_pin.sym} 3020 20 0 1 {name=lMTN2b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 20 0 0 {name=MTP2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -10 0 1 {name=lMTP2s lab=O2}
C {devices/lab_pin.sym} 3280 20 0 0 {name=lMTP2g lab=SEG_B2}
C {devices/lab_pin.sym} 3320 50 0 1 {name=lMTP2d lab=CPL2}
C {devices/lab_pin.sym} 3320 20 0 1 {name=lMTP2b lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 20 0 0 {name=CD2 model=cap_mim_m3_1 W=12.8 L=12.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -10 0 1 {name=lCD2t lab=CPL2}
C {devices/lab_pin.sym} 3600 50 0 1 {name=lCD2b lab=G2}
T {TG 3.0 kohm worst (limit 5 k).
CD2 0.34 pF} 3760 0 0 0 0.2 0.2 {}

T {Class 3 : 1.6 uS} 4500 -1200 0 0 0.3 0.3 {}
T {leg 13 nA, four devices in series} 4500 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -1000 0 0 {name=MLA3_1 W=1 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -1030 0 1 {name=lMLA3_1s lab=VDD}
C {devices/lab_pin.sym} 4480 -1000 0 0 {name=lMLA3_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 4520 -970 0 1 {name=lMLA3_1d lab=LEG3_S1}
C {devices/lab_pin.sym} 4520 -1000 0 1 {name=lMLA3_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -880 0 0 {name=MLA3_2 W=1 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -910 0 1 {name=lMLA3_2s lab=LEG3_S1}
C {devices/lab_pin.sym} 4480 -880 0 0 {name=lMLA3_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 4520 -850 0 1 {name=lMLA3_2d lab=LEG3_S2}
C {devices/lab_pin.sym} 4520 -880 0 1 {name=lMLA3_2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -760 0 0 {name=MLA3_3 W=1 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -790 0 1 {name=lMLA3_3s lab=LEG3_S2}
C {devices/lab_pin.sym} 4480 -760 0 0 {name=lMLA3_3g lab=IB_DAMP}
C {devices/lab_pin.sym} 4520 -730 0 1 {name=lMLA3_3d lab=LEG3_S3}
C {devices/lab_pin.sym} 4520 -760 0 1 {name=lMLA3_3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -640 0 0 {name=MLA3_4 W=1 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -670 0 1 {name=lMLA3_4s lab=LEG3_S3}
C {devices/lab_pin.sym} 4480 -640 0 0 {name=lMLA3_4g lab=IB_DAMP}
C {devices/lab_pin.sym} 4520 -610 0 1 {name=lMLA3_4d lab=G3}
C {devices/lab_pin.sym} 4520 -640 0 1 {name=lMLA3_4b lab=VDD}


C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -1000 0 0 {name=MPA3_1 W=1 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -1030 0 1 {name=lMPA3_1s lab=RS3}
C {devices/lab_pin.sym} 5080 -1000 0 0 {name=lMPA3_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 5120 -970 0 1 {name=lMPA3_1d lab=RET3_S1}
C {devices/lab_pin.sym} 5120 -1000 0 1 {name=lMPA3_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -880 0 0 {name=MPA3_2 W=1 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -910 0 1 {name=lMPA3_2s lab=RET3_S1}
C {devices/lab_pin.sym} 5080 -880 0 0 {name=lMPA3_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 5120 -850 0 1 {name=lMPA3_2d lab=RET3_S2}
C {devices/lab_pin.sym} 5120 -880 0 1 {name=lMPA3_2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -760 0 0 {name=MPA3_3 W=1 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -790 0 1 {name=lMPA3_3s lab=RET3_S2}
C {devices/lab_pin.sym} 5080 -760 0 0 {name=lMPA3_3g lab=IB_DAMP}
C {devices/lab_pin.sym} 5120 -730 0 1 {name=lMPA3_3d lab=RET3_S3}
C {devices/lab_pin.sym} 5120 -760 0 1 {name=lMPA3_3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -640 0 0 {name=MPA3_4 W=1 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -670 0 1 {name=lMPA3_4s lab=RET3_S3}
C {devices/lab_pin.sym} 5080 -640 0 0 {name=lMPA3_4g lab=IB_DAMP}
C {devices/lab_pin.sym} 5120 -610 0 1 {name=lMPA3_4d lab=O2}
C {devices/lab_pin.sym} 5120 -640 0 1 {name=lMPA3_4b lab=VDD}






C {sky130_fd_pr/nfet_01v8.sym} 4500 -160 0 0 {name=MR3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -190 0 1 {name=lMR3d lab=G3}
C {devices/lab_pin.sym} 4480 -160 0 0 {name=lMR3g lab=G3}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=lMR3s lab=VSS}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=lMR3b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 4800 -160 0 0 {name=MD3 W=0.42 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -190 0 1 {name=lMD3d lab=O2}
C {devices/lab_pin.sym} 4780 -160 0 0 {name=lMD3g lab=G3}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=lMD3s lab=MDS3}
C {devices/lab_pin.sym} 4820 -160 0 1 {name=lMD3b lab=VSS}

T {minimum W, weak inversion
(gm/Id near 22)} 5260 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 20 0 0 {name=MTN3 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 -10 0 1 {name=lMTN3d lab=CPL3}
C {devices/lab_pin.sym} 4480 20 0 0 {name=lMTN3g lab=SEG3}
C {devices/lab_pin.sym} 4520 50 0 1 {name=lMTN3s lab=O2}
C {devices/lab_pin.sym} 4520 20 0 1 {name=lMTN3b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 20 0 0 {name=MTP3 W=0.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -10 0 1 {name=lMTP3s lab=O2}
C {devices/lab_pin.sym} 4780 20 0 0 {name=lMTP3g lab=SEG_B3}
C {devices/lab_pin.sym} 4820 50 0 1 {name=lMTP3d lab=CPL3}
C {devices/lab_pin.sym} 4820 20 0 1 {name=lMTP3b lab=VDD}

C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 20 0 0 {name=CD3 model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 -10 0 1 {name=lCD3t lab=CPL3}
C {devices/lab_pin.sym} 5100 50 0 1 {name=lCD3b lab=G3}
T {TG 6.8 kohm worst (limit 15.6 k).
CD3 0.11 pF} 5260 0 0 0 0.2 0.2 {}


C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MDS0 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMDS0d lab=MDS0}
C {devices/lab_pin.sym} -20 -340 0 0 {name=lMDS0g lab=SEG0}
C {devices/lab_pin.sym} 20 -310 0 1 {name=lMDS0s lab=VSS}
C {devices/lab_pin.sym} 20 -340 0 1 {name=lMDS0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=MRS0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=lMRS0s lab=VDD}
C {devices/lab_pin.sym} 580 -340 0 0 {name=lMRS0g lab=SEG_B0}
C {devices/lab_pin.sym} 620 -310 0 1 {name=lMRS0d lab=RS0}
C {devices/lab_pin.sym} 620 -340 0 1 {name=lMRS0b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MKN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMKN0d lab=CPL0}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMKN0g lab=SEG_B0}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMKN0s lab=O2F}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMKN0b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MKP0 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=lMKP0s lab=O2F}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMKP0g lab=SEG0}
C {devices/lab_pin.sym} 320 230 0 1 {name=lMKP0d lab=CPL0}
C {devices/lab_pin.sym} 320 200 0 1 {name=lMKP0b lab=VDD}
T {MDS0 and MRS0 switch MD0 and its return at their sources, so that the
drains stay at O2 while the class is off. MDS0 is 4 um wide, because its
resistance degenerates MD0: 100 ohm takes 1 % from GmD.} 760 -400 0 0 0.2 0.2 {}
T {MKN0 and MKP0 hold CPL0 at O2F while the class is off, so that CD0
keeps the charge that it has at O2 and G0. Minimum devices: they carry
only the plates' charging current, which the follower's 0.3 uA limits.} 760 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=MDS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=lMDS1d lab=MDS1}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=lMDS1g lab=SEG1}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=lMDS1s lab=VSS}
C {devices/lab_pin.sym} 1520 -340 0 1 {name=lMDS1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=MRS1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=lMRS1s lab=VDD}
C {devices/lab_pin.sym} 2080 -340 0 0 {name=lMRS1g lab=SEG_B1}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=lMRS1d lab=RS1}
C {devices/lab_pin.sym} 2120 -340 0 1 {name=lMRS1b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MKN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=lMKN1d lab=CPL1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=lMKN1g lab=SEG_B1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=lMKN1s lab=O2F}
C {devices/lab_pin.sym} 1520 200 0 1 {name=lMKN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=MKP1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=lMKP1s lab=O2F}
C {devices/lab_pin.sym} 1780 200 0 0 {name=lMKP1g lab=SEG1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=lMKP1d lab=CPL1}
C {devices/lab_pin.sym} 1820 200 0 1 {name=lMKP1b lab=VDD}
T {source switches scaled to the 0.6 uA return} 2260 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=MDS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=lMDS2d lab=MDS2}
C {devices/lab_pin.sym} 2980 -340 0 0 {name=lMDS2g lab=SEG2}
C {devices/lab_pin.sym} 3020 -310 0 1 {name=lMDS2s lab=VSS}
C {devices/lab_pin.sym} 3020 -340 0 1 {name=lMDS2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -340 0 0 {name=MRS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=lMRS2s lab=VDD}
C {devices/lab_pin.sym} 3580 -340 0 0 {name=lMRS2g lab=SEG_B2}
C {devices/lab_pin.sym} 3620 -310 0 1 {name=lMRS2d lab=RS2}
C {devices/lab_pin.sym} 3620 -340 0 1 {name=lMRS2b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MKN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lMKN2d lab=CPL2}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lMKN2g lab=SEG_B2}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lMKN2s lab=O2F}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lMKN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 200 0 0 {name=MKP2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=lMKP2s lab=O2F}
C {devices/lab_pin.sym} 3280 200 0 0 {name=lMKP2g lab=SEG2}
C {devices/lab_pin.sym} 3320 230 0 1 {name=lMKP2d lab=CPL2}
C {devices/lab_pin.sym} 3320 200 0 1 {name=lMKP2b lab=VDD}
T {minimum source switches} 3760 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4500 -340 0 0 {name=MDS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -370 0 1 {name=lMDS3d lab=MDS3}
C {devices/lab_pin.sym} 4480 -340 0 0 {name=lMDS3g lab=SEG3}
C {devices/lab_pin.sym} 4520 -310 0 1 {name=lMDS3s lab=VSS}
C {devices/lab_pin.sym} 4520 -340 0 1 {name=lMDS3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -340 0 0 {name=MRS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -370 0 1 {name=lMRS3s lab=VDD}
C {devices/lab_pin.sym} 5080 -340 0 0 {name=lMRS3g lab=SEG_B3}
C {devices/lab_pin.sym} 5120 -310 0 1 {name=lMRS3d lab=RS3}
C {devices/lab_pin.sym} 5120 -340 0 1 {name=lMRS3b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 200 0 0 {name=MKN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 170 0 1 {name=lMKN3d lab=CPL3}
C {devices/lab_pin.sym} 4480 200 0 0 {name=lMKN3g lab=SEG_B3}
C {devices/lab_pin.sym} 4520 230 0 1 {name=lMKN3s lab=O2F}
C {devices/lab_pin.sym} 4520 200 0 1 {name=lMKN3b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 200 0 0 {name=MKP3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=lMKP3s lab=O2F}
C {devices/lab_pin.sym} 4780 200 0 0 {name=lMKP3g lab=SEG3}
C {devices/lab_pin.sym} 4820 230 0 1 {name=lMKP3d lab=CPL3}
C {devices/lab_pin.sym} 4820 200 0 1 {name=lMKP3b lab=VDD}
T {minimum source switches} 5260 -400 0 0 0.2 0.2 {}

T {Follower of O2} 6000 -1200 0 0 0.3 0.3 {}
T {O2F follows O2 for the plates of the classes that are off. Its input is
one gate, so O2 sees no more than a few fF. nfet_01v8_lvt inputs take O2
down to 0.55 V (ff -20 C); O2 reaches 1.07 V at ss -20 C with 1.62 V.} 6000 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 -1000 0 0 {name=MBP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 -1030 0 1 {name=lMBPs lab=VDD}
C {devices/lab_pin.sym} 5980 -1000 0 0 {name=lMBPg lab=IB_DAMP}
C {devices/lab_pin.sym} 6020 -970 0 1 {name=lMBPd lab=FOLB}
C {devices/lab_pin.sym} 6020 -1000 0 1 {name=lMBPb lab=VDD}
T {5 uA / 16 = 0.31 uA from MREF} 6160 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 -800 0 0 {name=MBN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 -830 0 1 {name=lMBNd lab=FOLB}
C {devices/lab_pin.sym} 5980 -800 0 0 {name=lMBNg lab=FOLB}
C {devices/lab_pin.sym} 6020 -770 0 1 {name=lMBNs lab=VSS}
C {devices/lab_pin.sym} 6020 -800 0 1 {name=lMBNb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -160 0 0 {name=MBT W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -190 0 1 {name=lMBTd lab=FOLT}
C {devices/lab_pin.sym} 6280 -160 0 0 {name=lMBTg lab=FOLB}
C {devices/lab_pin.sym} 6320 -130 0 1 {name=lMBTs lab=VSS}
C {devices/lab_pin.sym} 6320 -160 0 1 {name=lMBTb lab=VSS}
T {tail, a copy of MBN: W/L = 2 keeps it in weak
inversion (Vdsat 51 mV at ff -20 C)} 6460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 -340 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6320 -370 0 1 {name=lMB1d lab=FOLX}
C {devices/lab_pin.sym} 6280 -340 0 0 {name=lMB1g lab=O2}
C {devices/lab_pin.sym} 6320 -310 0 1 {name=lMB1s lab=FOLT}
C {devices/lab_pin.sym} 6320 -340 0 1 {name=lMB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 -340 0 0 {name=MB2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6620 -370 0 1 {name=lMB2d lab=O2F}
C {devices/lab_pin.sym} 6580 -340 0 0 {name=lMB2g lab=O2F}
C {devices/lab_pin.sym} 6620 -310 0 1 {name=lMB2s lab=FOLT}
C {devices/lab_pin.sym} 6620 -340 0 1 {name=lMB2b lab=VSS}
T {input pair 8/1 um in weak inversion: Vgs 0.41 V at
ff -20 C, so that the tail keeps about 100 mV of headroom
with O2 at rest (0.57 V there)} 6760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -600 0 0 {name=MB3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6320 -630 0 1 {name=lMB3s lab=VDD}
C {devices/lab_pin.sym} 6280 -600 0 0 {name=lMB3g lab=FOLX}
C {devices/lab_pin.sym} 6320 -570 0 1 {name=lMB3d lab=FOLX}
C {devices/lab_pin.sym} 6320 -600 0 1 {name=lMB3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 -600 0 0 {name=MB4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6620 -630 0 1 {name=lMB4s lab=VDD}
C {devices/lab_pin.sym} 6580 -600 0 0 {name=lMB4g lab=FOLX}
C {devices/lab_pin.sym} 6620 -570 0 1 {name=lMB4d lab=O2F}
C {devices/lab_pin.sym} 6620 -600 0 1 {name=lMB4b lab=VDD}
