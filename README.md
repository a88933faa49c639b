# piccolo-drive

piccolo-drive is a class-AB driver for 32 ohm headphones and 10 kohm line
inputs, delivered as hard IP in SKY130 for one 1.8 V rail (1.62 to 1.98 V,
-20 to 85 C). It is an inverting amplifier of gain -1 with three stages,
nested Miller compensation and a damping network at the second stage whose
conductance follows the load class, so that the loop keeps its phase margin
for every load from 1 pF to 10 nF. A 2-bit load-class input from the host's
load detection selects one of four damping settings, one per decade of load,
and a range pin selects the headphone or the line-out range. The design
follows the load-capacitance-aware compensation of V. Dhanasekaran, "Baseband
analog circuits in deep-submicron CMOS technologies targeted for mobile
multimedia", Ph.D. dissertation, Texas A&M University, 2008, chapter III.

This is the first whole circuit. Every block is transistors at schematic
level, and the core is not drawn yet.

## 1 Block diagram

The signal path and the control are shown below.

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

## 2 Results

The table below gives every row of the specification at the four sign-off
corners: tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -20 C)
and ff_cold (1.98 V, -20 C), with slow passives at the slow corners and fast
ones at the fast corner. Every figure comes from the schematic (transistors
with junction areas and estimated wiring, no layout) in the CI run of this
tree, `signoff run signoff/piccolo.toml` as `make test` calls it. Where a row
sweeps loads or levels, the cell gives the worst value at that corner.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| function_tt: gain after power-up (V/V) | -1.01 to -0.99 | -0.9999 | | | | met |
| function: gain after power-up (V/V) | -1.01 to -0.99 | -0.9999 | -0.9998 | -1.0000 | -0.9999 | met |
| pm: loop phase margin, 1 pF to 10 nF, RL of the range (deg) | 45 min | 74.9 | 65.7 | 74.6 | 79.6 | met |
| pm_headphone_unloaded: RL open and 10 kohm (deg) | 45 min | 76.5 | 71.7 | 77.4 | 80.2 | met |
| classab_pm: class-AB loop margin (deg) | 45 min | 88.6 | no crossover | no crossover | 88.5 | open |
| startup: settling after the ramp (us) | 0 to 50 | 0.11 | 0.16 | 0.18 | 0.09 | met |
| thd at 1 kHz, 1.0 Vpp, 32 ohm (dB) | -60 max | -93.7 | -94.1 | -103.0 | -96.6 | met |
| thd_stretch (dB), stretch | -75 max | -93.7 | | | | met |
| psrr_1k (dB) | 60 min | 61.7 | 57.0 | 61.6 | 66.2 | open |
| psrr_20k (dB) | 35 min | 39.4 | 36.3 | 37.0 | 42.6 | met |
| psrr_1m (dB), stretch | 20 min | 6.3 | 4.0 | 4.5 | 9.1 | missed |
| noise, 20 Hz to 20 kHz (uVrms) | 20 max | 16.2 | 17.7 | 17.2 | 15.4 | met |
| offset, mean -/+ 3 sigma of 30 samples (mV) | -15 to 15 | -11.3, 12.8 | -11.5, 13.6 | -14.3, 13.0 | -10.8, 12.4 | met |
| iq_headphone, 10 pF, class 0 (mA) | 1.2 max | 0.934 | | | | met |
| iq_line, 10 pF, class 0 (mA) | 0.4 max | 0.371 | | | | met |
| model_ugb, logic and flow rows | | | | | | not built |

Where a row has two ranges, the cell gives the worse of the two. The
class-AB loop has no crossover in the headphone range at the slow corners
with OUT 0.5 V off mid-rail, where the loop saturates (doc/notes).

The rows that are not met, and the parts that are not built, are listed in
signoff/pending, so that run ends in SIGNOFF OPEN. The planted fault
gmd_reversed, which wires the damping settings in reverse order, fails the
pm row there, as it must.

## 3 Pins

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
settings reversed, so that a 1 pF load gets class 3's setting and a 10 nF
load class 0's, the margin at tt was 83 degrees at 1 pF and 5 to 18 degrees
at 10 nF (signoff sim of the loop bench on a patched copy, schematic). CLK must give 4
rising edges after the last change of LC or LINE, after which it may stop and
the setting holds. SEG and RNG change only when two successive synchronised
samples agree, so LC bits that change one CLK period apart never select the
intermediate class.

## 4 Build and test

The project needs the tested sign-off command `signoff`, which is installed on
the project's machines. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Yosys, Tcl and the SKY130 PDK under
$PDK_ROOT.

Two commands do everything on a fresh machine:

    make          # build the netlists and ctrl, run the power-up bench at tt
    make test     # the tests, then signoff run on each configuration in signoff/

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing.
.ci/run installs the Debian packages that the build uses and calls
`make test`. The whole CI run of section 2 took 31 minutes on 8 cores,
against an aim of 30 minutes. Most of it goes to the 256 phase-margin runs,
the 240 offset samples and the planted fault, which runs the phase-margin
row again at every corner.

## 5 Open items

Every row, part and planted fault that is not met or not built yet is listed
in signoff/pending with its reason and best figure, and CI prints that list.
The design review and its coverage are in doc/design_review.rst, and each
design failure met on the way has a note in doc/notes/.
