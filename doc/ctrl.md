# ctrl: load-class and range control

## 1 Function

ctrl turns the host's load class and range into the switch selects of the
damping network and the range-switched bias and compensation. LC[1:0] and
LINE each pass two synchronising flops. SEG, RNG and MIL load a new code only when
two successive synchronised samples agree, so bits that change on different
CLK edges never select an intermediate code. SEG is one-hot, with SEG[k]
selecting the setting of load class k. MIL joins the large Miller capacitor
to O1 in the line-out range and for classes 2 and 3. SEG_B, RNG_B and MIL_B
are the complements. RST_N asserted clears the flops at once to class 3 in
the headphone range (SEG = 1000, RNG = 0, MIL = 1), the setting that keeps
the highest phase margin over the whole load range.

The ports are given in the table below.

| port | direction | function |
|---|---|---|
| CLK | input | 10 MHz in the testbenches (100 ns) |
| RST_N | input | asynchronous reset, active low |
| LC[1:0] | input | load class, asynchronous to CLK |
| LINE | input | 0 headphone, 1 line-out, asynchronous to CLK |
| SEG[3:0], SEG_B[3:0] | output | damping setting, one-hot, and its complement |
| RNG, RNG_B | output | range, and its complement |
| MIL, MIL_B | output | large Miller capacitor joined, and its complement |

## 2 Timing

A new code appears on the fourth rising edge of CLK after LC or LINE change.
An edge that meets the change inside its setup window does not count, and
CLK may stop once it has given those four edges, after which the outputs
hold. The release of RST_N is not synchronised, because at the first edge
after it every flop but the first synchroniser stage takes the value that it
already holds.

## 3 Implementation

rtl/ctrl.sv is synthesised, placed and routed by the kit's stock OpenROAD
flow on sky130hd, run by flow/ctrl.tcl from make. The settings that differ
from the platform's defaults are given in the table below.

| setting | value | reason |
|---|---|---|
| clock | 100 ns on CLK | the testbenches' clock |
| input transition | 2.0 ns | the host's edges through 100 ohm |
| LC, LINE, RST_N | false paths | asynchronous, see section 2 |
| derate | 0.95 early, 1.05 late | on-chip variation |
| CORNERS | slow (ss, 100 C, 1.60 V), fast (ff, -40 C, 1.95 V) | the kit's Liberty nearest to ss_hot and ff_cold, which has no fast view above 1.95 V |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair at both corners |
| die, core | 60 by 60 um, core 40 by 40 um | |
| DONT_BUFFER_PORTS, ABC_AREA, CTS_BUF_LIST | 1, 1, clkbuf_2 | transistor count, see below |

The routed netlist (6_final.v, without filler, tap and decap cells) becomes
build/ctrl/ctrl.spice through Yosys's write_spice and syn/spice_fix.tcl, which
puts each cell's pins in the order of the kit's SPICE and ties its supply
pins. It has 62 cells and 684 transistors with MIL; before MIL it had 56
cells and 631 transistors, against 546 in the plain Yosys netlist that it
replaces. Every clocked settle of benches/held.tcl simulates
these transistors, and ngspice's set-up time grows with the square of their
count. With the flow's port buffers, speed mapping and clkbuf_8 clock tree
the netlist held 787 transistors and the settle of the iq testbench took
about twice as long. With the settings above it takes about 8% longer than
with the Yosys netlist (6.5 against 6.0 s of CPU, plain ngspice at tt).

## 4 Verification

The command testbenches below run in CI with no corners. Their rows sit at
tt. The figures were taken with `signoff sim` at tt.

| testbench | row | what | result |
|---|---|---|---|
| logic | logic_bench | tb/ctrl_tb.sv, RTL against model/ctrl_model.sv | 0 failures |
| logic | logic_reset | tb/ctrl_reset_tb.sv, routed netlist on the kit's functional cell models | 0 unknown outputs |
| flow | flow_slack_slow | worst setup or hold slack, slow corner | 0.695 ns |
| flow | flow_slack_fast | worst setup or hold slack, fast corner | 0.218 ns |
| flow | flow_violations | detailed-route DRC and antenna nets | 0 |

The testbench compares ctrl with its model after every rising edge, checks
every output against its complement, and checks the expected code at fixed
edges. Its cases are every class and range from reset, with the code held
back until the fourth edge; two and three bits changing one edge apart; a
change inside the setup window, whole or split across the edge; CLK stopped
high or low on the fourth edge; and RST_N asserted between edges while
running, with and without a change pending. It prints the count as
`failures = N` and names the case of each failure. The planted fault
class2_to_seg1 (load class 2 decoded to segment 1) gives 98 failures.

The reset test starts with every flop unknown and LC and LINE unknown until
RST_N is released, and counts the output bits that are X or Z at any check
under reset and over six edges after release.

The flow runs once, in make, in about 65 s of wall time and 75 s of CPU
(two threads). The flow testbench only reads its reports: each corner's
worst setup and hold path from 6_corners.rpt, which the flow writes after
its final report because its own reports give the worst path over both
corners only, the detailed-route violations of 5_route_drc.rpt against the
route log's last count, the route log's last antenna check, and the derate
in 6_final.sdc. A missing report or section fails the testbench.

The RTL testbench was also run once on the routed netlist with the kit's
functional cell models and no delays, outside CI, with 0 failures. No
gate-level simulation with delays or SDF was run.
