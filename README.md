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

The amplifier core is drawn in Magic from the kit's device generators and
signed off as extracted, with DRC and LVS, and every transistor row of the
specification simulates that extraction, except noise, offset and the
class-AB loop, which the specification or their testbench keep on the
schematic.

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

RESULTS_SECTION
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

## 4 Layout

The core (gm1, gm2, damp, classab, gm3 and the compensation capacitors)
measures LAYOUT_SIZE um and is drawn by layout/core.tcl, which Magic runs in
batch (`make layout`, which writes build/layout/core.gds). Every device
comes from the kit's generators. gm1's input pair is split A B B A between
dummies in a well of its own, and its mirrors, cascodes and sinks are split
the same way. gm3 is two rows of 20 units with the sense replicas in the
middle of each row. Cc1 and the line-out capacitor are four MIM units each.
The script declares each device's nets, gives each net one metal-2 track in
the channel of its row and one metal-3 spine in a field beside the rows, and
labels every port. `make layout-png` draws the picture below.

![core layout](doc/core_layout.png)

## 5 Build and test

The project needs the tested sign-off command `signoff`, which is installed on
the project's machines. Its last line is the verdict, and only SIGNOFF PASS is
signed off. It also needs ngspice, xschem, Yosys, Magic, Netgen, KLayout, Tcl
and the SKY130 PDK under $PDK_ROOT.

Two commands do everything on a fresh machine:

    make          # build the netlists, ctrl and the layout, run the power-up bench at tt
    make test     # the tests, then signoff run on each configuration in signoff/

`make sim BENCH=loop CORNER=tt` runs one bench at one corner while designing,
and `make crossings` runs each block's shortest bench at corners that cross
the sign-off corners, outside CI, into doc/crossings.md. .ci/run installs the
Debian packages that the build uses and calls `make test`. CI_TIME_SENTENCE

## 6 Open items

Every row, part and planted fault that is not met or not built yet is listed
in signoff/pending with its reason and best figure, and CI prints that list.
The design review and its coverage are in doc/design_review.rst, and each
design failure met on the way has a note in doc/notes/. The runs at the
crossing corners are recorded in doc/crossings.md.
