* damp_gp : damping unit at GP, the cell alone
* ============================================================================
* damp_gp.sp : follower, net current, conductance and capacitance at GP
* ============================================================================
* The cell alone, on its schematic. GP is a voltage source. IB_DAMP comes
* from the bias cell as in the core, with a copy of damp's XMREF as its
* diode, so that the leg follows the reference over the corners as it will in
* the core. GP's rest level comes from a replica of one finger of gm3's PMOS
* array (MPS, pfet_01v8 8/0.15 um) at 3.5 uA, which gives GP at rest within
* 20 mV of the core's operating point at the four sign-off corners.
*
* gmd_us is the real part of the cell's admittance at GP at 10 MHz with the
* unit on, and cgp_ff its imaginary part over w with the unit off.

.include ../build/xschem/damp_gp.spice

* supplies: the cell has a rail of its own so that its current reads alone
vdd    vdd    0     {vdd}
vddc   vddc   vdd   0

* control pins, unit on (class 3, headphone); the analyses alter them
vseg   seg3   0     {vdd}
vsegb  seg_b3 0     0
vrng   rng    0     0
vrngb  rng_b  0     {vdd}

* reference: the bias cell into a copy of damp's XMREF; its other outputs
* are held 1.1 V below VDD, where their consumers' diodes hold them
xbias  vdd 0 rng rng_b ib_gm1 ib_gm2 ib_damp ib_ab  bias
XMREF  ib_damp ib_damp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16
+      pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
eleg   leg    0     vdd 0 1
vleg   legs   leg   -1.1
vgm1   ib_gm1 legs  0
vgm2   ib_gm2 legs  0
vab    ib_ab  legs  0

* GP at rest: replica of one PMOS output finger at the array's quiescent
* current per finger
XMPS   gpr gpr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32
+      pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
ipr    gpr    0     3.5u

* GP itself
vgp    gp     0     dc 1.0 ac 1

* CD's two plates alone, to read CD at the corner
XCR1   cr 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
XCR2   cr 0 sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 MF=1 m=1
vcr    cr     0     dc 0 ac 1

xdut   vddc 0 gp seg3 seg_b3 rng rng_b ib_damp  damp_gp

.control
set num_threads=1

* --- unit on, GP at rest ----------------------------------------------------
op
let gpr_v = v(gpr)
let vdd_v = v(vdd)
set gp_rest = "$&gpr_v"
set rail = "$&vdd_v"
alter vgp dc = $gp_rest
op
let icell = -1e6 * i(vddc)
set icell_on = "$&icell"
* Vds - Vdsat of every device that must be saturated (switches, logic, the
* keeper and the TG are left out; MR, MLX, MBN, MB3 and MB7 are diodes)
let hr = vector(19)
let hr[0]  = abs(@m.xdut.xmla.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmla.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[1]  = abs(@m.xdut.xmlx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmlx.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[2]  = abs(@m.xdut.xmr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmr.msky130_fd_pr__nfet_01v8[vdsat])
let hr[3]  = abs(@m.xdut.xmd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmd.msky130_fd_pr__nfet_01v8[vdsat])
let hr[4]  = abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[5]  = abs(@m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[6]  = abs(@m.xdut.xmbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbn.msky130_fd_pr__nfet_01v8[vdsat])
let hr[7]  = abs(@m.xdut.xmbt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbt.msky130_fd_pr__nfet_01v8[vdsat])
let hr[8]  = abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let hr[9]  = abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat])
let hr[10] = abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[11] = abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[12] = abs(@m.xdut.xmbx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbx.msky130_fd_pr__nfet_01v8[vdsat])
let hr[13] = abs(@m.xdut.xmbd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmbd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[14] = abs(@m.xdut.xmbu.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmbu.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[15] = abs(@m.xdut.xmb5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[16] = abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hr[17] = abs(@m.xdut.xmb7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb7.msky130_fd_pr__nfet_01v8[vdsat])
let hr[18] = abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom (V): MLA MLX MR MD MPA MBP MBN MBT MB1 MB2 MB3 MB4 MBX MBD MBU MB5 MB6 MB7 MB8"
print hr[0] hr[1] hr[2] hr[3] hr[4] hr[5] hr[6] hr[7] hr[8] hr[9] hr[10] hr[11] hr[12] hr[13] hr[14] hr[15] hr[16] hr[17] hr[18]
let satmin = 1000 * vecmin(hr)
set sat = "$&satmin"

* --- conductance at 10 MHz and equivalent capacitance at 10 kHz, unit on ---
ac lin 1 10meg 10meg
let y = -i(vgp)
let g = 1e6 * real(y)
set gmd = "$&g"
ac lin 1 10k 10k
let y = -i(vgp)
let ceq = imag(y) / (2 * pi * 1e4)
let cd = -imag(i(vcr)) / (2 * pi * 1e4)
let ratio = ceq / cd - 1
let ceqp = 1e12 * ceq
set gmdrd = "$&ratio"
set ceq_pf = "$&ceqp"

* --- net DC current into GP, GP 0.8 to 1.2 V, three codes -----------------
dc vgp 0.8 1.2 0.01
let inet = 1e6 * vecmax(abs(i(vgp)))
set in_on = "$&inet"
alter vseg dc = 0
alter vsegb dc = $rail
dc vgp 0.8 1.2 0.01
let inet = 1e6 * vecmax(abs(i(vgp)))
set in_seg = "$&inet"

* --- follower with the unit off by SEG3, GP 0.3 to 1.55 V ------------------
dc vgp 0.3 1.55 0.01
let trk = 1000 * vecmax(abs(v(xdut.cpl) - v(gp)))
set trk_seg = "$&trk"

* --- capacitance at GP with the unit off, GP at rest -----------------------
alter vgp dc = $gp_rest
op
let icell = -1e6 * i(vddc)
set icell_off = "$&icell"
ac lin 1 10meg 10meg
let y = -i(vgp)
let c = 1e15 * imag(y) / (2 * pi * 1e7)
set cgp = "$&c"

* --- the other code that turns the unit off: class 3 in line-out ----------
alter vseg dc = $rail
alter vsegb dc = 0
alter vrng dc = $rail
alter vrngb dc = 0
dc vgp 0.8 1.2 0.01
let inet = 1e6 * vecmax(abs(i(vgp)))
set in_rng = "$&inet"
dc vgp 0.3 1.55 0.01
let trk = 1000 * vecmax(abs(v(xdut.cpl) - v(gp)))
set trk_rng = "$&trk"

* --- figures ---------------------------------------------------------------
let t1 = $trk_seg
let t2 = $trk_rng
let gp_track_mv = t1
if t2 > t1
  let gp_track_mv = t2
end
let n1 = $in_on
let n2 = $in_seg
let n3 = $in_rng
let gp_inet_ua = n1
if n2 > gp_inet_ua
  let gp_inet_ua = n2
end
if n3 > gp_inet_ua
  let gp_inet_ua = n3
end
let gmd_us = $gmd
let cgp_ff = $cgp
let gmd_rd = $gmdrd
let ceq_pf = $ceq_pf
let gp_rest_v = $gp_rest
let icell_on_ua = $icell_on
let icell_off_ua = $icell_off
let sat_mv = $sat
print gp_track_mv
print gp_inet_ua
print gmd_us
print cgp_ff
print gmd_rd
print ceq_pf
print gp_rest_v
print icell_on_ua
print icell_off_ua
print sat_mv
.endc
.end
