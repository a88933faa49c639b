v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -560 0 0 0.4 0.4 {}
T {gm1.sch : folded-cascode first stage, lvt input pair} 0 -530 0 0 0.4 0.4 {}
T {============================================================} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p5 lab=O1}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=IB_GM1}

T {reference diode, 5 uA headphone, 3.5 uA line} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPD W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=IB_GM1}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=IB_GM1}

T {tail, 2.8x reference: 7 uA a side} 200 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MPT W=11.2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=IB_GM1}
C {lab_pin.sym} 220 -370 0 1 {name=l8 lab=TAIL}

T {input pair, 200 um2 a side for offset and 1/f, W/L 312 for weak inversion, bulk on tail} 400 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MP1 W=250 L=0.8 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 420 -300 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 420 -270 0 1 {name=l12 lab=FA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MP2 W=250 L=0.8 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 620 -300 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 580 -300 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 620 -270 0 1 {name=l16 lab=FB}

T {folding sinks, 2x reference: 50 um2 at W/L 2 keeps Vdsat near 0.2 V; 80 squares of degeneration hold their 1/f and offset under the pair's} 400 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=FA}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l20 lab=SA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=FB}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=SB}
C {sky130_fd_pr/res_high_po.sym} 420 120 0 0 {name=R1 W=1.41 L=112.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 90 0 1 {name=l25 lab=SA}
C {lab_pin.sym} 420 150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 400 120 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 120 0 0 {name=R2 W=1.41 L=112.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 90 0 1 {name=l28 lab=SB}
C {lab_pin.sym} 620 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l30 lab=VSS}

T {sink bias, replica of a sink at the same current: MPB at L 1.2 gives 1.7x reference, which leaves 0.6 to 1.6 uA in each cascode branch} 800 -60 0 0 0.25 0.25 {}
T {MPB: L of 1.2 lowers the branch current, so the mirror and its cascode fit below O1 at ff, 85 C and 1.62 V} 780 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MPB W=8 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=IB_GM1}
C {lab_pin.sym} 820 -170 0 1 {name=l34 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNB W=10 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 820 0 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l38 lab=SBX}
C {sky130_fd_pr/res_high_po.sym} 820 120 0 0 {name=RB W=1.41 L=112.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 90 0 1 {name=l39 lab=SBX}
C {lab_pin.sym} 820 150 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 800 120 0 0 {name=l41 lab=VSS}

T {nmos cascodes, weak inversion} 400 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MC1 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -190 0 1 {name=l42 lab=CA}
C {lab_pin.sym} 420 -160 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 380 -160 0 0 {name=l44 lab=VCN}
C {lab_pin.sym} 420 -130 0 1 {name=l45 lab=FA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MC2 W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -190 0 1 {name=l46 lab=O1}
C {lab_pin.sym} 620 -160 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 580 -160 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 620 -130 0 1 {name=l49 lab=FB}

T {cascode gate bias, weak diode over 240 squares: FA and FB sit 0.12 V or more above the sinks' Vdsat, tracking their degeneration} 1000 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MPC W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l52 lab=IB_GM1}
C {lab_pin.sym} 1020 -170 0 1 {name=l53 lab=VCN}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNC W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l54 lab=VCN}
C {lab_pin.sym} 1020 0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=VCN}
C {lab_pin.sym} 1020 30 0 1 {name=l57 lab=VCS}
C {sky130_fd_pr/res_high_po.sym} 1020 120 0 0 {name=RC W=1.41 L=338.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 90 0 1 {name=l58 lab=VCS}
C {lab_pin.sym} 1020 150 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1000 120 0 0 {name=l60 lab=VSS}

T {cascoded pmos mirror, 18 um2 at W/L 2 with the lower branch current: offset and noise stay as at L 5, and Vdsat is 0.15 V at ff, 85 C} 400 -760 0 0 0.25 0.25 {}
T {MM1, MM2: L of 3 because O1 sits only 0.45 V below VDD at ff, 85 C and 1.62 V} 380 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=MM1 W=6 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -730 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 420 -700 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l63 lab=CA}
C {lab_pin.sym} 420 -670 0 1 {name=l64 lab=MA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=MM2 W=6 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 620 -700 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l67 lab=CA}
C {lab_pin.sym} 620 -670 0 1 {name=l68 lab=MB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MM3 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -630 0 1 {name=l69 lab=MA}
C {lab_pin.sym} 420 -600 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 420 -570 0 1 {name=l72 lab=CA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MM4 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -630 0 1 {name=l73 lab=MB}
C {lab_pin.sym} 620 -600 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l75 lab=VCP}
C {lab_pin.sym} 620 -570 0 1 {name=l76 lab=O1}

T {pmos cascode bias, half-current sink replica into a diode: the mirror and the cascodes keep 60 mV or more over their Vdsat at every corner} 800 -760 0 0 0.25 0.25 {}
T {MPP: L of 0.9 sets VCP, which shares the headroom under O1 between MM2 and MM4 at ff, 85 C} 780 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -700 0 0 {name=MPP W=2 L=0.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -730 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 820 -700 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l79 lab=VCP}
C {lab_pin.sym} 820 -670 0 1 {name=l80 lab=VCP}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MNP W=5 L=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -630 0 1 {name=l81 lab=VCP}
C {lab_pin.sym} 820 -600 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 780 -600 0 0 {name=l83 lab=VBN}
C {lab_pin.sym} 820 -570 0 1 {name=l84 lab=SPX}
C {sky130_fd_pr/res_high_po.sym} 1000 -600 0 0 {name=RP W=1.41 L=225.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -630 0 1 {name=l85 lab=SPX}
C {lab_pin.sym} 1000 -570 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 980 -600 0 0 {name=l87 lab=VSS}
