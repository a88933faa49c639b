# Damping at GP and the large Miller capacitor

The inner pair of gm2 and gm3, closed by Cc1, resonated near 6 MHz with too
little loss on its PMOS path, and the damping network at O2 moved the gain
margin at 10 nF by 0.4 dB at most (see the note on the gain margin at
10 nF). The driver now lowers the outer loop's crossover for the largest
loads with a switched Miller capacitor and damps GP for class 3 in the
headphone range.

## 1 Design

| part | headphone classes 0 and 1 | headphone classes 2 and 3 | line-out, every class |
|---|---|---|---|
| Miller capacitance O1 to OUT | Cc1, 2.4 pF | Cc1 and CCX, 12.5 pF | Cc1 and CCX, 12.5 pF |
| damp at O2 | class setting | class setting | class setting |
| damp_gp at GP | off | class 3 only, about 100 uS | off |

- Cc1 fell from 4.4 to 2.4 pF, which raises gm1/Cc1 and the loop gain at
  20 kHz for the supply-rejection rows (class 1, 100 pF).
- CCX (six units of 28.9 um, 10.1 pF) joins O1 through the miller cell when
  ctrl's MIL is high: line-out, or class 2 or 3. While MIL is low a follower
  of O1 holds CCX's O1 side, so joining it moves no charge into O1.
- damp_gp is the chapter's GmD stage on the PMOS path (section 3.4.3 and
  Fig. 3.27(b) of the dissertation): MD, an nfet of 9/2 um in six fingers
  whose gate is biased by the diode MR through its own conductance (RD) and
  coupled to GP by CD of 2.3 pF. At tt it presents about 100 uS in series
  with 16 pF. A return mirror of the same six fingers cancels MD's current
  at GP, both are switched at their sources, and a complementary follower
  holds CD's plate at GP while the unit is off. Its testbench
  (`signoff sim signoff/piccolo.toml damp_gp`, schematic) gives the figures
  in the table below.

The damp_gp figures come from the testbench on the schematic, one run per
corner.

| corner | plate - GP (mV) | net current into GP (uA) | conductance at 10 MHz (uS) | GP capacitance, off (fF) |
|---|---|---|---|---|
| tt | 6.1 | 0.28 | 102 | 31 |
| ss_hot | 11.6 | 0.28 | 83 | 34 |
| ss_cold | 11.3 | 0.23 | 88 | 32 |
| ff_cold | 7.0 | 0.32 | 126 | 29 |

## 2 Why both parts

On the core extracted before this change, ideal elements were added to the
loop testbench's netlist (10 nF, RL open, headphone, tt): 50 uS in series
with 200 pF from GP to VDD took the gain margin from 7.7 to 10.2 dB but the
phase margin from 49.5 to 47.0 degrees, while 4 pF more from O1 to OUT gave
69.6 degrees and 13.1 dB, and both together 64.1 degrees and 15.6 dB. A
conductance at GP buys gain margin and costs phase margin, so the
crossover for the largest loads had to come down first.

The line-out range with 10 nF needs the most Miller capacitance, because
its gm2 and class-AB currents are half the headphone range's. A sweep of
the total with Cc1 at 2.4 pF gave a worst phase margin in line-out at 10
nF of 55.7 degrees with 8 pF switched in and 59.5 with 10 pF (ff_hot_low),
so CCX is 10.1 pF. With Cc1 at 2.4 pF alone class 2 at 1 nF with RL open
kept only 9.4 dB at ff_cold, and 50 uS at GP did not help it (the crossover
sits near 5 MHz there), so MIL also serves class 2.

## 3 The sweep

`make sweep` (sweep/run.tcl) reruns the loop testbench's held deck on the
extracted core at ss_cold, ff_cold and ff_hot_low, with 4.7 and 10 nF and
RL of 32 ohm and open, for each setting in doc/damping_sweep.md: damp_gp
off, at half and at twice its GmD, damp's class-3 unit at O2 off and at
three times its GmD, CCX at 0.5, 0.75 and 1.5 times, and every SEG low.

The run of 2026-12-22, made before the changes to gm1 and classab that the
note on the crossing corners gives, gave the figures below at 10 nF (phase margin in
degrees, gain margin in dB). In the same run every SEG held low stands for
the network switched off.

| corner, 10 nF | as drawn, 32 ohm | every SEG low, 32 ohm | as drawn, open | every SEG low, open |
|---|---|---|---|---|
| ss_cold | 83.0, 28.1 | 88.5, 20.2 | 84.4, 26.7 | 88.4, 18.4 |
| ff_cold | 72.0, 21.1 | 78.7, 20.0 | 69.0, 20.1 | 77.3, 19.0 |
| ff_hot_low | 72.5, 25.5 | 77.8, 23.8 | 63.9, 23.4 | 71.2, 21.9 |

- The network now sets the gain margin at 10 nF: switching it off costs 8.3
  dB at ss_cold and 1.1 to 1.7 dB at the fast corners, and nearly all of it
  is damp_gp's (damp_gp alone off gives the same figures within 0.4 dB).
- damp's class 3 unit at O2 moves neither margin by more than 0.1 dB off or
  at three times its GmD. Its class 0 unit still matters at small loads: on
  the same extraction with every SEG low, the gain margin at 1 pF with RL
  open fell from 42.0 to 8.5 dB at ss_cold.
- Halving CCX takes the phase margin at 10 nF with RL open to 52.6 degrees
  at ff_hot_low, and 0.75 times to 58.7.

## 4 Chosen point

- CCX stays at 10.1 pF: 0.75 times would leave 3.7 degrees over the aim of
  55 degrees at ff_hot_low, and the line-out range at 10 nF, which the sweep
  does not cover, has the least margin (62.4 degrees at ff_cold).
- damp_gp stays at about 100 uS. Twice that gains 1 to 2 dB more and costs 3
  to 4 degrees, half loses as much.
- damp at O2 is kept with its four settings and reduced by its headphone
  legs, which were worth 0.6 dB or less and dumped charge into O2 on a range
  change (see the note on the range change).
