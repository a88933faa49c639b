v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
bias.sch : beta-multiplier reference and ranged bias legs
============================================================================} -720 -900 0 0 0.3 0.3 {}
T {Ports} -720 -700 0 0 0.3 0.3 {}
T {Start-up} -460 -700 0 0 0.3 0.3 {}
T {Beta-multiplier core} -40 -700 0 0 0.3 0.3 {}
T {Sink gate} 360 -700 0 0 0.3 0.3 {}
T {Bias legs, RNG_B = 1 in headphone} 660 -700 0 0 0.3 0.3 {}
T {RNG_B is not used inside the cell. The range switches are nfets driven by RNG_SB, a slow copy of RNG_B made from RNG.} 660 -660 0 0 0.2 0.2 {}
T {The pin sits about 1.05 to 1.3 V below VDD (pfet_01v8 diode of the consumer),
so the sinks are not cascoded.} 660 -620 0 0 0.2 0.2 {}

C {devices/iopin.sym} -680 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -680 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -540 0 0 {name=p3 lab=RNG}
C {devices/ipin.sym} -680 -500 0 0 {name=p4 lab=RNG_B}
C {devices/iopin.sym} -680 -460 0 0 {name=p5 lab=IB_GM1}
C {devices/iopin.sym} -680 -420 0 0 {name=p6 lab=IB_GM2}
C {devices/iopin.sym} -680 -380 0 0 {name=p7 lab=IB_DAMP}
C {devices/iopin.sym} -680 -340 0 0 {name=p8 lab=IB_AB}

C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=M7
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l2 lab=START}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l4 lab=VDD}
T {weak pull-up, under 1 uA; W of 0.42 at this L falls in a bin with negative Pclm at ss 85 C} -460 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -400 -300 0 0 {name=M8
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l5 lab=START}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 lab=NGATE}
C {devices/lab_pin.sym} -380 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l8 lab=VSS}
T {half of M1, outruns M7 once running} -460 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M9
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l9 lab=PGATE}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l10 lab=START}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l12 lab=VSS}
T {pulls PGATE low while START is high} -260 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=M3
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l14 lab=NGATE}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l15 lab=PGATE}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l16 lab=VDD}
T {lvt, long: Vsg near 0.8 V keeps M2 saturated at 1.62 V} -40 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M4
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l18 lab=PGATE}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l19 lab=PGATE}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l20 lab=VDD}
T {diode, matches M3} 160 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l21 lab=NGATE}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l22 lab=NGATE}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l24 lab=VSS}
T {unit branch, moderate inversion at 5 uA} -60 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=M2
W=20
L=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l25 lab=PGATE}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l26 lab=NGATE}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l27 lab=RDEG}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l28 lab=VSS}
T {8 x M1 in lvt. The lvt step in Vth offsets the PTAT slope,
so the current stays nearly flat over temperature.} 260 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 220 -160 0 0 {name=R1
W=0.35
L=34.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l29 lab=RDEG}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l31 lab=VSS}
T {about 35 kohm, 175 mV at 5 uA} 250 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=M5
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l33 lab=NSINK}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l34 lab=PGATE}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l35 lab=VDD}
T {copy of M4, keeps leg switching off the core} 360 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6
W=2
L=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l36 lab=NSINK}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l37 lab=NSINK}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l39 lab=VSS}
T {20 units of 0.25 uA. Every sink unit is
W = 2, L = 4 for output resistance.} 360 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M10
W=2
L=4
nf=1
mult=14
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l40 lab=IB_GM1}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l41 lab=NSINK}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l43 lab=VSS}
T {GM1 base, 14 units, 3.5 uA: line-out noise} 660 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M11
W=2
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l44 lab=GM1_SW}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l45 lab=NSINK}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l47 lab=VSS}
T {GM1 headphone add, 6 units, 1.5 uA} 860 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l48 lab=IB_GM1}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l49 lab=RNG_SB}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l50 lab=GM1_SW}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l51 lab=VSS}
T {switch, about 10 mV drop} 940 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=M13
W=2
L=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l52 lab=IB_GM2}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l53 lab=NSINK}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l55 lab=VSS}
T {GM2 base, 10 units, 2.5 uA} 1060 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M14
W=2
L=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l56 lab=GM2_SW}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l57 lab=NSINK}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l59 lab=VSS}
T {GM2 headphone add, 10 units, 2.5 uA} 1260 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=M15
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l60 lab=IB_GM2}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l61 lab=RNG_SB}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l62 lab=GM2_SW}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l63 lab=VSS}
T {switch, about 10 mV drop} 1340 -520 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M16
W=2
L=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l64 lab=IB_DAMP}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l65 lab=NSINK}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l67 lab=VSS}
T {DAMP, both ranges, 20 units, 5.0 uA} 1460 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M17
W=2
L=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l68 lab=IB_AB}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l69 lab=NSINK}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l71 lab=VSS}
T {AB base, 5 units, 1.25 uA} 1660 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=M18
W=2
L=4
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l72 lab=AB_SW}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l73 lab=NSINK}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l75 lab=VSS}
T {AB headphone add, 15 units, 3.75 uA} 1860 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 -440 0 0 {name=M19
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l76 lab=IB_AB}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l77 lab=RNG_SB}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l78 lab=AB_SW}
C {devices/lab_pin.sym} 1920 -440 0 1 {name=l79 lab=VSS}
T {switch, about 10 mV drop} 1940 -520 0 0 0.2 0.2 {}

T {Slow range} 2200 -700 0 0 0.3 0.3 {}
T {RNG_SB ramps over about 20 us, so that the legs' currents change slowly
enough for the loop to follow: a step in them moved OUT by 0.13 V.} 2200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -540 0 0 {name=MSLP
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=lSMSLP0 lab=VDD}
C {devices/lab_pin.sym} 2280 -540 0 0 {name=lSMSLP1 lab=PGATE}
C {devices/lab_pin.sym} 2320 -510 0 1 {name=lSMSLP2 lab=SLP}
C {devices/lab_pin.sym} 2320 -540 0 1 {name=lSMSLP3 lab=VDD}
T {1/16 of M5, 0.3 uA} 2400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -420 0 0 {name=MSLU
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=lSMSLU0 lab=SLP}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=lSMSLU1 lab=RNG}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=lSMSLU2 lab=RNG_SB}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=lSMSLU3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MSLD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=lSMSLD0 lab=RNG_SB}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=lSMSLD1 lab=RNG}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=lSMSLD2 lab=SLN}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=lSMSLD3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=MSLN
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=lSMSLN0 lab=SLN}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=lSMSLN1 lab=NSINK}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=lSMSLN2 lab=VSS}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=lSMSLN3 lab=VSS}
T {one sink unit, 0.25 uA} 2400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MSLC
W=20
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=lSMSLC0 lab=VSS}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=lSMSLC1 lab=RNG_SB}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=lSMSLC2 lab=VSS}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=lSMSLC3 lab=VSS}
T {gate capacitor, about 3 pF} 2700 -310 0 0 0.2 0.2 {}
