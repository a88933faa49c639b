# piccolo-drive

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
CLK, RST_N, LC1 LC0, LINE --> ctrl (sky130_fd_sc_hd, routed) --> SEG[3:0], RNG, MIL
```

piccolo-drive is a class-AB driver for 32 ohm headphones and 10 kohm line
inputs, delivered as hard IP in SKY130 for one 1.8 V rail (1.62 to 1.98 V,
-20 to 85 C). It is an inverting amplifier of gain -1 with three stages,
nested Miller compensation and a damping network at the second stage whose
conductance follows the load class, so that the loop keeps its phase margin
for every load from 1 pF to 10 nF. For the largest loads a second Miller
capacitor is switched in and a second damping unit acts on GP, the gate net
of the PMOS output devices. A 2-bit load-class input from the host's
load detection selects one of four damping settings, one per decade of load,
and a range pin selects the headphone or the line-out range. The design
follows the load-capacitance-aware compensation of V. Dhanasekaran, "Baseband
analog circuits in deep-submicron CMOS technologies targeted for mobile
multimedia", Ph.D. dissertation, Texas A&M University, 2008, chapter III.

The amplifier core is drawn in Magic from the kit's device generators and
signed off as extracted, with DRC and LVS, and every transistor row of the
specification simulates that extraction, except noise, offset and the
class-AB loop, which the specification or their testbench keep on the
schematic.

The [datasheet](doc/datasheet.md) gives the pins and their timing, the operating
conditions, the electrical characteristics at the four corners, the damping
settings, the layout, the model and the planted faults.

## 1 Results

The table below gives every row of the specification, and the rows of the
project's own, at the four sign-off corners: tt (1.80 V, 27 C), ss_hot
(1.62 V, 85 C), ss_cold (1.62 V, -20 C) and ff_cold (1.98 V, -20 C), with
slow passives at the slow corners and fast ones at the fast corner. Every
figure comes from the CI run of this tree on a clean clone beside a copy of
the shared lock, `signoff run signoff/piccolo.toml` as `make test` calls it.
Both configurations' locked limits compared equal (lock PASS). The source column says
whether the core was simulated as extracted from its layout (with the bias
cell, rfb and ctrl as schematics) or on the schematic with junction areas
and the extraction's wiring loads (netlist/wires.spice). Where a row sweeps loads, ranges or levels, the cell
gives the worst value at that corner.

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

The logic and flow rows sit at tt because no corner bears on them or
because the flow times its own corners. doc/ctrl.md describes ctrl, its
flow settings and its testbenches. Where a row has two ranges, the cell
gives the worse of the two. The phase margin is least in line-out at 10 nF,
where the large Miller capacitor CCX serves with the line-out range's halved
currents. Damping at
GP and CCX, switched in for classes 2 and 3 and the line-out range, raised
the worst gain margin from 9.0 to 14.4 dB and the unloaded case from 7.6 to
16.9 dB, and the worst phase margin from 45.4 to 65.3 degrees, while Cc1 of
2.4 pF for the headphone classes 0 and 1 raised psrr_20k from 35.8 to 40.4
dB at ss_hot. The gain margin is least at ss_cold in line-out with 470 pF. doc/notes/damping-at-gp.md and doc/damping_sweep.md (`make
sweep`) give the sizes and what each part is worth. The supply current at
rest spreads 1.42 times across the corners in the headphone range and 1.48
times in line-out, as the table below gives (iq testbench, 10 pF, class 0,
extracted core; tt from the CI run, the other corners from signoff sim of
the same testbench on the same tree).

| range | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| headphone (mA) | 0.818 | 0.692 | 0.691 | 0.981 |
| line-out (mA) | 0.283 | 0.236 | 0.236 | 0.349 |

The same run ends `signoff run signoff/core.toml`, the drawn core alone, in
SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match, and the pm
row at 1 pF and 10 nF in both ranges on the extraction at tt, ss_hot and
ff_cold. `signoff run signoff/piccolo.toml` ends in SIGNOFF PASS as well. The four
planted faults are caught in the same run. gmd_reversed, which wires damp's
settings in reverse order in the schematic and the layout, fails
gm_aim_decade_ends (10.62 dB at ss_cold with 1 pF and RL open, against
12 dB). open_output_unit, which leaves one PMOS
output unit's drain fingers without their vias in the layout, fails the
core configuration's lvs. cc1_to_vss, which returns Cc1 to VSS in the
core's netlist and layout script, fails model_ugb_headphone (22.5 to 32.5 %
at the four corners, against 20 %).
class2_to_seg1, which maps load class 2 to segment 1 in rtl/ctrl.sv, fails
logic_bench with 98 mismatches.

## 2 Pins

The top cell piccolo_drive has the ports below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | mid-rail reference, from the host, carries no current |
| IN | input | signal input, through Rin |
| OUT | output | to the load, which returns to mid-rail |
| CLK | input | control clock, 10 MHz in the testbenches |
| RST_N | input | asynchronous reset, active low |
| LC1, LC0 | input | load class k: CL above 10^k pF and up to 10^(k+1) pF, class 0 from 1 pF |
| LINE | input | 0 selects the headphone range, 1 the line-out range |

After reset the driver runs class 3 in the headphone range. Class 3's
setting keeps the highest margin over the whole load range. With the
settings reversed, so that a 1 pF load with RL open gets class 3's setting
at O2, the gain margin falls to 10.62 dB at ss_cold and fails
gm_aim_decade_ends, which the planted fault gmd_reversed shows in every CI
run. CLK must give 4 rising edges after the last change of LC or LINE,
after which it may stop and the setting holds. SEG, RNG and MIL change only when two successive synchronised
samples agree, so LC bits that change one CLK period apart never select the
intermediate class.

## 3 Layout

The core (gm1, gm2, damp, damp_gp, miller, classab, gm3 and the
compensation capacitors) measures 153.5 by 635.0 um (0.097 mm2) and is drawn
by layout/core.tcl, which Magic runs in batch (`make layout`, which writes
build/layout/core.gds). Every device comes from the kit's generators. The
script places each block at coordinates of its own in signal order, from
the output array on the bottom edge (with the VDD, OUT and VSS pins) through
classab and its capacitors, damp's capacitors, damp_gp's rows and
capacitor, damp's switch rows with gm2, gm1, damp's sources and the miller
row, up to Cc1 and CCX at the top. It lists each row's metal-2 tracks and
the metal-3 column of each net that joins rows, and draws GP, O2, OUT and
the supplies by hand; GP rises from the array to damp_gp on a lane of its
own and crosses damp's capacitor band on metal 4. The output array is two
rows of 20 units side by side, with the sense replica (one finger of a unit)
in the middle of each row, supply plates on metal 3 and an OUT plate on
metal 4 of 10 um or more, a double guard ring round each half and 12 um
between the halves. The largest resistance from a pin to the farthest unit
is 1.07 ohm (`make outpath`), and `make wiring` prints the wiring of O1, O2
and GP. The datasheet's layout section gives the current densities, the
guard rings and the wiring. `make layout-png` draws the picture below.

![core layout](doc/core_layout.png)

## 4 Build and test

The project needs the tested sign-off command `signoff`, which is installed on
the project's machines. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Yosys, Magic, Netgen, KLayout, Icarus
Verilog, Tcl, the OpenROAD flow scripts under $FLOW_HOME and the SKY130 PDK
under $PDK_ROOT.

Two commands do everything on a fresh machine:

    make          # build the netlists, route ctrl, draw the layout, run the power-up bench at tt
    make test     # the tests, then signoff run on each configuration in signoff/

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing,
and `make crossings` runs each block's shortest bench at corners that cross
the sign-off corners, outside CI, into doc/crossings.md. `make sweep` reruns
the loop testbench on the extracted core at ss_cold, ff_cold and ff_hot_low
with damp_gp, damp's class-3 unit and CCX scaled or switched off, outside
CI, into doc/damping_sweep.md. `make
model-records` runs the model bench at MODEL_CORNER (tt unless set) and
then the model's THD and class-change records, also outside CI, into
doc/model_records.md with the data beside it. .ci/run installs the
Debian packages that the build uses and calls `make test`. The whole CI run
of section 1, on a clean clone with an empty HOME on 2026-12-23, took 62.1
minutes (`time`: real 62m07s) on 8 cores and 412.5 core-minutes of user
time (user 412m29s, and 9.7 more of system time). That misses the aim of
30 minutes and 150 core-minutes. The same circuits took 19.7 minutes and
124.0 core-minutes on 2026-12-22, with the same worst figure on every row.
The work did not grow, but it cost about three times the CPU time, and the
model bench alone at tt, on the otherwise idle machine, took 139 s of CPU
time a run against the 51 s of section 5. This points to a slower machine, and no
other cause was found. signoff/pending lists the miss. Most of the run
goes to the 256 loop runs on the extracted core and the 240 offset
samples. `make outpath` and `make wiring` print the
output path's resistance and the wiring of O1, O2 and GP from the drawn
core. The testbenches that need
ctrl's code but not its switching settle ctrl alone and then hold its
outputs, because ngspice's set-up time grows with the square of the kit
transistors in a deck (doc/notes/setup-time.md).

## 5 Real-number model

model/piccolo_drive.sv is a real-number model of the driver for the chip's
own simulations in Icarus (iverilog -g2012), with the top cell's pins. It
has no analog solver. Every STEP picoseconds (a count, 1000 by default) it
advances the small-signal network of the amplifier by one backward-Euler
step: the feedback network with INN as a node, gm1, gm2, the two-port of
classab with gm3 (with GP read from the same fit), the damping at O2 and at
GP per class, Cc1 and the switched CCX, and the output stage's limits and
nonlinearity as a table solved each step. The control pins go through
ctrl_model (model/ctrl_model.sv), so the synchroniser delay, the reset code
and MIL are those of ctrl. The analog pins are of type real and the logic
pins of type logic, as in the table below.

| port | type | function |
|---|---|---|
| VDD, VSS | real | rails, which set the output swing |
| VREF | real | mid-rail reference, the non-inverting input |
| IN | real | signal input, through Rin |
| OUT | real | output voltage |
| CLK, RST_N, LC0, LC1, LINE | logic | as the pins of section 2 |

The load is a parameter (RLOAD, CLOAD), because a real port carries no
current. The fitted values are localparams of piccolo_drive. Compiled with
`-DPICCOLO_DRIVE_PARAMS` and `-I` a folder, it includes that folder's
model_params.svh, which the model bench writes for its corner, and
compiled without, it takes its built-in values, the bench's tt fit.

The model bench (`signoff sim signoff/piccolo.toml model --corner CORNER`)
characterises the core's leaf cells at the corner from their schematics,
ramps classab with gm3 and gm1 on transistors for the output limits, the
output stage's transfer and gm1's largest current (slew), writes
model_params.svh, and runs piccolo_drive itself with its loop closed. It
prints ugb_err_pct against the loop testbench on the extracted core at
100 pF (class 1), which the model_ugb row holds to 20 %, model.thd_db at the
THD row's point, which model_thd holds to -60 dB, and, for the record, the
unity-gain error at 10 nF with class 3. Any output of iverilog, and any vvp
line that is not the testbench's own, fails the bench. The figures below
come from the model against the loop testbench on the extracted core
(`signoff sim signoff/piccolo.toml model --corner tt,ss_hot,ss_cold,ff_cold`,
2026-12-22); the CI run of section 1 gives model_ugb and model_thd again.

| corner | range | UGB error, 100 pF (%) | UGB error, 10 nF, class 3 (%) | model THD (dB) |
|---|---|---|---|---|
| tt | headphone | 10.2 | 5.9 | -99.2 |
| tt | line-out | 4.6 | 3.6 | |
| ss_hot | headphone | 8.7 | 6.2 | -93.1 |
| ss_hot | line-out | 4.0 | 4.2 | |
| ss_cold | headphone | 8.0 | 5.2 | -99.5 |
| ss_cold | line-out | 4.1 | 3.5 | |
| ff_cold | headphone | 12.2 | 6.1 | -102.1 |
| ff_cold | line-out | 5.3 | 4.7 | |

The headphone figures are larger because the leaf-cell fixtures carry the
estimated wiring of netlist/wires.spice rather than the extraction's; on
the schematic core the same model misses by 3.3 % at tt. One run of the
bench took about 51 s of CPU time on the extracted core when these figures
were made, and 139 s on 2026-12-23 (section 4).
doc/notes/model-parameters.md gives the fit and the simplifications: gm2's
current limit is left out, the nonlinearity is tabled with each range's own
load, and the quiescent current, offset and noise are parameters that the
bench does not fit.

## 6 Open items

Every row, part and planted fault that is not met or not built yet is listed
in signoff/pending with its reason and best figure, and CI prints that list.
The design review and its coverage are in doc/design_review.rst, and each
design failure met on the way has a note in doc/notes/. The runs at the
crossing corners are recorded in doc/crossings.md.
