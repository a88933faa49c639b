v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
miller.sch : switch and plate holder of the large Miller capacitor
============================================================================} -900 -1000 0 0 0.3 0.3 {}
T {Ports} -900 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -880 -740 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -710 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -880 -680 0 0 {name=p3 lab=O1}
C {devices/iopin.sym} -880 -650 0 0 {name=p4 lab=CCX}
C {devices/ipin.sym} -880 -620 0 0 {name=p5 lab=MIL}
C {devices/ipin.sym} -880 -590 0 0 {name=p6 lab=MIL_B}
C {devices/iopin.sym} -880 -560 0 0 {name=p7 lab=IB_GM1}
T {CCX is the O1 side of the large Miller capacitor, whose other side
is OUT. MIL high joins it to O1. MIL low parts it from O1 and holds it
at HOLD, a follower of O1, so that joining it again moves no charge
into O1.} -900 -480 0 0 0.2 0.2 {}
T {Switch to O1} 0 -800 0 0 0.3 0.3 {}
T {about 0.35 kohm in series with 10 pF at O1 near 1.0 V,
5 % of its reactance at 3 MHz; about 10 fF of junction at O1} 0 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MSWN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=lMSWNt lab=O1}
C {devices/lab_pin.sym} -20 -640 0 0 {name=lMSWNg lab=MIL}
C {devices/lab_pin.sym} 20 -610 0 1 {name=lMSWNb lab=CCX}
C {devices/lab_pin.sym} 20 -640 0 1 {name=lMSWNk lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=MSWP W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 1 {name=lMSWPt lab=CCX}
C {devices/lab_pin.sym} 280 -640 0 0 {name=lMSWPg lab=MIL_B}
C {devices/lab_pin.sym} 320 -610 0 1 {name=lMSWPb lab=O1}
C {devices/lab_pin.sym} 320 -640 0 1 {name=lMSWPk lab=VDD}
T {Hold switch} 0 -480 0 0 0.3 0.3 {}
T {minimum devices: they carry only the plate current
that follows OUT, 0.6 uA at 20 kHz and full swing} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -320 0 0 {name=MKN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=lMKNt lab=CCX}
C {devices/lab_pin.sym} -20 -320 0 0 {name=lMKNg lab=MIL_B}
C {devices/lab_pin.sym} 20 -290 0 1 {name=lMKNb lab=HOLD}
C {devices/lab_pin.sym} 20 -320 0 1 {name=lMKNk lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 0 {name=MKP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=lMKPt lab=HOLD}
C {devices/lab_pin.sym} 280 -320 0 0 {name=lMKPg lab=MIL}
C {devices/lab_pin.sym} 320 -290 0 1 {name=lMKPb lab=CCX}
C {devices/lab_pin.sym} 320 -320 0 1 {name=lMKPk lab=VDD}
T {Follower of O1} 800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -640 0 0 {name=MBP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 1 {name=lMBPt lab=VDD}
C {devices/lab_pin.sym} 780 -640 0 0 {name=lMBPg lab=IB_GM1}
C {devices/lab_pin.sym} 820 -610 0 1 {name=lMBPb lab=FOLB}
C {devices/lab_pin.sym} 820 -640 0 1 {name=lMBPk lab=VDD}
T {a quarter of gm1's reference, 1.2 uA in the headphone
range: twice the plate current at 20 kHz} 900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -440 0 0 {name=MBN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=lMBNt lab=FOLB}
C {devices/lab_pin.sym} 780 -440 0 0 {name=lMBNg lab=FOLB}
C {devices/lab_pin.sym} 820 -410 0 1 {name=lMBNb lab=VSS}
C {devices/lab_pin.sym} 820 -440 0 1 {name=lMBNk lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MBT W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=lMBTt lab=FOLT}
C {devices/lab_pin.sym} 780 -160 0 0 {name=lMBTg lab=FOLB}
C {devices/lab_pin.sym} 820 -130 0 1 {name=lMBTb lab=VSS}
C {devices/lab_pin.sym} 820 -160 0 1 {name=lMBTk lab=VSS}
T {tail, a copy of MBN} 900 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -340 0 0 {name=MB1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=lMB1t lab=FOLX}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=lMB1g lab=O1}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=lMB1b lab=FOLT}
C {devices/lab_pin.sym} 1320 -340 0 1 {name=lMB1k lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -340 0 0 {name=MB2 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=lMB2t lab=HOLD}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=lMB2g lab=HOLD}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=lMB2b lab=FOLT}
C {devices/lab_pin.sym} 1620 -340 0 1 {name=lMB2k lab=VSS}
T {input pair 8/1 um in weak inversion: O1 sits near
1.0 V, 0.5 V or more above what the pair and tail need} 1760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=MB3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=lMB3t lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=lMB3g lab=FOLX}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=lMB3b lab=FOLX}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=lMB3k lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MB4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=lMB4t lab=VDD}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=lMB4g lab=FOLX}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=lMB4b lab=HOLD}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=lMB4k lab=VDD}
T {long mirror: HOLD sits 0.2 V below FOLX,
and L = 2 keeps the offset that this gives under 1 mV} 1760 -630 0 0 0.2 0.2 {}
