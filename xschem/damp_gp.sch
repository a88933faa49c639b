v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
damp_gp.sch : damping unit at GP, load class 3 in the headphone range
============================================================================} -900 -1500 0 0 0.3 0.3 {}
T {Ports} -900 -1300 0 0 0.3 0.3 {}
T {Enable} -520 -1300 0 0 0.3 0.3 {}
T {Notes} -900 -760 0 0 0.3 0.3 {}
T {The chapter's GmD stage (section 3.4.3, Fig. 3.27(b)) at the gate of the
PMOS array: MD drives GP, its gate G is biased by the diode MR (RD) and
coupled to GP by CD. It presents 1/(GmD + 1/RD) in series with
CD (1 + GmD RD), GmD RD = 6 by the ratio of MD to MR. On only for SEG3
high and RNG low; damp's class 3 at O2 is untouched.} -900 -700 0 0 0.2 0.2 {}
T {A plain mirror of IB_DAMP is flat with temperature and goes as 1/R with
the poly corner, while gm/Id of MD falls as 1/T, so GmD spread 1.8 times
from ss_hot to ff_cold (80 to 130 allows 1.63). RL under MLA makes a
Widlar leg whose current rises with temperature: 82.7 uS at ss_hot,
102 at tt, 88 at ss_cold, 126 at ff_cold (1.53 times), at 10 MHz.} -900 -590 0 0 0.2 0.2 {}
T {Return matching (net DC current into GP): the return repeats the leg,
6 x (RL + MLA) as RR + MPA, below MRS = 6 x MLS, and MD = 6 x MR above
MDS = 6 x MRD. MLS and MRD are always-on copies of the source switches,
so leg and unit drop the same 1 to 2 mV there (in a Widlar leg 12 mV
across the return's switch alone cost 8 % of its current). MLX lifts MLA's drain one Vsg above G, to 1.1 to 1.3 V,
near GP at rest, so MLA and MPA see about the same Vds.} -900 -480 0 0 0.2 0.2 {}
T {CD bottom plate (c1, met3) goes to G, so its substrate capacitance lands
on the gate node and not on GP. GP sees only drains, the TG's GP side and
the follower's two input gates.} -900 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -880 -1220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -880 -1180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -880 -1140 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} -880 -1100 0 0 {name=p4 lab=SEG3}
C {devices/ipin.sym} -880 -1060 0 0 {name=p5 lab=SEG_B3}
C {devices/ipin.sym} -880 -1020 0 0 {name=p6 lab=RNG}
C {devices/ipin.sym} -880 -980 0 0 {name=p7 lab=RNG_B}
C {devices/iopin.sym} -880 -940 0 0 {name=p8 lab=IB_DAMP}
T {ENB = NAND(SEG3, RNG_B) and EN = NOR(SEG_B3, RNG): each one gate from
the pins, so EN and ENB change together as SEG and SEG_B do in damp,
and the TG, the keeper and both source switches each need one device.
Series source switches alone would double the TG and leave the keeper
to parallel devices. Minimum devices, no static current.} -520 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -1000 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -1030 0 1 {name=lMGN1d lab=ENB}
C {devices/lab_pin.sym} -520 -1000 0 0 {name=lMGN1g lab=SEG3}
C {devices/lab_pin.sym} -480 -970 0 1 {name=lMGN1s lab=ENA}
C {devices/lab_pin.sym} -480 -1000 0 1 {name=lMGN1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 -880 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -910 0 1 {name=lMGN2d lab=ENA}
C {devices/lab_pin.sym} -520 -880 0 0 {name=lMGN2g lab=RNG_B}
C {devices/lab_pin.sym} -480 -850 0 1 {name=lMGN2s lab=VSS}
C {devices/lab_pin.sym} -480 -880 0 1 {name=lMGN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1000 0 0 {name=MGP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -1030 0 1 {name=lMGP1s lab=VDD}
C {devices/lab_pin.sym} -320 -1000 0 0 {name=lMGP1g lab=SEG3}
C {devices/lab_pin.sym} -280 -970 0 1 {name=lMGP1d lab=ENB}
C {devices/lab_pin.sym} -280 -1000 0 1 {name=lMGP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -880 0 0 {name=MGP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -910 0 1 {name=lMGP2s lab=VDD}
C {devices/lab_pin.sym} -320 -880 0 0 {name=lMGP2g lab=RNG_B}
C {devices/lab_pin.sym} -280 -850 0 1 {name=lMGP2d lab=ENB}
C {devices/lab_pin.sym} -280 -880 0 1 {name=lMGP2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -1000 0 0 {name=MHP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -1030 0 1 {name=lMHP1s lab=VDD}
C {devices/lab_pin.sym} -120 -1000 0 0 {name=lMHP1g lab=SEG_B3}
C {devices/lab_pin.sym} -80 -970 0 1 {name=lMHP1d lab=ENO}
C {devices/lab_pin.sym} -80 -1000 0 1 {name=lMHP1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -880 0 0 {name=MHP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -910 0 1 {name=lMHP2s lab=ENO}
C {devices/lab_pin.sym} -120 -880 0 0 {name=lMHP2g lab=RNG}
C {devices/lab_pin.sym} -80 -850 0 1 {name=lMHP2d lab=EN}
C {devices/lab_pin.sym} -80 -880 0 1 {name=lMHP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1000 0 0 {name=MHN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=lMHN1d lab=EN}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=lMHN1g lab=SEG_B3}
C {devices/lab_pin.sym} 120 -970 0 1 {name=lMHN1s lab=VSS}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=lMHN1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -880 0 0 {name=MHN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -910 0 1 {name=lMHN2d lab=EN}
C {devices/lab_pin.sym} 80 -880 0 0 {name=lMHN2g lab=RNG}
C {devices/lab_pin.sym} 120 -850 0 1 {name=lMHN2s lab=VSS}
C {devices/lab_pin.sym} 120 -880 0 1 {name=lMHN2b lab=VSS}
T {NOR pull-up 0.84 um: two in series} -120 -820 0 0 0.2 0.2 {}
T {Leg and RD : G stays biased while the unit is off} 400 -1300 0 0 0.3 0.3 {}
T {IB_DAMP is damp's MREF, 4/1 um at 5.2 uA (tt). MLA is a copy of MREF
with RL in its source: 1.0 uA and 0.12 V across RL at tt, 0.75 uA
at ss_cold, 1.19 uA at ff_cold.} 400 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1100 0 0 {name=MLS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -1130 0 1 {name=lMLSs lab=VDD}
C {devices/lab_pin.sym} 380 -1100 0 0 {name=lMLSg lab=VSS}
C {devices/lab_pin.sym} 420 -1070 0 1 {name=lMLSd lab=LT}
C {devices/lab_pin.sym} 420 -1100 0 1 {name=lMLSb lab=VDD}
T {always on: 1/6 of MRS} 560 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -980 0 0 {name=RL W=0.35 L=118 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -1010 0 1 {name=lRLp lab=LT}
C {devices/lab_pin.sym} 400 -950 0 1 {name=lRLm lab=LS}
C {devices/lab_pin.sym} 380 -980 0 0 {name=lRLb lab=VSS}
T {res_high_po 0.35 x 118 um, 118 kohm at tt:
the Widlar degeneration, which sets GmD} 560 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -860 0 0 {name=MLA W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -890 0 1 {name=lMLAs lab=LS}
C {devices/lab_pin.sym} 380 -860 0 0 {name=lMLAg lab=IB_DAMP}
C {devices/lab_pin.sym} 420 -830 0 1 {name=lMLAd lab=LD}
C {devices/lab_pin.sym} 420 -860 0 1 {name=lMLAb lab=VDD}
T {same W and L as MREF, one model bin, so the
Widlar ratio holds at every corner} 560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -740 0 0 {name=MLX W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -770 0 1 {name=lMLXs lab=LD}
C {devices/lab_pin.sym} 380 -740 0 0 {name=lMLXg lab=G}
C {devices/lab_pin.sym} 420 -710 0 1 {name=lMLXd lab=G}
C {devices/lab_pin.sym} 420 -740 0 1 {name=lMLXb lab=VDD}
T {level shift: diode on G, puts LD one Vsg
(0.4 to 0.6 V) above G, near GP at rest} 560 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=MR W=1.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -650 0 1 {name=lMRd lab=G}
C {devices/lab_pin.sym} 380 -620 0 0 {name=lMRg lab=G}
C {devices/lab_pin.sym} 420 -590 0 1 {name=lMRs lab=MRS0}
C {devices/lab_pin.sym} 420 -620 0 1 {name=lMRb lab=VSS}
T {RD: 1.0 uA at tt, 64 kohm; L of 2 so that MD's
current moves 3 % with GP from 0.8 to 1.2 V} 560 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MRD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lMRDd lab=MRS0}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lMRDg lab=VDD}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lMRDs lab=VSS}
C {devices/lab_pin.sym} 420 -500 0 1 {name=lMRDb lab=VSS}
T {always on: 1/6 of MDS} 560 -510 0 0 0.2 0.2 {}
T {Unit : MD and its return, switched at their sources} 1200 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=MD W=1.5 L=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=lMDd lab=GP}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=lMDg lab=G}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=lMDs lab=MDS}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=lMDb lab=VSS}
T {MD = 6 x MR: GmD 96 uS at tt (6.3 uA), GmD RD = 6;
its drain (5.7 fF) is the unit's only device on GP} 1360 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MDS W=1 L=0.15 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=lMDSd lab=MDS}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lMDSg lab=EN}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=lMDSs lab=VSS}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=lMDSb lab=VSS}
T {6 x MRD: 1.0 mV, as MRD drops} 1360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1100 0 0 {name=MRS W=2 L=0.15 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 1 {name=lMRSs lab=VDD}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=lMRSg lab=ENB}
C {devices/lab_pin.sym} 1220 -1070 0 1 {name=lMRSd lab=RS}
C {devices/lab_pin.sym} 1220 -1100 0 1 {name=lMRSb lab=VDD}
T {6 x MLS: 2.0 mV, as MLS drops} 1360 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -980 0 0 {name=RR W=0.35 L=118 model=res_high_po spiceprefix=X mult=6}
C {devices/lab_pin.sym} 1200 -1010 0 1 {name=lRRp lab=RS}
C {devices/lab_pin.sym} 1200 -950 0 1 {name=lRRm lab=RSS}
C {devices/lab_pin.sym} 1180 -980 0 0 {name=lRRb lab=VSS}
T {6 x RL} 1360 -990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -860 0 0 {name=MPA W=4 L=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -890 0 1 {name=lMPAs lab=RSS}
C {devices/lab_pin.sym} 1180 -860 0 0 {name=lMPAg lab=IB_DAMP}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=lMPAd lab=GP}
C {devices/lab_pin.sym} 1220 -860 0 1 {name=lMPAb lab=VDD}
T {return, 6 x MLA: sources what MD sinks, 0.32 uA
or less net, GP 0.8 to 1.2 V; drains 10.9 fF on GP} 1360 -870 0 0 0.2 0.2 {}
T {Coupling capacitor and its plate} 2000 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -1100 0 0 {name=CD1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -1130 0 1 {name=lCD1t lab=CPL}
C {devices/lab_pin.sym} 2000 -1070 0 1 {name=lCD1b lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1100 0 0 {name=CD2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1130 0 1 {name=lCD2t lab=CPL}
C {devices/lab_pin.sym} 2200 -1070 0 1 {name=lCD2b lab=G}
T {CD 2.3 pF in two plates of 23.5 um:
CD (1 + GmD RD) = 16 pF at tt} 2300 -1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -900 0 0 {name=MTN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -930 0 1 {name=lMTNd lab=CPL}
C {devices/lab_pin.sym} 1980 -900 0 0 {name=lMTNg lab=EN}
C {devices/lab_pin.sym} 2020 -870 0 1 {name=lMTNs lab=GP}
C {devices/lab_pin.sym} 2020 -900 0 1 {name=lMTNb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -900 0 0 {name=MTP W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=lMTPs lab=CPL}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=lMTPg lab=ENB}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=lMTPd lab=GP}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=lMTPb lab=VDD}
T {TG 0.57 to 2.2 kohm at GP's rest over the corners
(ss_cold, GP 0.77 V, worst), 3 % of RD; its GP
side adds 5.4 fF when open} 2300 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -700 0 0 {name=MKN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=lMKNd lab=CPL}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=lMKNg lab=ENB}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=lMKNs lab=GPF}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=lMKNb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -700 0 0 {name=MKP W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=lMKPs lab=CPL}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=lMKPg lab=EN}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=lMKPd lab=GPF}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=lMKPb lab=VDD}
T {MKN and MKP hold CPL at GPF while the unit is off, so
that CD keeps the charge it has at GP and G and a class
change during a tone dumps none. Minimum devices: they
carry only the plate's charging current.} 2300 -710 0 0 0.2 0.2 {}
T {Follower of GP} 3000 -1300 0 0 0.3 0.3 {}
T {GPF follows GP from 0.3 to 1.55 V with two five-transistor OTAs
in parallel on one output: an nfet_01v8 pair with a PMOS mirror for
the top of the range and a pfet_01v8_lvt pair with an NMOS mirror for
the bottom. The NMOS pair is plain Vt so that its drain stays above
its tail where GP is 70 mV under VDD; the mirrors are long and wide
(weak inversion) for their Vds error. Each tail 0.31 uA at tt.
GPF stays within 12 mV of GP (ss_hot, GP 1.55 V); the two input
gates add 8.7 fF to GP.} 3000 -1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1000 0 0 {name=MBP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1030 0 1 {name=lMBPs lab=VDD}
C {devices/lab_pin.sym} 2980 -1000 0 0 {name=lMBPg lab=IB_DAMP}
C {devices/lab_pin.sym} 3020 -970 0 1 {name=lMBPd lab=FOLB}
C {devices/lab_pin.sym} 3020 -1000 0 1 {name=lMBPb lab=VDD}
T {5.2 uA / 16 = 0.32 uA from MREF} 3160 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -880 0 0 {name=MBN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -910 0 1 {name=lMBNd lab=FOLB}
C {devices/lab_pin.sym} 2980 -880 0 0 {name=lMBNg lab=FOLB}
C {devices/lab_pin.sym} 3020 -850 0 1 {name=lMBNs lab=VSS}
C {devices/lab_pin.sym} 3020 -880 0 1 {name=lMBNb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -500 0 0 {name=MBT W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=lMBTd lab=FOLT}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=lMBTg lab=FOLB}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=lMBTs lab=VSS}
C {devices/lab_pin.sym} 3320 -500 0 1 {name=lMBTb lab=VSS}
T {NMOS tail, copy of MBN, weak inversion} 3460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -620 0 0 {name=MB1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=lMB1d lab=FOLX}
C {devices/lab_pin.sym} 3280 -620 0 0 {name=lMB1g lab=GP}
C {devices/lab_pin.sym} 3320 -590 0 1 {name=lMB1s lab=FOLT}
C {devices/lab_pin.sym} 3320 -620 0 1 {name=lMB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -620 0 0 {name=MB2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -650 0 1 {name=lMB2d lab=GPF}
C {devices/lab_pin.sym} 3580 -620 0 0 {name=lMB2g lab=GPF}
C {devices/lab_pin.sym} 3620 -590 0 1 {name=lMB2s lab=FOLT}
C {devices/lab_pin.sym} 3620 -620 0 1 {name=lMB2b lab=VSS}
T {NMOS pair 2/1 um} 3760 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -740 0 0 {name=MB3 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=lMB3s lab=VDD}
C {devices/lab_pin.sym} 3280 -740 0 0 {name=lMB3g lab=FOLX}
C {devices/lab_pin.sym} 3320 -710 0 1 {name=lMB3d lab=FOLX}
C {devices/lab_pin.sym} 3320 -740 0 1 {name=lMB3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -740 0 0 {name=MB4 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=lMB4s lab=VDD}
C {devices/lab_pin.sym} 3580 -740 0 0 {name=lMB4g lab=FOLX}
C {devices/lab_pin.sym} 3620 -710 0 1 {name=lMB4d lab=GPF}
C {devices/lab_pin.sym} 3620 -740 0 1 {name=lMB4b lab=VDD}
T {PMOS mirror 8/4 um, Vsg 0.3 to 0.4 V} 3760 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -760 0 0 {name=MBX W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -790 0 1 {name=lMBXd lab=FOLP}
C {devices/lab_pin.sym} 2980 -760 0 0 {name=lMBXg lab=FOLB}
C {devices/lab_pin.sym} 3020 -730 0 1 {name=lMBXs lab=VSS}
C {devices/lab_pin.sym} 3020 -760 0 1 {name=lMBXb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -640 0 0 {name=MBD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=lMBDs lab=VDD}
C {devices/lab_pin.sym} 2980 -640 0 0 {name=lMBDg lab=FOLP}
C {devices/lab_pin.sym} 3020 -610 0 1 {name=lMBDd lab=FOLP}
C {devices/lab_pin.sym} 3020 -640 0 1 {name=lMBDb lab=VDD}
T {MBX and MBD: a PMOS reference in weak inversion
for MBU, whose Vdsat then leaves it saturated with
GP at rest (a copy of MREF would not be)} 2500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -1000 0 0 {name=MBU W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -1030 0 1 {name=lMBUs lab=VDD}
C {devices/lab_pin.sym} 3980 -1000 0 0 {name=lMBUg lab=FOLP}
C {devices/lab_pin.sym} 4020 -970 0 1 {name=lMBUd lab=FOLU}
C {devices/lab_pin.sym} 4020 -1000 0 1 {name=lMBUb lab=VDD}
T {PMOS tail, copy of MBD} 4160 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -880 0 0 {name=MB5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -910 0 1 {name=lMB5s lab=FOLU}
C {devices/lab_pin.sym} 3980 -880 0 0 {name=lMB5g lab=GP}
C {devices/lab_pin.sym} 4020 -850 0 1 {name=lMB5d lab=FOLY}
C {devices/lab_pin.sym} 4020 -880 0 1 {name=lMB5b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -880 0 0 {name=MB6 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -910 0 1 {name=lMB6s lab=FOLU}
C {devices/lab_pin.sym} 4280 -880 0 0 {name=lMB6g lab=GPF}
C {devices/lab_pin.sym} 4320 -850 0 1 {name=lMB6d lab=GPF}
C {devices/lab_pin.sym} 4320 -880 0 1 {name=lMB6b lab=VDD}
T {PMOS pair 2/1 um} 4460 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -760 0 0 {name=MB7 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -790 0 1 {name=lMB7d lab=FOLY}
C {devices/lab_pin.sym} 3980 -760 0 0 {name=lMB7g lab=FOLY}
C {devices/lab_pin.sym} 4020 -730 0 1 {name=lMB7s lab=VSS}
C {devices/lab_pin.sym} 4020 -760 0 1 {name=lMB7b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -760 0 0 {name=MB8 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -790 0 1 {name=lMB8d lab=GPF}
C {devices/lab_pin.sym} 4280 -760 0 0 {name=lMB8g lab=FOLY}
C {devices/lab_pin.sym} 4320 -730 0 1 {name=lMB8s lab=VSS}
C {devices/lab_pin.sym} 4320 -760 0 1 {name=lMB8b lab=VSS}
T {NMOS mirror 4/4 um} 4460 -770 0 0 0.2 0.2 {}
