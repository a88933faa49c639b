# piccolo-drive datasheet

Class-AB headphone and line driver, hard IP in SKY130, 1.8 V.

## 1 Function

piccolo-drive drives 32 ohm headphones or a 10 kohm line input from the
shared 1.8 V rail of an application processor's audio path. It is an
inverting amplifier of gain -1 whose input and feedback resistors (rfb,
about 10 kohm each, res_high_po) sit beside the core. The amplifier has
three stages with nested Miller compensation. The second stage's output O2
carries a damping network whose conductance GmD follows the load, one
setting per decade of load capacitance, so the loop keeps its phase margin
for every load from 1 pF to 10 nF. The host's load detection selects the
setting with the 2-bit load class LC, and LINE selects the range, each with
its own bias and compensation. The design follows the load-capacitance-aware
compensation of V. Dhanasekaran, "Baseband analog circuits in
deep-submicron CMOS technologies targeted for mobile multimedia", Ph.D.
dissertation, Texas A&M University, 2008, chapter III.

The blocks are shown below.

```
             Rf 10k (rfb)
       +------/\/\/-------------------------------------------+
       |                                                      |
IN ---/\/\/--+--(-)                                            |
   Rin 10k   |   gm1 --O1--> gm2 --O2--+--> classab --GP--+    |
VREF --------+--(+)   |                |          |       gm3 -+--> OUT
                      |                |          +-- damp_gp  |
                      |                +------ O2 (GN) ---+    |
                      +--- Cc1 ----------------------------)----+
                      +--- miller (MIL) --- CCX -----------)----+
                                       +-- damp (GmD by SEG)   |
                                       +-- CD2 ---------------+
bias (beta multiplier, start-up, legs scaled by RNG) feeds every stage.
CLK, RST_N, LC1 LC0, LINE --> ctrl (sky130_fd_sc_hd) --> SEG[3:0], RNG, MIL
```

The blocks are listed in the table below.

| block | function | form |
|---|---|---|
| gm1 | folded cascode, pfet_01v8_lvt input pair | xschem, drawn in the core |
| gm2 | common source, drives O2 | xschem, drawn in the core |
| damp | four GmD settings at O2 with RD and CD, switched by SEG; a follower of O2 holds the plates of the unselected ones | xschem, drawn in the core |
| damp_gp | one GmD unit at GP for class 3 in the headphone range, with its return, and a complementary follower of GP for its plate | xschem, drawn in the core |
| miller | switch of CCX to O1 under MIL, and a follower of O1 that holds CCX while it is off | xschem, drawn in the core |
| classab | folded-mesh control of the output pair's quiescent current | xschem, drawn in the core |
| gm3 | output array, 40 units with sense replicas | xschem, drawn in the core |
| Cc1, CCX, CD2 | outer Miller (2.4 pF), large Miller for classes 2 and 3 and line-out (10.1 pF), inner damping (55 fF) | MIM, drawn in the core |
| bias | beta multiplier with start-up, legs per range that ramp over about 20 us | xschem |
| rfb | Rin and Rf | xschem |
| ctrl | synchronisers, decoding of SEG, RNG and MIL, reset code | SystemVerilog, sky130_fd_sc_hd |

## 2 Pins

The top cell piccolo_drive has the ports below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | mid-rail reference from the host, carries no current |
| IN | input | signal input, through Rin |
| OUT | output | to the load, which returns to mid-rail |
| CLK | input | control clock, 10 MHz in the testbenches |
| RST_N | input | asynchronous reset, active low |
| LC1, LC0 | input | load class |
| LINE | input | 0 selects the headphone range, 1 the line-out range |

After reset the driver runs class 3 in the headphone range, whose setting
keeps the most margin over the whole load range. LC and LINE pass two
synchronising flops, and SEG, RNG and MIL load a new code only when two
successive synchronised samples agree. A change therefore takes effect at
the fourth rising edge of CLK after it, and CLK may stop after that edge.
LC bits that change one CLK period apart never select the intermediate
class, and an edge that meets a change inside the flops' setup window only
delays the new code by one edge.

## 3 Operating conditions

The driver is specified over the conditions below.

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| load, headphone range | 32 ohm to mid-rail, 1 pF to 10 nF to VSS |
| load, line-out range | 10 kohm to mid-rail, 1 pF to 10 nF to VSS |
| output | 1.0 Vpp at 1 kHz into 32 ohm with 100 pF (class 1) for the THD figure |
| load class | k for a load above 10^k pF and up to 10^(k+1) pF, class 0 from 1 pF |

## 4 Electrical characteristics

The table below gives every row of the specification and the rows of the
project's own at the four sign-off corners: tt (1.80 V, 27 C), ss_hot
(1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with
slow passives at the slow corners and fast ones at the fast corner. Every
figure comes from the clean-clone CI run that the README names (`signoff
run signoff/piccolo.toml`). The source column says whether the core was
simulated as extracted from its layout, on the schematic, or by the model.
Where a row sweeps loads, ranges or levels, the cell gives the worst value
at that corner.

| row | limit | source | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|
| function_tt: gain after power-up (V/V) | -1.01 to -0.99 | extracted | -0.99998 |  |  |  | met |
| function: gain after power-up (V/V) | -1.01 to -0.99 | extracted | -0.99998 | -0.99996 | -0.99998 | -0.99998 | met |
| pm: loop phase margin, 1 pF to 10 nF, RL of the range (deg) | 45 min | extracted | 67.7 | 65.3 | 74.5 | 65.7 | met |
| pm_headphone_unloaded: RL open and 10 kohm (deg) | 45 min | extracted | 71.2 | 71.6 | 76.1 | 67.6 | met |
| pm_decade_tops: top of each decade (deg) | 45 min | extracted | 67.7 | 65.3 | 74.5 | 65.7 | met |
| gm: gain margin, loads of pm (dB) | 10 min | extracted | 16.1 | 17.3 | 14.4 | 15.3 | met |
| gm_headphone_unloaded (dB) | 10 min | extracted | 23.1 | 22.7 | 16.9 | 20.5 | met |
| pm_aim: phase margin, loads of pm (deg) | 55 min | extracted | 67.7 | 65.3 | 74.5 | 65.7 | met |
| pm_aim_headphone_unloaded (deg) | 55 min | extracted | 71.2 | 71.6 | 76.1 | 67.6 | met |
| gm_aim: gain margin, loads of pm (dB) | 12 min | extracted | 16.1 | 17.3 | 14.4 | 15.3 | met |
| gm_aim_headphone_unloaded (dB) | 12 min | extracted | 23.1 | 22.7 | 16.9 | 20.5 | met |
| gm_aim_decade_ends: RL open, ends of the decades (dB) | 12 min | extracted | 23.3 | 22.7 | 16.9 | 21.2 | met |
| classab_pm: class-AB loop margin (deg) | 45 min | schematic | 70.9 | 73.6 | 73.5 | 57.7 | met |
| startup: settling after the ramp (us) | 0 to 50 | schematic | 3.3 | 4.4 | 4.4 | 3.6 | met |
| thd at 1 kHz, 1.0 Vpp, 32 ohm with 100 pF (class 1) (dB) | -60 max | extracted | -103.0 | -96.9 | -104.5 | -105.7 | met |
| thd_stretch: thd's point, 32 ohm with 100 pF (class 1) (dB), stretch | -75 max | extracted | -103.0 |  |  |  | met |
| psrr_1k (dB) | 60 min | extracted | 68.4 | 66.1 | 65.0 | 70.3 | met |
| psrr_20k (dB) | 35 min | extracted | 43.1 | 40.4 | 41.3 | 45.8 | met |
| psrr_20k_aim (dB) | 38 min | extracted | 43.1 | 40.4 | 41.3 | 45.8 | met |
| psrr_1m (dB), stretch | 20 min | extracted | 9.2 | 6.9 | 7.7 | 11.7 | missed |
| noise, 20 Hz to 20 kHz (uVrms) | 20 max | schematic | 12.0 | 13.5 | 12.0 | 10.9 | met |
| offset, mean -/+ 3 sigma of 30 samples (mV) | -15 to 15 | schematic | -5.53, 7.28 | -5.60, 7.42 | -5.82, 7.44 | -5.41, 7.17 | met |
| saturation: smallest Vds - Vdsat (mV) | 50 min | schematic | 76.2 | 69.7 | 64.1 | 83.4 | met |
| iq_headphone, 10 pF, class 0 (mA) | 1.2 max | extracted | 0.818 |  |  |  | met |
| iq_line, 10 pF, class 0 (mA) | 0.4 max | extracted | 0.283 |  |  |  | met |
| iq_headphone_mismatch, mean + 3 sigma of 30 samples (mA) | 1.2 max | extracted | 1.051 |  |  |  | met |
| change_step: OUT step of class and range changes, 1 kHz tone (mV) | 10 max | extracted | 5.2 | 6.5 | 5.6 | 6.3 | met |
| thd_outpath: THD with 2 ohm in VDD, VSS and OUT, 32 ohm with 100 pF (class 1) (dB) | -60 max | extracted |  | -94.6 | -94.8 |  | met |
| outpath: largest pin-to-unit resistance, 15.6 mA (ohm) | 2 max | extracted, with resistance | 1.07 |  |  |  | met |
| model_ugb: unity crossing of the driver's loop gain, model against extracted, 100 pF (%) | -20 to 20 | model | 9.6 | 8.3 | 7.9 | 12.2 | met |
| model_ugb_headphone: unity crossing of the driver's loop gain, model against extracted, headphone range (%) | -20 to 20 | model | 9.6 | 8.3 | 7.9 | 12.2 | met |
| model_thd: the model's THD at the thd row's point (dB) | -60 max | model | -98.3 | -92.1 | -98.2 | -101.8 | met |
| gp_follower: damp_gp's held plate less GP, 0.3 to 1.55 V (mV) | 20 max | schematic | 6.1 | 11.6 | 11.3 | 7.0 | met |
| gp_return: damp_gp's net current into GP (uA) | 1 max | schematic | 0.28 | 0.28 | 0.23 | 0.32 | met |
| logic_bench: mismatches against the model (count) | 0 max | RTL, Icarus | 0 |  |  |  | met |
| logic_reset: unknown outputs after reset (count) | 0 max | routed netlist, Icarus | 0 |  |  |  | met |
| flow_slack_slow: worst setup or hold slack (ns) | 0 min | routed, slow Liberty | 0.695 |  |  |  | met |
| flow_slack_fast (ns) | 0 min | routed, fast Liberty | 0.218 |  |  |  | met |
| flow_violations: detailed-route DRC and antenna (count) | 0 max | routed | 0 |  |  |  | met |

The CI run (2026-12-23) took 62.1 minutes on 8 cores and ended `signoff run
signoff/piccolo.toml` in SIGNOFF PASS. psrr_1m is a stretch row, reported
and not judged. The logic and flow rows sit at tt, because no corner bears
on an Icarus run and the flow times its own slow and fast Liberty corners.

## 5 Damping settings and load classes

Each setting of damp at O2 is designed at the top of its decade, where the
inner pole pair of gm2 and gm3 is least damped. RD times CD is the same in
every setting. Every GmD unit has a bias leg of its own, and the GmD is the
same in both ranges. The settings are given below (damp schematic).

| class | loads | GmD at O2 | CD | Miller capacitance | GmD at GP (damp_gp) |
|---|---|---|---|---|---|
| 0 | 1 to 10 pF | 50 uS | 2 x 28.9 x 28.9 um MIM | 2.4 pF (12.5 pF line-out) | off |
| 1 | 12 to 100 pF | 16 uS | 23 x 23 um MIM | 2.4 pF (12.5 pF line-out) | off |
| 2 | 120 pF to 1 nF | 5 uS | 12.8 x 12.8 um MIM | 12.5 pF | off |
| 3 | 1.2 to 10 nF | 1.6 uS | 7.3 x 7.3 um MIM | 12.5 pF | about 100 uS with 16 pF in the headphone range, off in line-out |

Every setting keeps its bias leg and its gate node biased whether it is
selected or not. SEG switches the coupling gate between O2 and CD, and the
damping transistor and its return mirror at their sources. While a setting
is off, a follower of O2 (O2F, 0.3 uA) holds its plate through a minimum
switch, so that CD keeps the charge that it has when selected. damp_gp is
built the same way at GP, with a follower that has both an NMOS and a PMOS
input pair, because GP swings from 0.3 to 1.55 V, and the miller cell holds
CCX at O1's level while MIL is low. The bias legs of the range change over
about 20 us. The change testbench plays a 1 kHz tone of 1.0 Vpp into
32 ohm and 1 nF with ctrl clocked on transistors. It takes class 1 to 3
where GP is lowest and back to class 1 on the other crest. LINE then moves
to the line-out range at a zero crossing of the tone and returns to the
headphone range where GP is lowest. OUT leaves the tone by 5.2 to 6.5 mV at
the four corners, against the 10 mV of the project's change_step row
(extracted core, the CI run of section 4). A change to line-out at the
crest of the tone steps OUT by more, and the testbench does not run it. The
notes on the class change and on the range change give the switches that
came before and why they stepped OUT by up to 38 and 151 mV. The damping sweep
(doc/damping_sweep.md, `make sweep`) and the note on damping at GP give the
sizes and what each part is worth.

The phase margin against load is shown below for both ranges at tt and at
ff_cold, where it is least (loop testbench, extracted core, `make plots` of
2026-12-22 on the final core). In the headphone range the margin is 67 to 71
degrees up to 100 pF, where Cc1 alone compensates, and rises to about 87
degrees where CCX joins at class 2. It then falls toward 10 nF, where it is
least in line-out.

![phase margin against load](plots/pm_vs_load.png)

The loop gain and phase at 1 pF (class 0) and 10 nF (class 3) in the
headphone range at tt are shown below (same run). The gain margin at 10 nF
is 16.0 dB or more at the four corners in the CI run, against the 10 dB of
the project's own gm rows and the 12 dB of its gm_aim rows.

![loop gain](plots/loop_gain.png)

![loop phase](plots/loop_phase.png)

## 6 Quiescent current

The supply current at rest, with no signal and CLK stopped, is given below
for each range and class at tt (iq testbench, extracted core, `signoff sim
signoff/piccolo.toml iq --corner tt --at line=0,1 --at cload=10p,100p,1n,10n`).
Class 3 in the headphone range draws the most, because damp_gp's unit and
its return conduct there (about 6 uA); among the others class 0 draws the
most, because its damping transistor and return at O2 carry the most
current. The legs of all four classes, the followers of O1, O2 and GP and
damp_gp's leg draw a few uA in every class.

| range | class 0 | class 1 | class 2 | class 3 |
|---|---|---|---|---|
| headphone (mA) | 0.818 | 0.816 | 0.816 | 0.821 |
| line-out (mA) | 0.283 | 0.281 | 0.281 | 0.281 |

Across the corners the class-0 current spreads 1.42 times in the headphone
range and 1.48 times in line-out, as the table below gives (iq testbench,
extracted core; tt from the CI run, the other corners from `signoff sim` of
the same testbench).

| range | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| headphone (mA) | 0.818 | 0.692 | 0.691 | 0.981 |
| line-out (mA) | 0.283 | 0.236 | 0.236 | 0.349 |

## 7 Supply rejection and noise

Supply rejection from VDD to OUT into 32 ohm with 100 pF at tt is shown
below (psrr testbench, extracted core, `make plots`). It follows the loop
gain, so it falls at 20 dB a decade above about 1 kHz.

![supply rejection](plots/psrr.png)

The output noise density at tt, with the feedback resistors, is shown
below (noise testbench, schematic, `make plots`).

![output noise density](plots/noise.png)

## 8 Layout

The core (gm1, gm2, damp, damp_gp, miller, classab, gm3 and the
compensation capacitors) measures 153.5 by 635.0 um (0.097 mm2).
layout/core.tcl draws it in Magic from the kit's device generators (`make
layout`). Each block is placed at coordinates of its own, each row's metal-2
tracks are listed in the script, and each net that joins rows rises on a
metal-3 column at an x that the script gives. From the bottom edge up, the
core holds the output array with the VDD, OUT and VSS pins on that edge,
classab, the capacitors of classab, damp's capacitors, damp_gp's three rows
(NMOS, PMOS and its poly resistors) with its capacitor, damp's switch rows
with gm2, the last stages of damp's return sources (whose drains are O2),
gm1, the rest of damp's sources, the miller row, and Cc1 with CCX. GP and
O2 leave the array's gate rails on columns of their own, the two halves of
CLS sit either side of GP's column and COY beside O2's, and GP crosses
damp's capacitor band on metal 4, over the metal-3 bridges to damp's
plates, to reach damp_gp's devices on GP, which stand at the right end of
their rows beside the lane. OUT rises on a metal-4 lane at the right edge.
gm1's input pair is split A B B A between dummies in a well of its own, and
its mirrors, cascodes, sinks and the sinks' degeneration resistors XR1 and
XR2 are split the same way. bias, rfb and ctrl are not drawn. The core
passes DRC in KLayout and Magic with zero errors and matches its schematic
in LVS (`signoff run signoff/core.toml`).

![core layout](core_layout.png)

### 8.1 Output path

Each polarity of the output array is one row of 20 units, with the sense
replica, one finger of a unit, in the middle of the row. The two halves
stand side by side on the bottom edge. Every source, drain and unit-ring
side carries a metal-2 finger with vias along its length. The lower half
of each row gives its sources and unit rings to its supply plate on metal 3
(VDD over the PMOS half, VSS over the NMOS half), which runs 10 um wide or
more down to its pin. The upper half gives the drains to an OUT band on
metal 3, tied by a field of via3 to the OUT plate on metal 4, which covers
both rows 10.6 um high and reaches the OUT pin between the halves with a
leg 10 um wide. The outpath bench extracts OUT, VDD and VSS with Magic's
resistance extraction and shares 15.6 mA among the units. The table below
gives its figures for the drawn core.

| path | resistance (ohm) |
|---|---|
| VDD pin to the PMOS sources | 0.93 |
| PMOS drains to the OUT pin | 1.07 |
| OUT pin to the NMOS drains | 1.03 |
| NMOS sources to the VSS pin | 0.56 |

The current densities at 15.6 mA were worked out by hand from the drawn
widths against the kit's DC limits in its technology LEF, which are stated
for a junction temperature of 90 C and so cover 85 C. The bench does not
print them. They are listed below.

| layer | largest current | drawn | density | limit |
|---|---|---|---|---|
| metal 3, supply plates | 15.6 mA | 10 um | 1.6 mA/um | 6.8 mA/um |
| metal 4, OUT plate and leg | 15.6 mA | 10 um | 1.6 mA/um | 6.8 mA/um |
| metal 1 and 2, NMOS drain finger | 0.39 mA | 0.57 um | 0.7 mA/um | 2.8 mA/um |
| via, NMOS drain stripe | 0.78 mA | 18 cuts | 0.04 mA a cut | 0.29 mA |
| via2, NMOS drain finger | 0.78 mA | 6 cuts | 0.13 mA a cut | 0.48 mA |
| via3, OUT band of a unit | 0.78 mA | about 60 cuts | 0.01 mA a cut | 0.48 mA |

The swing row thd_outpath runs the THD testbench at ss_hot and ss_cold with
2 ohm in series with the core's VDD, VSS and OUT, which is more than the
drawn metal gives.

### 8.2 Taps and guard rings

Every unit has its own tap ring, whose sides carry metal 1 and a finger with
a via stack to the unit's supply plate, so each ring is strapped to its
rail at the unit. Each half of the array has a majority-carrier ring (N+
tap to VDD inside the PMOS half's well, P+ tap to VSS round the NMOS half)
and a collector ring outside it (P+ tap to VSS round the PMOS half, N+ tap
in a well band to VDD round the NMOS half). The collector rings are tied
across the gap on metal 2, and stand 12 um apart, so the nearest P+ drain
on OUT and N+ drain on OUT are about 19 um apart. The SKY130 design rules
(SkyWater SKY130 PDK documentation, Periphery Rules) give no spacing for
devices that connect to a pad. Their Layers Reference (Table C3, device,
LVS and other CAD definitions) defines such a diffusion as one inside double
tap guard rings, which the array follows, and the kit's Magic rules LU.2 and
LU.3 hold every diffusion within 15 um of a tap of its well, which each
unit's own ring meets. The 12 um is the design's own choice. Sign-off runs
no latch-up rules, so none of this is checked in CI.

### 8.3 Wiring of the high-impedance nets

`make wiring` prints the wiring capacitance of O1, O2 and GP from the
extraction that sign-off simulates. Magic also extracts a coupling between
the two plates of each MIM capacitor (about 27 fF for a 17.2 um unit of
Cc1, 79 fF for a 30 um unit of CLS or COY), which belongs to the capacitor.
The table below gives both parts for the core as drawn now.

| net | total (fF) | plates of its own capacitors (fF) | rest (fF) | to OUT (fF) |
|---|---|---|---|---|
| O1 | 184.6 | about 108 (Cc1) | about 77 | 111.6, mostly Cc1's plates |
| O2 | 390.0 | 82 (COY, CD2) | 308 | 13.5 |
| GP | 379.4 | 158 (CLS) | 221 | |

O1 is under 100 fF once Cc1's own plates are set aside, and O2 and GP are
not. O2's remainder lies mostly in the damping rows, whose O2 tracks run
the length of the long return sources, and GP's in the PMOS array's gate
rails and in the lane to damp_gp, which added about 42 fF; with damp_gp's
own 29 to 34 fF (its testbench) the GP network adds under 100 fF.
signoff/pending holds both. netlist/wires.spice gives each net's remainder
to the testbenches that stay on the schematic.

## 9 Model

model/piccolo_drive.sv is a real-number SystemVerilog model of the driver
with the top cell's ports, for the chip's own simulations in Icarus
(iverilog -g2012). Every STEP picoseconds (1000 by default) it advances the
small-signal network of the amplifier by one backward-Euler step. The
network holds the feedback network, the three stages with the damping at O2
and at GP of each load class, Cc1 and the switched CCX, and is built from
fits to the leaf cells at the corner. The output stage's current limits and
its transfer, and gm1's largest current, which sets the slew into the
Miller capacitance, come from ramps of the transistors at the same corner.
The control pins go through model/ctrl_model.sv, so the synchroniser delay,
the reset code and MIL are those of ctrl. The quiescent current of each
range, the input offset and the input noise density are parameters.

A chip simulation instantiates piccolo_drive, sets RLOAD and CLOAD to its
load and, for the figures of a corner, compiles it with
`-DPICCOLO_DRIVE_PARAMS -I FOLDER` to include the model_params.svh that the
model bench writes for that corner; without it the model takes the tt fit.
The model bench's figures are in section 4 (model_ugb, model_thd) and the
README, section 5. model_ugb compares the unity crossing of the driver's
loop gain, with its own feedback network at gain -1, in the model and in
the loop testbench on the extracted core. The frequency where the
amplifier's open-loop gain at INN falls to 1 is a different figure, which
the bench does not compare and no row holds. Records too long for CI come
from the model (`make model-records`, doc/model_records.md). THD against
level from that record (model at tt, final tree) is shown below; the
transistors' THD is the thd row of section 4.

![THD against level, model](plots/thd_level.png)

## 10 Planted faults

CI applies each planted fault below to a copy of the project, rebuilds it
and requires the named check to fail.

| fault | patch | caught by |
|---|---|---|
| damp's settings wired in reverse order, schematic and layout | tests/faults/gmd_reversed.patch | gm_aim_decade_ends |
| one PMOS output unit's drain fingers left without vias in the layout | tests/faults/open_output_unit.patch | lvs of the core |
| outer Miller capacitor Cc1 returned to VSS instead of OUT, in the core's netlist and layout script | tests/faults/cc1_to_vss.patch | model_ugb_headphone |
| load class 2 mapped to segment 1 in rtl/ctrl.sv | tests/faults/class2_to_seg1.patch | logic_bench |

Each patch names itself a deliberate test bug in its first lines and is
applied only to a copy. With damp's settings reversed, class 0 with RL open
gets class 3's small GmD at O2, and the gain margin at 1 pF falls to 10.62
dB at ss_cold, under the 12 dB of gm_aim_decade_ends; the phase margin rows
do not see it, because CCX and damp_gp now set the margins at 10 nF.
cc1_to_vss carries the slip into the extraction that the transistors
simulate as well as into the netlist that the model reads. The headphone
classes 0 and 1 then have no outer Miller path, so the transistors' loop
crosses far above the model's, which keeps its fitted loop: the headphone
figure reads 29.2 % at tt, 23.0 % at ss_hot, 22.5 % at ss_cold and 32.5 %
at ff_cold in the CI run, against 20 %. In line-out, where CCX remains,
the model follows within 7 %, and at ss_cold its loop gain starts below
0 dB there, so model_ugb has no value, which is why the fault runs
model_ugb_headphone.
class2_to_seg1 makes ctrl's testbench count mismatches against the model
for every case that selects class 2.
