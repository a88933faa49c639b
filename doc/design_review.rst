================================
piccolo-drive design review
================================

1 Result
========

The plan was reviewed before design work by reviewers who read only the
specification, the plan and the locked limits. A second reading of the plan
added three cases (C1 to C3). The table below gives, for each finding, the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Rows are named as in the specification's locked limits
and in signoff/piccolo.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Output offset with a 40 um2 lvt pair reaches 16.6 mV against 15 mV.
     - high
     - Input pair of 250/0.8 um (200 um2) a side.
     - offset row, 30 fixed-seed samples, four corners, both ranges.
   * - R2
     - A damping setting designed at its decade's centre leaves 31 degrees at
       the decade's top.
     - high
     - Each GmD setting is sized at the top of its decade. In the tt run the
       margin at each decade's top is the lowest of that decade.
     - pm row, both ends of every decade, both ranges, four corners.
   * - R3
     - Switching RD alone barely moves the damping resistance, and a reversed
       segment order would change nothing that pm sees.
     - high
     - GmD is switched in units with their own bias legs in steps of
       sqrt(10). RD is the 1/gm of a diode replica at one fifth of the
       unit's current, so GmD RD is about 5 and RD CD is 0.18 us in every
       setting. CD2 is 0.1 pF.
     - pm row, and the planted fault gmd_reversed, which must fail it.
   * - R4
     - The pair's and the sinks' 1/f noise give 42 uV at the output.
     - high
     - Pair of 200 um2 a side, folding sinks of 49 um2 with 27 kohm of
       degeneration, line-out gm1 reference raised to 3.5 uA.
     - noise row, both ranges, four corners (schematic).
   * - R5
     - lvt PMOS at 1.62 V and -20 C leaves the tail with no headroom.
     - high
     - Pair in weak inversion (7 uA a side, W/L 312) with its bulk on the
       tail.
     - every row at ss_cold.
   * - R6
     - Source impedance, a shared VREF and a VREF made from VDD corrupt gain
       and PSRR.
     - medium
     - Gain from the IN pin, VREF a clean DC source through 1 kohm, the load
       on its own VCOM, ripple on VDD alone.
     - powerup (function rows) and psrr benches.
   * - R7
     - A decoder drawn as a schematic has no clocked path, and RTL and
       schematic could differ unseen.
     - medium
     - ctrl is SystemVerilog with CLK and RST_N, synthesised by Yosys to
       sky130_fd_sc_hd and simulated from the kit's cell netlists in every
       whole-circuit testbench.
     - every whole-circuit bench. The logic bench, reset test and flow rows
       are not built yet and are listed as pending.
   * - R8
     - A start-up that never fires reads 0 us when "final" is the leakage
       current.
     - medium
     - The startup deck reports 1000 us when the current ends below half its
       design value. The function rows run both ramps.
     - startup row (1 us and 1 ms ramps), function rows (10 us and 1 ms).
   * - R9
     - With no 32 ohm load the headphone settings could reach a Q of 7.
     - medium
     - Headphone settings are checked with RL open and 10 kohm.
     - pm_headphone_unloaded, the project's own row.
   * - R10
     - res_high_po and MIM high at the slow corners take GBW down and PSRR at
       20 kHz below 35 dB.
     - medium
     - Not fixed yet. Cc1 was raised for the 10 nF case, which lowers GBW,
       and psrr_1k misses at ss_hot. The supply reaches OUT mainly through
       the imbalance between gm1's and gm2's response to VDD at O1, not
       through the output stage.
     - psrr_1k and psrr_20k at every corner; psrr_1k is open in
       signoff/pending with its first attempt.
   * - R11
     - A configuration of kind models runs no DRC, LVS or extraction, so an
       open output unit fails nothing.
     - high
     - The drawn core gets a configuration of kind analog.
     - Covered once the core is drawn. Not built yet, listed as pending.
   * - C1
     - .ac and .noise solve their own operating point, in which ctrl holds
       the reset code, so 128 pm runs could all use class 3 headphone.
     - high
     - Small-signal benches run through benches/smallsignal.tcl, which
       settles ctrl in a clocked transient, passes the node voltages as
       nodesets and fails the run unless SEG and RNG match the request.
       Transient benches check the code at their last point.
     - loop, classab, psrr, noise and offset benches; unit tests of the
       runner's library in tests/.
   * - C2
     - Bits of LC synchronised separately can leave an intermediate class
       held once CLK stops.
     - high
     - SEG and RNG load only when two successive synchronised samples agree.
       CLK must give 4 rising edges after the last change of LC or LINE.
     - ctrl's own testbench is not built yet (pending). The skewed-bit case
       was run in Icarus on the RTL and the gate netlist, outside CI.
   * - C3
     - Quiescent current measured at class 1 hides up to 34 uA of damp
       current at class 0.
     - medium
     - The iq bench runs at 10 pF with class 0 in both ranges.
     - iq_headphone and iq_line rows.
