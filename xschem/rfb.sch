v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -560 0 0 0.4 0.4 {}
T {rfb.sch : matched input and feedback resistors} 0 -530 0 0 0.4 0.4 {}
T {============================================================} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=IN}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=INN}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=OUT}

T {Rin and Rf, 10 kohm each, equal geometry for a gain of -1} 0 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RIN W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=INN}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RF W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l4 lab=INN}
C {lab_pin.sym} 200 -370 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=VSS}
