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
VREF --------+--(+)   |                |                  gm3 -+--> OUT
                      |                +------ O2 (GN) ---+    |
                      +--- Cc1 (+ Cc line) ----------------)----+
                                       +-- damp (GmD by SEG)   |
                                       +-- CD2 ---------------+
bias (beta multiplier, start-up, legs scaled by RNG) feeds every stage.
CLK, RST_N, LC1 LC0, LINE --> ctrl (sky130_fd_sc_hd) --> SEG[3:0], RNG
```

The blocks are listed in the table below.

| block | function | form |
|---|---|---|
| gm1 | folded cascode, pfet_01v8_lvt input pair | xschem, drawn in the core |
| gm2 | common source, drives O2 | xschem, drawn in the core |
| damp | four GmD settings with RD and CD, switched by SEG; a follower of O2 holds the plates of the unselected ones | xschem, drawn in the core |
| classab | folded-mesh control of the output pair's quiescent current | xschem, drawn in the core |
| gm3 | output array, 40 units with sense replicas | xschem, drawn in the core |
| Cc1, Cc line, CD2 | outer Miller (4.4 pF), line-out addition (3.2 pF), inner damping (55 fF) | MIM, drawn in the core |
| bias | beta multiplier with start-up, legs per range | xschem |
| rfb | Rin and Rf | xschem |
| ctrl | synchronisers, decoding, reset code | SystemVerilog, sky130_fd_sc_hd |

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
synchronising flops, and SEG and RNG load a new code only when two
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
| output | 1.0 Vpp at 1 kHz into 32 ohm for the THD figure |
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
| function_tt: gain after power-up (V/V) | -1.01 to -0.99 | extracted | -0.99998 | | | | met |
| function: gain after power-up (V/V) | -1.01 to -0.99 | extracted | -0.99998 | -0.99997 | -0.99998 | -0.99998 | met |
| pm: loop phase margin, 1 pF to 10 nF, RL of the range (deg) | 45 min | extracted | 49.3 | 49.0 | 67.0 | 48.4 | met |
| pm_headphone_unloaded: RL open and 10 kohm (deg) | 45 min | extracted | 50.5 | 48.9 | 65.6 | 48.7 | met |
| pm_decade_tops: top of each decade (deg) | 45 min | extracted | 49.3 | 49.0 | 67.0 | 48.4 | met |
| gm: gain margin, loads of pm (dB) | 10 min | extracted | 6.8 | 8.5 | 6.8 | 6.0 | missed |
| gm_headphone_unloaded (dB) | 10 min | extracted | 5.1 | 7.0 | 5.3 | 4.9 | missed |
| classab_pm: class-AB loop margin (deg) | 45 min | schematic | 74.0 | 76.4 | 75.9 | 62.2 | met |
| startup: settling after the ramp (us) | 0 to 50 | schematic | 0.11 | 0.16 | 0.17 | 0.09 | met |
| thd at 1 kHz, 1.0 Vpp, 32 ohm (dB) | -60 max | extracted | -101.8 | -95.5 | -102.8 | -104.7 | met |
| thd_stretch (dB), stretch | -75 max | extracted | -101.8 | | | | met |
| psrr_1k (dB) | 60 min | extracted | 64.3 | 61.7 | 62.5 | 66.6 | met |
| psrr_20k (dB) | 35 min | extracted | 38.4 | 35.7 | 36.5 | 41.1 | met |
| psrr_1m (dB), stretch | 20 min | extracted | 5.1 | 3.4 | 3.8 | 7.4 | missed |
| noise, 20 Hz to 20 kHz (uVrms) | 20 max | schematic | 12.3 | 13.8 | 12.3 | 11.2 | met |
| offset, mean -/+ 3 sigma of 30 samples (mV) | -15 to 15 | schematic | -6.09, 7.69 | -6.15, 7.82 | -6.48, 7.95 | -5.96, 7.59 | met |
| saturation: smallest Vds - Vdsat (mV) | 50 min | schematic | 126.1 | 97.2 | 69.0 | 98.5 | met |
| iq_headphone, 10 pF, class 0 (mA) | 1.2 max | extracted | 0.884 | | | | met |
| iq_line, 10 pF, class 0 (mA) | 0.4 max | extracted | 0.295 | | | | met |
| iq_headphone_mismatch, mean + 3 sigma of 30 samples (mA) | 1.2 max | extracted | 1.129 | | | | met |
| change_step: OUT step of a class change, 1 kHz tone (mV) | 10 max | extracted | 2.6 | 3.7 | 2.0 | 1.8 | met |
| model_ugb: model against extracted UGB, 100 pF (%) | -20 to 20 | model | 5.6 | 4.7 | 4.8 | 6.6 | met |
| logic_bench: mismatches against the model (count) | 0 max | RTL, Icarus | 0 | | | | met |
| logic_reset: unknown outputs after reset (count) | 0 max | routed netlist, Icarus | 0 | | | | met |
| flow_slack_slow: worst setup or hold slack (ns) | 0 min | routed, slow Liberty | 0.687 | | | | met |
| flow_slack_fast (ns) | 0 min | routed, fast Liberty | 0.215 | | | | met |
| flow_violations: detailed-route DRC and antenna (count) | 0 max | routed | 0 | | | | met |

The CI run took 18.8 minutes on 8 cores and ended `signoff run
signoff/piccolo.toml` in SIGNOFF OPEN for the two gain-margin rows alone.
They miss 10 dB at 2.2, 4.7 and 10 nF and stay open with three recorded
attempts. psrr_1m is a stretch row, reported and not judged. The logic and
flow rows sit at tt, because no corner bears on an Icarus run and the flow
times its own slow and fast Liberty corners.

## 5 Damping settings and load classes

Each setting is designed at the top of its decade, where the inner pole
pair of gm2 and gm3 is least damped. RD times CD is the same in every
setting, so the blocking corner of the damping path stays well below the
loop's crossover. Every GmD unit has a bias leg of its own. The settings
are given below (damp schematic).

| class | loads | GmD headphone | GmD line-out | CD |
|---|---|---|---|---|
| 0 | 1 to 10 pF | 100 uS | 50 uS | 2 x 28.9 x 28.9 um MIM |
| 1 | 12 to 100 pF | 32 uS | 16 uS | 23 x 23 um MIM |
| 2 | 120 pF to 1 nF | 10 uS | 5 uS | 12.8 x 12.8 um MIM |
| 3 | 1.2 to 10 nF | 3.2 uS | 1.6 uS | 7.3 x 7.3 um MIM |

Every setting keeps its bias leg and its gate node biased whether it is
selected or not. SEG switches the coupling gate between O2 and CD, and the
damping transistor and its return mirror at their sources. While a setting
is off, a follower of O2 (O2F, 0.3 uA) holds its plate through a minimum
switch, so that CD keeps the charge that it has when selected. A change of
load class during a tone then steps OUT by 1.8 to 3.7 mV at the four
corners, against the 10 mV of the project's change_step row (change
testbench: LC from 1 to 2 and back during a 1 kHz tone of 1.0 Vpp into
32 ohm and 1 nF, ctrl clocked on transistors, extracted core, the CI run of
section 4). OUT is back within 1 mV of the tone 0.025 to 0.047 us after the
step (signoff sim of the same testbench).
doc/notes/class-change-step.md gives the switches that came before and why
they stepped OUT by up to 38 mV.

The phase margin against load is shown below for both ranges at tt and at
ff_cold, where it is least (loop testbench, extracted core, `make plots`).
Within each decade the margin falls toward the decade's top, and it is
least at 10 nF.

![phase margin against load](plots/pm_vs_load.png)

The loop gain and phase at 1 pF (class 0) and 10 nF (class 3) in the
headphone range at tt are shown below (same run). The gain margin at 10 nF
is 4.9 to 8.5 dB at the four corners in the CI run, below the 10 dB that
the project's own gm rows ask, and stays open with its attempts recorded.

![loop gain](plots/loop_gain.png)

![loop phase](plots/loop_phase.png)

## 6 Quiescent current

The supply current at rest, with no signal and CLK stopped, is given below
for each range and class at tt (iq testbench, extracted core, `signoff sim
signoff/piccolo.toml iq --corner tt --at line=0,1 --at cload=10p,100p,1n,10n`).
Class 0 draws the most, because its damping transistor and return carry the
most current; the legs of all four classes and the follower of O2 draw about
2 uA in every class.

| range | class 0 | class 1 | class 2 | class 3 |
|---|---|---|---|---|
| headphone (mA) | 0.884 | 0.881 | 0.880 | 0.880 |
| line-out (mA) | 0.295 | 0.294 | 0.293 | 0.293 |

Across the corners the class-0 current spreads 1.41 times in the headphone
range and 1.45 times in line-out, as the table below gives (iq testbench,
extracted core; tt from the CI run, the other corners from `signoff sim` of
the same testbench).

| range | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| headphone (mA) | 0.884 | 0.748 | 0.747 | 1.052 |
| line-out (mA) | 0.295 | 0.247 | 0.247 | 0.359 |

## 7 Supply rejection and noise

Supply rejection from VDD to OUT into 32 ohm with 100 pF at tt is shown
below (psrr testbench, extracted core, `make plots`). It follows the loop
gain, so it falls at 20 dB a decade above about 1 kHz.

![supply rejection](plots/psrr.png)

The output noise density at tt, with the feedback resistors, is shown
below (noise testbench, schematic, `make plots`).

![output noise density](plots/noise.png)

## 8 Layout

The core (gm1, gm2, damp, classab, gm3 and the compensation capacitors)
measures 246.3 by 539.6 um. It is drawn by layout/core.tcl in Magic from the
kit's device generators (`make layout`). gm1's input pair is split A B B A
between dummies in a well of its own, and its mirrors, cascodes and sinks are
split the same way. gm3 is two rows of 20 units with the sense replicas in
the middle of each row. bias, rfb and ctrl are not drawn. The core passes
DRC in KLayout and Magic with zero errors and matches its schematic in LVS
(`signoff run signoff/core.toml`).

![core layout](core_layout.png)

## 9 Model

model/piccolo_drive.sv is a real-number SystemVerilog model of the driver
with the top cell's ports, for the chip's own simulations in Icarus
(iverilog -g2012). It has no analog solver: every STEP picoseconds (1000 by
default) it advances the small-signal network of the amplifier by one
backward-Euler step. The network holds O1, O2 and OUT, the inner node of
each damping segment and four states of the class-AB control, and is built
from gm1 and gm2 with their node conductances and capacitances, the
two-port of classab with gm3 (fitted from 10 kHz to 10 MHz), the damping
conductance and blocking time constant of each load class, the
compensation capacitors as connected in netlist/core.spice and the
feedback network of Rin and Rf. The output swing (0.31 V from each rail)
and current (15.6 mA) are hard limits, and below them the model is linear.
The quiescent current of each range, the input offset and the input noise
density are parameters. The control pins go through model/ctrl_model.sv, so
the synchroniser delay and the reset code are those of ctrl. An unselected
damping segment's inner node is held at O2, as the drawn follower holds its
plate.

The ports are those of the top cell: VDD, VSS, VREF, IN and OUT of type real,
CLK, RST_N, LC0, LC1 and LINE of type logic. The load is a parameter
(RLOAD, CLOAD), because a real port carries no current. A chip simulation
instantiates piccolo_drive, sets RLOAD and CLOAD to its load and, for the
figures of a corner, includes the model_params.svh that the model bench
writes for that corner (defparam lines); without it the model takes the tt
fit. The parameters, the fit of the output stage and the model's
simplifications are listed in the README, section 5.

The model bench (`signoff sim signoff/piccolo.toml model --corner CORNER`)
characterises the leaf cells at the corner, runs the model's open loop
with 100 pF in each range and compares its unity-gain bandwidth with the
loop testbench on the extracted core; the model_ugb row in section 4 holds
the difference to 20%. Records too long for CI come from the model
(`make model-records`, doc/model_records.md): THD against output level and
frequency at 1 kHz into 32 ohm, and the response to a class change. THD
against level from that record is shown below; the model is linear below
its limits, so its THD up to 0.9 Vpp is its numerical floor near -300 dB,
drawn at -120 dB, and the swing limit sets in at 1.0 Vpp (-77.1 dB). The
transistors' THD is the thd row of section 4.

![THD against level, model](plots/thd_level.png)

## 10 Planted faults

CI applies each planted fault below to a copy of the project, rebuilds it
and requires the named check to fail.

| fault | patch | caught by |
|---|---|---|
| damping settings wired in reverse order, schematic and layout | tests/faults/gmd_reversed.patch | pm_decade_tops |
| one PMOS output unit's drain left open in the layout | tests/faults/open_output_unit.patch | lvs of the core |
| outer Miller capacitor Cc1 returned to VSS instead of OUT, in the core's netlist | tests/faults/cc1_to_vss.patch | model_ugb |
| load class 2 mapped to segment 1 in rtl/ctrl.sv | tests/faults/class2_to_seg1.patch | logic_bench |

Each patch names itself a deliberate test bug in its first lines and is
applied only to a copy. cc1_to_vss moves the model's bandwidth, because the
model reads the capacitors' connection from netlist/core.spice while the
transistors keep the drawn core, so it fails model_ugb by a figure and not
by a crash. class2_to_seg1 makes ctrl's testbench count mismatches against
the model for every case that selects class 2.
