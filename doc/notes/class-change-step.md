# Step at OUT from a load-class change

The change testbench (benches/change.sp) moves LC from class 1 to class 2
and back during a 1 kHz tone of 1.0 Vpp into 32 ohm with 1 nF, with ctrl
clocked on transistors. Each change adds a pulse of about 10 ns to OUT,
followed by ringing that is within 1 mV after 0.2 to 0.5 us. The pulse is
33.9 mV at tt on the extracted core, against the 10 mV of the change_step
row, so the row is pending.

## 1 Cause

An unselected damping setting holds its CD (CPL side) floating while its
gate node G is held at VSS, and its return mirror's drain (RET) rises to
VDD. When the setting is selected again, three charges reach O2 within a
few nanoseconds:

- CD must go from the O2 level at which it was last released, or at power-up,
  to the level of the moment. O2 moves with the output current, some 0.4 V
  from one crest of the tone to the other, so CD1 (1.06 pF) takes up to
  0.4 pC.
- LEG, charged to VDD while the setting is off, lifts G within a few
  nanoseconds, and G pushes that step through CD into O2.
- RET discharges from VDD into O2 through MQA.

O2 drives the NMOS output array, so a charge there moves OUT before the loop
can answer. On the schematic the return to class 1 (CD1) gives the larger
step, and on the extracted core the wiring of RET and LEG makes the change
to class 2 larger than on the schematic. The clock burst itself adds about
0.1 mV.

## 2 Runs

The table below gives the change testbench before any fix (signoff sim
signoff/piccolo.toml change, one run at each corner).

| core | corner | class 1 to 2 (mV) | class 2 to 1 (mV) | step (mV) | settling (us) |
|---|---|---|---|---|---|
| extracted | tt | -18.6 | +33.9 | 33.9 | 0.29 |
| extracted | ss_hot | -6.6 | +38.3 | 38.3 | 0.46 |
| extracted | ss_cold | -11.4 | +32.6 | 32.6 | 0.27 |
| extracted | ff_cold | -21.5 | +23.4 | 23.4 | 0.19 |
| schematic (no wiring) | tt | | | 51.6 | 0.28 |

## 3 Fix tried

The segment switches were changed on the schematic only, so that an
unselected setting keeps CD charged to its working level:

- G stays biased by its leg, and MG and the leg switch MSA leave the circuit.
- MD and the return mirrors MPA and MPB are switched at their sources (an
  nfet_01v8 of 4/0.15 um to VSS, a pfet_01v8 of 4/0.15 um to VDD), so that
  their drains stay at O2 and MQA is always on.
- A keeper of long nfet_01v8 devices (W = 0.42 um, gate at VDD) ties each
  CPL to O2 with a time constant near 1 us, so that CPL follows the O2
  level while the setting is off.

With these switches the step at tt is 3.8 mV on the schematic (signoff sim
--schematic, settled within 1 mV 0.03 us after SEG) and 2.7 mV at ff_cold.
The fix is not taken, for three reasons. The keepers and the RET nodes add
capacitance at O2, which costs phase margin (10 nF, line-out, tt, schematic:
54.5 to 50.0 degrees, and the extracted core already sits at 49.0 degrees at
ff_cold). The operating point of the change testbench failed at ss_hot and
ss_cold. The drawn core does not carry the new devices yet. Switching order
alone (make before break in ctrl) was not simulated. It is not expected to
help, because each of the three charges comes from the setting that is being
selected.

The next attempt keeps the source switches and the biased G, and replaces
the long keepers with a smaller device at the O2 end, so that the added
capacitance at O2 stays under 10 fF.
