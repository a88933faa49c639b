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
     - ctrl is SystemVerilog with CLK and RST_N, synthesised and routed to
       sky130_fd_sc_hd by the kit's OpenROAD flow, and its routed netlist is
       simulated from the kit's cell netlists in every whole-circuit
       testbench.
     - every whole-circuit bench; logic_bench against the model,
       logic_reset on the routed netlist, and the flow rows.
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
     - At this review psrr_1k missed at ss_hot, because Cc1 was raised
       for the 10 nF case, which lowers GBW. The supply reaches OUT mainly
       through the imbalance between gm1's and gm2's response to VDD at
       O1, not through the output stage. Fixed later (R12).
     - psrr_1k and psrr_20k at every corner, met in the CI run.
   * - R11
     - A configuration of kind models runs no DRC, LVS or extraction, so an
       open output unit fails nothing.
     - high
     - The drawn core gets a configuration of kind analog.
     - core configuration's lvs, and the planted fault open_output_unit,
       which CI catches.
   * - C1
     - .ac and .noise solve their own operating point, in which ctrl holds
       the reset code, so 128 pm runs could all use class 3 headphone.
     - high
     - Small-signal benches, iq and thd run through benches/held.tcl,
       which settles ctrl in a clocked transient, fails the run unless SEG
       and RNG match the request, and holds ctrl's outputs at those levels
       for the deck.
     - loop, classab, psrr, noise, offset, iq and thd benches; unit tests
       of the runner's library in tests/.
   * - C2
     - Bits of LC synchronised separately can leave an intermediate class
       held once CLK stops.
     - high
     - SEG and RNG load only when two successive synchronised samples agree.
       CLK must give 4 rising edges after the last change of LC or LINE.
     - logic_bench: the skewed, setup-window and stopped-clock cases of
       ctrl's testbench.
   * - C3
     - Quiescent current measured at class 1 hides up to 34 uA of damp
       current at class 0.
     - medium
     - The iq bench runs at 10 pF with class 0 in both ranges.
     - iq_headphone and iq_line rows.

2 Review of the first circuit
=============================

The first whole circuit was reviewed from its netlists, benches and one
clean-clone CI run, with loop gain and phase taken again at 96 points and an
operating-point audit of every device. The table below gives each finding
with its repair and the row or run that covers it. Row D1 is a failure met in
design after that review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - psrr_1k at ss_hot was 57.0 dB, and psrr_20k had 1.3 dB of margin.
     - high
     - gm1's cascodes and sinks were brought into saturation, which removed
       the residual supply injection at O1, so the rejection now equals the
       loop gain. In the CI run psrr_1k is 61.7 dB and psrr_20k 35.7 dB at
       ss_hot on the extracted core, the worst corner. Compensation that
       follows the load class was worked out and not built.
     - psrr_1k and psrr_20k at every corner, on the extracted core.
   * - R13
     - The class-AB loop had no crossover at the slow corners with OUT
       0.5 V off mid-rail.
     - high
     - The control is a folded mesh: a series minimum selector passes the
       smaller of the two sense currents, and the regulating amplifier
       drives both gates of the floating pair through translinear stacks.
       classab_pm is 62.2 degrees or more over the four corners, both
       ranges and the three output levels, and the smaller output current
       stays regulated at 251 to 369 uA with OUT 0.5 V off mid-rail.
     - classab_pm at every corner, both ranges and three output levels
       (schematic).
   * - R14
     - Offset was -14.3 mV at ss_cold line-out against 15 mV.
     - medium
     - gm1's PMOS mirror, the largest contributor (3.19 mV of output sigma
       each), is 6/5 um at a low gm per current (0.89 mV each). The worst
       corner is 8.3 mV on the schematic.
     - offset row, 30 samples, four corners, both ranges (schematic).
   * - R15
     - The quiescent current under mismatch was unknown.
     - medium
     - A row of the project's own.
     - iq_headphone_mismatch, 30 samples at tt, mean + 3 sigma at most
       1.2 mA.
   * - R16
     - The startup bench loaded the bias legs with pfet_01v8 diodes.
     - low
     - Each leg drives a pfet_01v8_lvt diode of 4/1 um, as its consumer does.
     - startup row.
   * - R17
     - benches/lib/core_open.spice was a hand copy of the core.
     - medium
     - The build derives core_open from netlist/core.spice, as classab_open
       is derived from classab.
     - the Makefile's checks on the derived file, classab_pm.
   * - R18
     - CI took 37.6 min and 276 core-minutes, mostly in the 30 us clocked
       settle and the planted fault's 128 pm runs.
     - high
     - The settle runs 10 us after a five-cycle burst at a 100 ns step, so
       a loop run takes 10.5 s of CPU instead of 33 s, with the same pm at
       24 tt points. The planted fault runs pm_decade_tops (8 loads a
       corner). Transient steps were widened where the figure did not move.
       The drawn core's extraction doubled a loop run's cost again (37.1
       min and 265 core-minutes), because ngspice's set-up grows with the
       square of the kit transistors in a deck. ctrl is now settled alone
       and held by sources for the deck, so a loop run takes 8.7 s of CPU
       on the extracted core with pm unchanged to 0.0001 degree. The CI run
       then took 13.9 min and 97 core-minutes; with the model, ctrl's flow
       and the change testbench it takes 18.8 min and 113.7 core-minutes.
     - the CI run's time, stated in the README.
   * - R19
     - The gain margin at 10 nF was 5.0 to 8.9 dB.
     - high
     - Not met. Damping at O2 moves the margin by 0.4 dB at most, because
       the inner pair's loss lies in the PMOS path through the class-AB
       pair. gm2 was raised 1.6 times and the class-AB quiescent current
       set for the 10 nF margin. The extracted core gave 5.5 to 8.9 dB at
       10 nF, and 4.9 to 8.5 dB in the CI run since the damping plates
       follow O2 (D1). Compensation switched with the load class,
       or damping at GP, is the next step and changes the architecture.
     - gm and gm_headphone_unloaded, the project's own rows, pending with
       their attempts.
   * - R20
     - gm1's output cascode, folding sinks and cascode bias sink were in
       triode.
     - high
     - gm2's input is a pfet_01v8 of 40/0.15 um, which sets O1 0.69 to
       0.92 V below VDD, and gm1 was re-biased around it. Every device of
       gm1 and gm2 keeps 108 mV or more.
     - saturation row, 50 mV, every corner, both ranges, four settings
       (schematic).
   * - R21
     - The NMOS sense replica ran at 63 to 143 mV of Vds, and the
       quiescent current moved 4.2 times across the corners.
     - high
     - Each sense replica's drain is held one gate-source voltage from OUT by
       a cascode referred to OUT. The supply current at rest is 0.747 to
       1.052 mA in the headphone range (1.41 times) and 0.246 to 0.358 mA
       in line-out (1.46 times) over the four corners.
     - iq rows, the quiescent currents in the README, saturation row.
   * - R22
     - The small-signal runner wrote the deck's netlist ahead of the
       sign-off netlist, so an extraction would have been ignored.
     - high
     - The sign-off netlist is included first, and any redefinition of a
       subcircuit fails the run.
     - every small-signal run.
   * - R23
     - In kind analog a bench cell without a layout fails a binding row.
     - high
     - The core configuration's loop bench lists the core alone and
       includes the built netlists of bias, rfb and ctrl itself.
     - signoff/core.toml, pm row.
   * - R24
     - gmd_reversed changed only the schematic.
     - high
     - The patch also reverses the segment order in layout/core.tcl, and
       its build remakes the layout.
     - the planted fault on pm_decade_tops.
   * - R25
     - classab_pm, noise and offset would have lost their cells once the
       core's children left the list.
     - medium
     - These benches include the schematic core and its children
       themselves, list no core, and are marked as schematic.
     - classab_pm, noise, offset and saturation rows.
   * - R26
     - The kit's generators draw res_high_po only at a few widths and MIM
       capacitors only up to 30 um.
     - medium
     - gm1's resistors are 1.41 um wide with the same squares, and Cc1 and
       the line-out capacitor are four units each.
     - lvs of the core configuration.
   * - D1
     - A class change during a tone stepped OUT by up to 38 mV: an
       unselected setting's CD, gate and return drain were recharged into
       O2 when it was selected again.
     - high
     - Unselected plates follow O2 through a follower (O2F), every gate
       stays biased, and MD and its return are switched at their sources
       (doc/notes/class-change-step.md).
     - change_step row, on the extracted core at every corner.

3 Review of the drawn core
==========================

The drawn core was reviewed from its netlists, layout script, extraction and
one clean-clone CI run. One reviewer read the layout and ran an extraction
with wire resistance and a DC solve of the output path, a second read the
model, ctrl's benches, the flow and the datasheet, and a third read the next
circuit change, damping at GP, before design work on it. The table below
gives each finding, its repair or the reason it is still open, and the row or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - On the extracted core the phase margin at 10 nF is 48.4 degrees at
       ff_cold and the gain margin 4.9 to 6.0 dB, while damping at O2 moves
       the gain margin by 0.2 dB at most.
     - high
     - Fixed. A Miller capacitor of 10.1 pF (CCX, the miller cell) joins
       Cc1 for classes 2 and 3 and the line-out range, and damp_gp damps
       GP for class 3 in the headphone range. On the extraction the worst
       figures are a gain margin of 14.4 dB (16.9 dB with RL open) and a phase
       margin of 65.3 degrees. make sweep shows the network now setting
       the gain margin at 10 nF: every SEG low costs 8.3 dB at ss_cold and
       1.1 to 1.7 dB at the fast corners.
     - gm, gm_headphone_unloaded, gm_aim and pm_aim rows; make sweep
       (doc/damping_sweep.md).
   * - R28
     - OUT, VDD and VSS reached the array through thin spines and straps up
       to 540 um long, about 35 ohm in series with 32 ohm at full swing.
       The NMOS OUT strap carried 3.8 mA/um against 2.8 mA/um for metal 2,
       and sign-off saw ideal metal.
     - high
     - Pins on the array's edge, supply plates on metal 3 and an OUT plate
       on metal 4 of 10 um or more over each row, and a via stack at every
       unit.
     - outpath bench and row, the largest pin-to-unit resistance from
       Magic's resistance extraction (1.07 ohm against 2 ohm, 22.7 ohm
       before). thd_outpath, THD with 2 ohm in series with VDD, VSS and OUT
       at ss_hot and ss_cold.
   * - R29
     - Parallel spines put 392 fF of wiring on O1, 640 fF on O2 and 415 fF
       on GP, and O2's gate rail ran beside the OUT strap. The gain margin
       at 10 nF fell from 8.6 to 11 dB on the schematic to 4.9 to 6.0 dB.
     - high
     - Blocks placed in signal order, GP and O2 on columns of their own.
       O1 is under 100 fF once Cc1's own plate parasitic is set aside, and
       O2 and GP are not, so the item stays open.
     - ``make wiring``, which prints the wiring capacitance of O1, O2 and GP
       from the extraction, and the gm rows. Listed in signoff/pending.
   * - R30
     - layout/wires.tcl was a general placer and router, which the project
       excludes, and its spine field took 30% of the core.
     - high
     - layout/wires.tcl is removed. core.tcl places each block at its own
       coordinates, lists each row's tracks and each tie's column, and draws
       the critical routes. The core is 0.087 mm2.
     - drc and lvs of the core configuration.
   * - R31
     - The output units' rings were li1 only and reached metal at the row
       ends alone, and the N and P diffusions were 7 um apart with no
       collector ring, while OUT drives a jack.
     - high
     - Every unit's ring strapped on metal 1 to its rail at the unit, a
       double guard ring around each half of the array, and 12 um between
       the halves' collector rings.
     - drc and lvs of the core configuration. Sign-off runs no latch-up
       rules, so the spacing is stated in the datasheet's layout section.
   * - R32
     - The cc1_to_vss patch edited netlist/core.spice alone while the rows
       simulated the layout, which still drew Cc1 to OUT.
     - high
     - The patch also edits the layout script.
     - the planted fault cc1_to_vss, which fails model_ugb.
   * - R33
     - The sqrt(10) law carried down to class 0 at GP needs 1.58 mS, 63 uA
       and about 53 pF, against 71 uA of current margin and 20 pF for all
       compensation.
     - high
     - Fixed. The ideal-element runs and make sweep show that classes 0 to
       2 lack nothing at GP once the large Miller capacitor serves class 2,
       so damp_gp holds one unit, for class 3 in the headphone range, of
       about 100 uS in series with 16 pF and 8.4 uA at tt.
     - iq_headphone_mismatch; make sweep; doc/notes/damping-at-gp.md.
   * - R34
     - A GmD device at GP draws its current from MD or the floating pair,
       and at 63 uA one of them cuts off.
     - high
     - Fixed. MSK stays GP's only bias. damp_gp's return repeats its leg
       six times with the leg's resistor and switches, and the net DC
       current into GP is 0.32 uA or less at the four corners, 0.8 % of
       MSK's 40 uA.
     - gp_return (damp_gp testbench, every corner); iq rows.
   * - R35
     - Unselected GP units add about 0.5 pF at GP, and a transmission gate
       cannot hold 5% of 1/GmD over GP's 0.32 to 1.50 V.
     - medium
     - Fixed. damp_gp's unit is switched at its sources, and only its
       drain, the plate switch and the follower's two gates touch GP: 29 to
       34 fF from the devices (damp_gp testbench) and about 42 fF of lane
       and tracks (make wiring), 76 fF or less in all.
     - cgp_ff of the damp_gp testbench; make wiring.
   * - R36
     - A follower of O2 stops near 0.5 V, so at GP's 0.32 V crest an
       unselected plate is 0.15 to 0.2 V off and dumps about 0.5 pC.
     - high
     - Fixed. damp_gp's follower has an NMOS and a PMOS input pair and
       holds the plate within 11.6 mV of GP from 0.3 to 1.55 V at the four
       corners. The change testbench switches to class 3 where GP is
       lowest, and moves LINE. The range change first stepped OUT by 151
       mV, which the bias legs' slow switching and the removal of damp's
       headphone legs mended (note on the range change).
     - gp_follower; change_step.
   * - R37
     - An ideal 50 uS at GP cost 12.6 degrees at 10 nF on the schematic, and
       damping does not raise the loop gain at 20 kHz.
     - high
     - Fixed. CCX brings the crossover with 10 nF down to about 0.7 MHz,
       and Cc1 fell from 4.4 to 2.4 pF for the headphone classes 0 and 1,
       which the supply-rejection rows use. The sizes come from make sweep
       on the extracted core.
     - pm_aim, pm_aim_headphone_unloaded, psrr_20k_aim; make sweep.
   * - R38
     - The model bench wrote defparams for instance names that
       piccolo_drive lacks, and Icarus only warned, so the corner figures
       were dropped and the UGB was 27 to 59% off.
     - high
     - Fixed. piccolo_drive includes the parameter file that the model
       bench writes for its corner, its built-in values are the tt fit, the
       model_ugb tones run through piccolo_drive, and any Icarus warning
       fails the bench (doc/notes/model-parameters.md).
     - model_ugb; tests/test_model.tcl.
   * - R39
     - IOUT_MAX of 15.6 mA is below the 15.625 mA peak of 1.0 Vpp into
       32 ohm, so the model gives -77 dB of THD. Slew is neither modelled
       nor listed.
     - medium
     - Fixed. The output stage's limits and its transfer come from ramps
       of classab with gm3 at the bench's corner, the bench prints
       model.thd_db at the THD row's point, and slew follows gm1's largest
       current into the Miller capacitance.
     - model_thd.
   * - R40
     - The pop-free enable sequence is not built, and the power-up bench
       saved OUT only from 1.5 ms, so the power-up excursion was never
       seen.
     - high
     - Open and listed. The power-up bench does not print the excursion
       yet.
     - signoff/pending, row enable_sequence.
   * - R41
     - The datasheet gave THD without its load, the range change without
       its instant in the tone, and model_ugb without its crossing.
     - low
     - Fixed. The rows and sections 3, 5 and 9 name them.
     - Reading of the datasheet.
