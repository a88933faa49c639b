# Gain margin at 10 nF

The phase margin reads 65 to 80 degrees at every load, but with 10 nF the
gain margin was 5.0 to 8.9 dB, and 4.96 dB at tt in the headphone range with
RL open. The loop gain stays within 4 dB of 0 dB from 2 to 6 MHz and then
falls by 80 degrees of phase within an octave: the inner pair of gm2 and gm3,
closed by Cc1, resonates near 6 to 7 MHz with a Q near 1.3, while the loop crosses
at 2.2 MHz. The gain margin is then close to 20 log(f0/fc) - 20 log(Q).

## 1 What the damping network does

The table below gives the loop at tt in the headphone range, with the
setting of the load's class and with no setting selected (every SEG low).
Each cell holds the loop gain in dB and its phase in degrees. The figures
come from a deck under signoff's ngspice settings with ctrl's outputs held at
their levels, on the schematic; they agree with `signoff sim` to 0.4 dB.

| circuit, load | setting | fc (MHz) | pm (deg) | gm (dB) | 1 MHz | 2 MHz | 5 MHz | 10 MHz |
|---|---|---|---|---|---|---|---|---|
| before, 1 pF, 32 ohm | class 0 | 1.79 | 81.0 | 30.7 | 5.3, -95 | -1.6, -100 | -9.6, -107 | -16.0, -119 |
| before, 1 pF, 32 ohm | none | 1.86 | 84.6 | 30.3 | 5.4, -93 | -1.1, -96 | -8.8, -104 | -15.1, -116 |
| before, 10 nF, open | class 3 | 2.22 | 76.5 | 4.9 | 5.9, -95 | 0.3, -103 | -3.5, -145 | -17.6, -251 |
| before, 10 nF, open | none | 2.18 | 77.3 | 4.7 | 5.9, -95 | 0.2, -102 | -3.5, -140 | -17.1, -252 |
| after, 1 pF, 32 ohm | class 0 | 1.87 | 77.3 | 42.2 | 5.8, -97 | -1.2, -104 | -9.7, -116 | -17.5, -131 |
| after, 1 pF, 32 ohm | none | 1.92 | 79.7 | 42.9 | 5.8, -96 | -0.9, -101 | -9.2, -114 | -16.9, -129 |
| after, 10 nF, open | class 3 | 2.27 | 69.4 | 8.2 | 6.3, -97 | 0.5, -109 | -5.7, -153 | -17.8, -241 |
| after, 10 nF, open | none | 2.25 | 70.0 | 8.2 | 6.3, -97 | 0.5, -108 | -5.7, -151 | -17.4, -240 |

The network changes the gain margin by 0.2 dB or less. Class 3's 3.2 uS is
small against the loss that the output stage already puts on the pair, and
class 0's 100 uS at 1 pF takes 2.4 to 3.6 degrees off the phase margin.

## 2 Attempts

The table below gives each change tried at tt, headphone, 10 nF with RL open.
Rows marked "new" were tried on an earlier cut of the re-biased gm1 and gm2
of the note on the headroom of gm1, where the same case starts at 8.2 dB and 73.1 degrees;
the others on the circuit before.

| change | gm (dB) | pm (deg) | kept |
|---|---|---|---|
| none, before | 4.96 | 76.5 | |
| 33 uS at O2 (30 kohm over 200 pF, ideal) | 7.9 | 64.9 | no |
| 100 uS at O2 (10 kohm over 200 pF, ideal) | 8.3 | 41.4 | no |
| new: class 3 GmD 3 times, real network | 8.4 | 72.2 | no |
| new: class 3 GmD 10 times, real network | 8.6 | 68.6 | no |
| CD2 of 18 fF instead of 98 fF | 5.6 | 76.5 | in part (55 fF) |
| CD2 of 0.39 pF | 2.7 | 76.2 | no |
| 50 uS at GP (20 kohm over 200 pF, ideal, classab's node) | 13.9 | 63.9 | outside this block |
| gm2 scaled 1.5 times | 6.6 | 78.0 | see below |
| gm2 scaled 2 times | 7.9 | 78.8 | see below |
| Cc1 1.66 times (60 um square) | 9.4 | 84.2 | no, costs 4.4 dB of loop gain |
| new: 2 kohm in series with Cc1 | 9.3 | 79.9 | no |

Damping at O2 lowers the pair's Q, but it also moves the -180 degree point
down from 7 MHz to 5 MHz, where the loop gain is higher, so the margin gains
little and the phase margin falls. The pair's loss comes mostly from the PMOS
path: GP follows O2 through the floating class-AB pair with 40 degrees of lag
at 6 MHz, and a conductance at GP raises the margin where one at O2 does not.
A resistor in series with Cc1 gives 1.1 dB at 10 nF, but at 120 pF with RL
open the margin falls to 7.6 dB at ss_cold, so it was dropped.

## 3 What was kept

gm2 now has 1.6 times its former transconductance (2.3 mS at tt): a 1:4
mirror of 4 by 0.25 um, whose small gates keep the D8 pole far above the
loop, and 24 times the reference into O2. The supply current at tt is 5 uA
more in the line-out range (0.376 mA) and 28 uA less in the headphone range. CD2 is 55 fF, which still
holds the inner loop's resonance near 400 MHz at small loads 12 dB below 0 dB,
where 18 fF let it reach 0 dB. The line-out Miller capacitor is 3.2 pF (from
2 pF), since the line-out range carries no supply-rejection row.

## 4 Result

The table below gives the worst phase and gain margin over the 16 loads of
the pm row (1 pF to 10 nF, RL of the range) and over the unloaded headphone
case (RL open and 10 kohm), from `signoff sim signoff/piccolo.toml loop
--schematic -j 3` (288 runs, schematic). Every worst case is at 10 nF.

| corner | headphone, 32 ohm: pm (deg), gm (dB) | line out: pm, gm | headphone, open or 10 kohm: pm, gm |
|---|---|---|---|
| tt | 69.5, 9.5 | 73.6, 11.3 | 69.8, 8.6 |
| ss_hot | 66.1, 10.3 | 64.1, 11.5 | 64.5, 8.8 |
| ss_cold | 72.2, 12.4 | 77.0, 14.9 | 71.8, 11.4 |
| ff_cold | 72.7, 10.3 | 80.7, 12.3 | 73.2, 9.8 |

At 4.7 nF the gain margin is 11.2 dB or more. Seven points stay under 10 dB,
all at 10 nF in the headphone range. With gm1 / Cc1 held for the supply
rejection (see the note on supply rejection), the remaining decibels need either damping
on the PMOS path, as the chapter's damping stage has for each output device,
or a larger Cc for class 3 alone.

## 5 Redrawn core

The core was redrawn with blocks in signal order, which took O2's wiring
from 640 to 393 fF and GP's from 415 to 337 fF (make wiring, each including
its own MIM capacitors' plate parasitics). The table below gives the worst
phase and gain margin per corner over the loads of the pm row and of the
unloaded headphone case, from the clean-clone CI run of 2026-12-22
(`signoff run signoff/piccolo.toml`, extracted core). Every worst case is at
10 nF except the line-out gain margin at ff_cold, which is at 4.7 nF.

| corner | headphone, 32 ohm: pm (deg), gm (dB) | line out: pm, gm | headphone, open or 10 kohm: pm, gm |
|---|---|---|---|
| tt | 55.8, 9.3 | 47.4, 10.6 | 49.5, 7.7 |
| ss_hot | 58.0, 11.8 | 47.9, 11.7 | 48.0, 9.4 |
| ss_cold | 66.0, 9.2 | 63.5, 10.6 | 63.2, 7.6 |
| ff_cold | 52.0, 9.0 | 45.4, 10.3 | 47.3, 8.0 |

Against the first drawing the worst gain margin rose from 6.0 to 9.0 dB and
the unloaded case from 4.9 to 7.6 dB, while the worst phase margin fell from
48.4 to 45.4 degrees, in line-out at ff_cold. The change was not split
between O2 and GP by separate runs. The gain margin stays under 10 dB in the headphone range at 10 nF with
32 ohm at tt, ss_cold and ff_cold, and with RL open or 10 kohm at 10 nF at
every corner and at 4.7 nF at tt, ss_cold and ff_cold. Both rows stay
pending with their attempts.

## 6 Damping at GP and the large Miller capacitor

The two changes that the attempts above pointed to were built: damp_gp,
a GmD unit at GP for class 3 in the headphone range, and CCX, 10.1 pF of
Miller capacitance switched in for classes 2 and 3 and the line-out range,
with Cc1 cut to 2.4 pF. The note on damping at GP gives the design and
the sweep. The table below gives the worst margins per corner over the
loads of the pm row and of the unloaded headphone case, from the
clean-clone CI run of 2026-12-22 on the core with damp_gp drawn (`signoff
run signoff/piccolo.toml`, extracted core).

| corner | pm, RL of the range (deg) | pm, headphone unloaded (deg) | gm, RL of the range (dB) | gm, headphone unloaded (dB) |
|---|---|---|---|---|
| tt | 67.7 | 71.2 | 16.1 | 23.1 |
| ss_hot | 65.3 | 71.6 | 17.3 | 22.7 |
| ss_cold | 74.5 | 76.1 | 14.4 | 16.9 |
| ff_cold | 65.7 | 67.6 | 15.3 | 20.5 |

Both gain-margin rows are met, and their pending rows were removed.
