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
C {devices/ipin.sym} -880 -680 0 0 {name=p12 lab=RNG}
C {devices/ipin.sym} -880 -640 0 0 {name=p13 lab=RNG_B}
C {devices/iopin.sym} -880 -600 0 0 {name=p14 lab=IB_DAMP}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -1100 0 0 {name=MREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -1130 0 1 {name=lMREFs lab=VDD}
C {devices/lab_pin.sym} -460 -1100 0 0 {name=lMREFg lab=IB_DAMP}
C {devices/lab_pin.sym} -420 -1070 0 1 {name=lMREFd lab=IB_DAMP}
C {devices/lab_pin.sym} -420 -1100 0 1 {name=lMREFb lab=VDD}
T {diode for the 5 uA that the bias cell sinks,
Vsg 0.66 V at tt, 0.81 V at ss -20 C} -520 -1020 0 0 0.2 0.2 {}

T {Class 0 : 100 uS headphone, 50 uS line-out} 0 -1200 0 0 0.3 0.3 {}
T {leg 0.37 uA line + 0.43 uA headphone, return 5 x leg} 0 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MLA0 W=1.5 L=4.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=lMLA0s lab=VDD}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=lMLA0g lab=IB_DAMP}
C {devices/lab_pin.sym} 20 -970 0 1 {name=lMLA0d lab=LEG0}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=lMLA0b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=MLB0 W=1.76 L=4.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=lMLB0s lab=VDD}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=lMLB0g lab=IB_DAMP}
C {devices/lab_pin.sym} 320 -970 0 1 {name=lMLB0d lab=LEG_HP0}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=lMLB0b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1000 0 0 {name=MPA0 W=1.5 L=4.46 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 0 1 {name=lMPA0s lab=VDD}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=lMPA0g lab=IB_DAMP}
C {devices/lab_pin.sym} 620 -970 0 1 {name=lMPA0d lab=RET0}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=lMPA0b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1000 0 0 {name=MPB0 W=1.76 L=4.46 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=lMPB0s lab=VDD}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=lMPB0g lab=IB_DAMP}
C {devices/lab_pin.sym} 920 -970 0 1 {name=lMPB0d lab=RET_HP0}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=lMPB0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=MSB0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=lMSB0d lab=LEG_HP0}
C {devices/lab_pin.sym} 280 -480 0 0 {name=lMSB0g lab=RNG_B}
C {devices/lab_pin.sym} 320 -450 0 1 {name=lMSB0s lab=LEG0}
C {devices/lab_pin.sym} 320 -480 0 1 {name=lMSB0b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -480 0 0 {name=MQB0 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 1 {name=lMQB0s lab=RET_HP0}
C {devices/lab_pin.sym} 880 -480 0 0 {name=lMQB0g lab=RNG}
C {devices/lab_pin.sym} 920 -450 0 1 {name=lMQB0d lab=RET0}
C {devices/lab_pin.sym} 920 -480 0 1 {name=lMQB0b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MSA0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMSA0d lab=LEG0}
C {devices/lab_pin.sym} -20 -340 0 0 {name=lMSA0g lab=SEG0}
C {devices/lab_pin.sym} 20 -310 0 1 {name=lMSA0s lab=G0}
C {devices/lab_pin.sym} 20 -340 0 1 {name=lMSA0b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=MQA0 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=lMQA0s lab=RET0}
C {devices/lab_pin.sym} 580 -340 0 0 {name=lMQA0g lab=SEG_B0}
C {devices/lab_pin.sym} 620 -310 0 1 {name=lMQA0d lab=O2}
C {devices/lab_pin.sym} 620 -340 0 1 {name=lMQA0b lab=VDD}
T {MQA0 passes 4 uA. W = 4 holds RET0
at 0.84 V (0.94 V at ss -20 C, O2 0.75 V),
so MPA0 keeps 0.68 V at 1.62 V. L = 1
cuts the off leakage to nA at ff 85 C.} 760 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MR0 W=3.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=lMR0d lab=G0}
C {devices/lab_pin.sym} -20 -160 0 0 {name=lMR0g lab=G0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lMR0s lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 1 {name=lMR0b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MD0 W=3.7 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=lMD0d lab=O2}
C {devices/lab_pin.sym} 280 -160 0 0 {name=lMD0g lab=G0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=lMD0s lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=lMD0b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MG0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=lMG0d lab=G0}
C {devices/lab_pin.sym} 580 -160 0 0 {name=lMG0g lab=SEG_B0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=lMG0s lab=VSS}
C {devices/lab_pin.sym} 620 -160 0 1 {name=lMG0b lab=VSS}
T {MR0 0.8 uA at 0.22 uA per square, gm/Id
near 21. MD0 = 5 x MR0, 4 uA. MG0 holds
G0 at VSS while the class is off.} 760 -200 0 0 0.2 0.2 {}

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
30 um or less, corner 0.78 MHz at tt.} 760 0 0 0 0.2 0.2 {}

T {Class 1 : 32 uS headphone, 16 uS line-out} 1500 -1200 0 0 0.3 0.3 {}
T {leg 0.12 uA line + 0.15 uA headphone, return 5 x leg} 1500 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1000 0 0 {name=MLA1 W=1.5 L=12.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=lMLA1s lab=VDD}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=lMLA1g lab=IB_DAMP}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=lMLA1d lab=LEG1}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=lMLA1b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1000 0 0 {name=MLB1 W=1.82 L=12.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=lMLB1s lab=VDD}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=lMLB1g lab=IB_DAMP}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=lMLB1d lab=LEG_HP1}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=lMLB1b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1000 0 0 {name=MPA1 W=1.5 L=12.36 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=lMPA1s lab=VDD}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=lMPA1g lab=IB_DAMP}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=lMPA1d lab=RET1}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=lMPA1b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -1000 0 0 {name=MPB1 W=1.82 L=12.36 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1030 0 1 {name=lMPB1s lab=VDD}
C {devices/lab_pin.sym} 2380 -1000 0 0 {name=lMPB1g lab=IB_DAMP}
C {devices/lab_pin.sym} 2420 -970 0 1 {name=lMPB1d lab=RET_HP1}
C {devices/lab_pin.sym} 2420 -1000 0 1 {name=lMPB1b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -480 0 0 {name=MSB1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=lMSB1d lab=LEG_HP1}
C {devices/lab_pin.sym} 1780 -480 0 0 {name=lMSB1g lab=RNG_B}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=lMSB1s lab=LEG1}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=lMSB1b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -480 0 0 {name=MQB1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -510 0 1 {name=lMQB1s lab=RET_HP1}
C {devices/lab_pin.sym} 2380 -480 0 0 {name=lMQB1g lab=RNG}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=lMQB1d lab=RET1}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=lMQB1b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -340 0 0 {name=MSA1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=lMSA1d lab=LEG1}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=lMSA1g lab=SEG1}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=lMSA1s lab=G1}
C {devices/lab_pin.sym} 1520 -340 0 1 {name=lMSA1b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -340 0 0 {name=MQA1 W=1.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=lMQA1s lab=RET1}
C {devices/lab_pin.sym} 2080 -340 0 0 {name=lMQA1g lab=SEG_B1}
C {devices/lab_pin.sym} 2120 -310 0 1 {name=lMQA1d lab=O2}
C {devices/lab_pin.sym} 2120 -340 0 1 {name=lMQA1b lab=VDD}
T {switches scaled to the
1.3 uA return} 2260 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MR1 W=1.18 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=lMR1d lab=G1}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=lMR1g lab=G1}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=lMR1s lab=VSS}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=lMR1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MD1 W=1.18 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=lMD1d lab=O2}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=lMD1g lab=G1}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=lMD1s lab=VSS}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=lMD1b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=MG1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=lMG1d lab=G1}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=lMG1g lab=SEG_B1}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=lMG1s lab=VSS}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=lMG1b lab=VSS}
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
CD1 1.07 pF, corner 0.78 MHz} 2260 0 0 0 0.2 0.2 {}

T {Class 2 : 10 uS headphone, 5 uS line-out} 3000 -1200 0 0 0.3 0.3 {}
T {leg 39 nA line + 44 nA headphone, two devices in series} 3000 -1140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1000 0 0 {name=MLA2_1 W=1 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=lMLA2_1s lab=VDD}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=lMLA2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=lMLA2_1d lab=LEG2_S1}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=lMLA2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -880 0 0 {name=MLA2_2 W=1 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -910 0 1 {name=lMLA2_2s lab=LEG2_S1}
C {devices/lab_pin.sym} 2980 -880 0 0 {name=lMLA2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3020 -850 0 1 {name=lMLA2_2d lab=LEG2}
C {devices/lab_pin.sym} 3020 -880 0 1 {name=lMLA2_2b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -1000 0 0 {name=MLB2_1 W=1.15 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -1030 0 1 {name=lMLB2_1s lab=VDD}
C {devices/lab_pin.sym} 3280 -1000 0 0 {name=lMLB2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3320 -970 0 1 {name=lMLB2_1d lab=LEG_HP2_S1}
C {devices/lab_pin.sym} 3320 -1000 0 1 {name=lMLB2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -880 0 0 {name=MLB2_2 W=1.15 L=13.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -910 0 1 {name=lMLB2_2s lab=LEG_HP2_S1}
C {devices/lab_pin.sym} 3280 -880 0 0 {name=lMLB2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3320 -850 0 1 {name=lMLB2_2d lab=LEG_HP2}
C {devices/lab_pin.sym} 3320 -880 0 1 {name=lMLB2_2b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1000 0 0 {name=MPA2_1 W=1 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -1030 0 1 {name=lMPA2_1s lab=VDD}
C {devices/lab_pin.sym} 3580 -1000 0 0 {name=lMPA2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3620 -970 0 1 {name=lMPA2_1d lab=RET2_S1}
C {devices/lab_pin.sym} 3620 -1000 0 1 {name=lMPA2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -880 0 0 {name=MPA2_2 W=1 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -910 0 1 {name=lMPA2_2s lab=RET2_S1}
C {devices/lab_pin.sym} 3580 -880 0 0 {name=lMPA2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3620 -850 0 1 {name=lMPA2_2d lab=RET2}
C {devices/lab_pin.sym} 3620 -880 0 1 {name=lMPA2_2b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -1000 0 0 {name=MPB2_1 W=1.15 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -1030 0 1 {name=lMPB2_1s lab=VDD}
C {devices/lab_pin.sym} 3880 -1000 0 0 {name=lMPB2_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 3920 -970 0 1 {name=lMPB2_1d lab=RET_HP2_S1}
C {devices/lab_pin.sym} 3920 -1000 0 1 {name=lMPB2_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -880 0 0 {name=MPB2_2 W=1.15 L=13.32 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -910 0 1 {name=lMPB2_2s lab=RET_HP2_S1}
C {devices/lab_pin.sym} 3880 -880 0 0 {name=lMPB2_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 3920 -850 0 1 {name=lMPB2_2d lab=RET_HP2}
C {devices/lab_pin.sym} 3920 -880 0 1 {name=lMPB2_2b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3300 -480 0 0 {name=MSB2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -510 0 1 {name=lMSB2d lab=LEG_HP2}
C {devices/lab_pin.sym} 3280 -480 0 0 {name=lMSB2g lab=RNG_B}
C {devices/lab_pin.sym} 3320 -450 0 1 {name=lMSB2s lab=LEG2}
C {devices/lab_pin.sym} 3320 -480 0 1 {name=lMSB2b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -480 0 0 {name=MQB2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -510 0 1 {name=lMQB2s lab=RET_HP2}
C {devices/lab_pin.sym} 3880 -480 0 0 {name=lMQB2g lab=RNG}
C {devices/lab_pin.sym} 3920 -450 0 1 {name=lMQB2d lab=RET2}
C {devices/lab_pin.sym} 3920 -480 0 1 {name=lMQB2b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=MSA2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=lMSA2d lab=LEG2}
C {devices/lab_pin.sym} 2980 -340 0 0 {name=lMSA2g lab=SEG2}
C {devices/lab_pin.sym} 3020 -310 0 1 {name=lMSA2s lab=G2}
C {devices/lab_pin.sym} 3020 -340 0 1 {name=lMSA2b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -340 0 0 {name=MQA2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=lMQA2s lab=RET2}
C {devices/lab_pin.sym} 3580 -340 0 0 {name=lMQA2g lab=SEG_B2}
C {devices/lab_pin.sym} 3620 -310 0 1 {name=lMQA2d lab=O2}
C {devices/lab_pin.sym} 3620 -340 0 1 {name=lMQA2b lab=VDD}
T {minimum switches} 3760 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 3000 -160 0 0 {name=MR2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 0 1 {name=lMR2d lab=G2}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=lMR2g lab=G2}
C {devices/lab_pin.sym} 3020 -130 0 1 {name=lMR2s lab=VSS}
C {devices/lab_pin.sym} 3020 -160 0 1 {name=lMR2b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3300 -160 0 0 {name=MD2 W=0.42 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=lMD2d lab=O2}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=lMD2g lab=G2}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=lMD2s lab=VSS}
C {devices/lab_pin.sym} 3320 -160 0 1 {name=lMD2b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 3600 -160 0 0 {name=MG2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -190 0 1 {name=lMG2d lab=G2}
C {devices/lab_pin.sym} 3580 -160 0 0 {name=lMG2g lab=SEG_B2}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=lMG2s lab=VSS}
C {devices/lab_pin.sym} 3620 -160 0 1 {name=lMG2b lab=VSS}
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
CD2 0.34 pF, corner 0.78 MHz} 3760 0 0 0 0.2 0.2 {}

T {Class 3 : 3.2 uS headphone, 1.6 uS line-out} 4500 -1200 0 0 0.3 0.3 {}
T {leg 13 nA line + 15 nA headphone, four devices in series} 4500 -1140 0 0 0.2 0.2 {}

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
C {devices/lab_pin.sym} 4520 -610 0 1 {name=lMLA3_4d lab=LEG3}
C {devices/lab_pin.sym} 4520 -640 0 1 {name=lMLA3_4b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -1000 0 0 {name=MLB3_1 W=1.18 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -1030 0 1 {name=lMLB3_1s lab=VDD}
C {devices/lab_pin.sym} 4780 -1000 0 0 {name=lMLB3_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 4820 -970 0 1 {name=lMLB3_1d lab=LEG_HP3_S1}
C {devices/lab_pin.sym} 4820 -1000 0 1 {name=lMLB3_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -880 0 0 {name=MLB3_2 W=1.18 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -910 0 1 {name=lMLB3_2s lab=LEG_HP3_S1}
C {devices/lab_pin.sym} 4780 -880 0 0 {name=lMLB3_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 4820 -850 0 1 {name=lMLB3_2d lab=LEG_HP3_S2}
C {devices/lab_pin.sym} 4820 -880 0 1 {name=lMLB3_2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -760 0 0 {name=MLB3_3 W=1.18 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -790 0 1 {name=lMLB3_3s lab=LEG_HP3_S2}
C {devices/lab_pin.sym} 4780 -760 0 0 {name=lMLB3_3g lab=IB_DAMP}
C {devices/lab_pin.sym} 4820 -730 0 1 {name=lMLB3_3d lab=LEG_HP3_S3}
C {devices/lab_pin.sym} 4820 -760 0 1 {name=lMLB3_3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -640 0 0 {name=MLB3_4 W=1.18 L=19.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -670 0 1 {name=lMLB3_4s lab=LEG_HP3_S3}
C {devices/lab_pin.sym} 4780 -640 0 0 {name=lMLB3_4g lab=IB_DAMP}
C {devices/lab_pin.sym} 4820 -610 0 1 {name=lMLB3_4d lab=LEG_HP3}
C {devices/lab_pin.sym} 4820 -640 0 1 {name=lMLB3_4b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -1000 0 0 {name=MPA3_1 W=1 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -1030 0 1 {name=lMPA3_1s lab=VDD}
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
C {devices/lab_pin.sym} 5120 -610 0 1 {name=lMPA3_4d lab=RET3}
C {devices/lab_pin.sym} 5120 -640 0 1 {name=lMPA3_4b lab=VDD}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -1000 0 0 {name=MPB3_1 W=1.18 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -1030 0 1 {name=lMPB3_1s lab=VDD}
C {devices/lab_pin.sym} 5380 -1000 0 0 {name=lMPB3_1g lab=IB_DAMP}
C {devices/lab_pin.sym} 5420 -970 0 1 {name=lMPB3_1d lab=RET_HP3_S1}
C {devices/lab_pin.sym} 5420 -1000 0 1 {name=lMPB3_1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -880 0 0 {name=MPB3_2 W=1.18 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -910 0 1 {name=lMPB3_2s lab=RET_HP3_S1}
C {devices/lab_pin.sym} 5380 -880 0 0 {name=lMPB3_2g lab=IB_DAMP}
C {devices/lab_pin.sym} 5420 -850 0 1 {name=lMPB3_2d lab=RET_HP3_S2}
C {devices/lab_pin.sym} 5420 -880 0 1 {name=lMPB3_2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -760 0 0 {name=MPB3_3 W=1.18 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -790 0 1 {name=lMPB3_3s lab=RET_HP3_S2}
C {devices/lab_pin.sym} 5380 -760 0 0 {name=lMPB3_3g lab=IB_DAMP}
C {devices/lab_pin.sym} 5420 -730 0 1 {name=lMPB3_3d lab=RET_HP3_S3}
C {devices/lab_pin.sym} 5420 -760 0 1 {name=lMPB3_3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -640 0 0 {name=MPB3_4 W=1.18 L=19.9 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -670 0 1 {name=lMPB3_4s lab=RET_HP3_S3}
C {devices/lab_pin.sym} 5380 -640 0 0 {name=lMPB3_4g lab=IB_DAMP}
C {devices/lab_pin.sym} 5420 -610 0 1 {name=lMPB3_4d lab=RET_HP3}
C {devices/lab_pin.sym} 5420 -640 0 1 {name=lMPB3_4b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 4800 -480 0 0 {name=MSB3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -510 0 1 {name=lMSB3d lab=LEG_HP3}
C {devices/lab_pin.sym} 4780 -480 0 0 {name=lMSB3g lab=RNG_B}
C {devices/lab_pin.sym} 4820 -450 0 1 {name=lMSB3s lab=LEG3}
C {devices/lab_pin.sym} 4820 -480 0 1 {name=lMSB3b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -480 0 0 {name=MQB3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -510 0 1 {name=lMQB3s lab=RET_HP3}
C {devices/lab_pin.sym} 5380 -480 0 0 {name=lMQB3g lab=RNG}
C {devices/lab_pin.sym} 5420 -450 0 1 {name=lMQB3d lab=RET3}
C {devices/lab_pin.sym} 5420 -480 0 1 {name=lMQB3b lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 4500 -340 0 0 {name=MSA3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -370 0 1 {name=lMSA3d lab=LEG3}
C {devices/lab_pin.sym} 4480 -340 0 0 {name=lMSA3g lab=SEG3}
C {devices/lab_pin.sym} 4520 -310 0 1 {name=lMSA3s lab=G3}
C {devices/lab_pin.sym} 4520 -340 0 1 {name=lMSA3b lab=VSS}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5100 -340 0 0 {name=MQA3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5120 -370 0 1 {name=lMQA3s lab=RET3}
C {devices/lab_pin.sym} 5080 -340 0 0 {name=lMQA3g lab=SEG_B3}
C {devices/lab_pin.sym} 5120 -310 0 1 {name=lMQA3d lab=O2}
C {devices/lab_pin.sym} 5120 -340 0 1 {name=lMQA3b lab=VDD}
T {minimum switches} 5260 -380 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 4500 -160 0 0 {name=MR3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -190 0 1 {name=lMR3d lab=G3}
C {devices/lab_pin.sym} 4480 -160 0 0 {name=lMR3g lab=G3}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=lMR3s lab=VSS}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=lMR3b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 4800 -160 0 0 {name=MD3 W=0.42 L=1 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -190 0 1 {name=lMD3d lab=O2}
C {devices/lab_pin.sym} 4780 -160 0 0 {name=lMD3g lab=G3}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=lMD3s lab=VSS}
C {devices/lab_pin.sym} 4820 -160 0 1 {name=lMD3b lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 5100 -160 0 0 {name=MG3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -190 0 1 {name=lMG3d lab=G3}
C {devices/lab_pin.sym} 5080 -160 0 0 {name=lMG3g lab=SEG_B3}
C {devices/lab_pin.sym} 5120 -130 0 1 {name=lMG3s lab=VSS}
C {devices/lab_pin.sym} 5120 -160 0 1 {name=lMG3b lab=VSS}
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
CD3 0.11 pF, corner 0.76 MHz, a little
lower to cover its wider temperature swing} 5260 0 0 0 0.2 0.2 {}
