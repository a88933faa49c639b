# Step at OUT from a load-class change

The change testbench (benches/change.sp) moves LC from class 1 to class 2
and back during a 1 kHz tone of 1.0 Vpp into 32 ohm with 1 nF, with ctrl
clocked on transistors. The change_step row holds the largest step that the
change adds to OUT to 10 mV. With the first segment switches the step was
33.9 mV at tt on the extracted core. The segment switches were changed, and
the row is now met at the four corners.

## 1 Cause

In the first damping network an unselected setting held its CD floating at
the CPL side, its gate node G at VSS (MG), and its return mirror's drain
(RET) rose to VDD behind the drain switch MQA. When the setting was selected
again, three charges reached O2 within a few nanoseconds:

- CD had to go from the O2 level at which it was last released to the level
  of the moment. O2 moves with the output current, some 0.4 V from one crest
  of the tone to the other, so CD1 (1.06 pF) took up to 0.4 pC.
- G had to rise from VSS to its bias, and pushed that step through CD into
  O2. The leg's node LEG, charged to VDD while the setting was off, lifted G
  within a few nanoseconds.
- RET discharged from VDD into O2 through MQA.

O2 drives the NMOS output array, so a charge there moves OUT before the loop
can answer.

## 2 Attempts

Each attempt was run with `signoff sim signoff/piccolo.toml change`, on the
schematic (`--schematic`) while the layout was not yet changed, and with the
schematic's damp replaced by a trial netlist. Switching order alone (make
before break in ctrl) was not simulated: each of the three charges comes from
the setting that is being selected, so the order does not remove any of them.

1. Source switches and keepers to O2. G stays biased, MD and the return
   mirrors are switched at their sources, and a long nfet_01v8 keeper
   (W = 0.42 um, gate at VDD) ties each CPL to O2 with a time constant near
   1 us. The step fell from 51.6 to 3.8 mV at tt on the schematic, but the
   phase margin at 10 nF in line-out fell from 54.5 to 50.0 degrees, and the
   operating point failed at ss_hot and ss_cold. The keepers load O2 with
   their conductance, some 5 uS in all above 160 kHz, against the 1.6 uS of
   class 3 in line-out. Not taken.
2. The same with ideal elements, to find where the step comes from (trial
   netlists only): with G biased, MD switched at its source and an ideal
   copy of O2 behind 1 Mohm on each CPL, the step was 8.8 mV; switching the
   return mirrors at their sources as well took it to 3.8 mV; a 20 Mohm
   keeper to O2 in place of the copy gave 8.6 mV. With no copy of O2 at all
   the step stayed at 46.6 to 57.7 mV. So the plate charge is most of the
   step, and the return's drain is the next part.
3. Plates that follow O2 (taken). A follower of O2 (O2F, a five-transistor
   OTA of 0.3 uA) holds each unselected CPL through a minimum transmission
   gate (MKN, MKP), so CD keeps the charge that it has when selected. G
   stays biased by its leg (MSA and MG leave), MD is switched at its source
   (MDS) and the return mirrors at theirs (MRS), and the drain switch MQA
   leaves, so that the drains stay at O2. The follower's input is one gate,
   so O2 sees a few fF, and the unselected settings' MD are off, so O2F does
   not damp O2 through them.

## 3 Runs

The step before the change, the first trial of attempt 3 on the schematic
(buffer inputs 2/1 um), and the drawn core after it, one run at each corner
(the extracted core's settling is the time to stay within 1 mV):

| core | switches | tt (mV) | ss_hot (mV) | ss_cold (mV) | ff_cold (mV) |
|---|---|---|---|---|---|
| extracted | first | 33.9 | 38.3 | 32.6 | 23.4 |
| schematic | first | 52.3 | 57.6 | 45.1 | 40.3 |
| schematic | attempt 3 | 4.5 | 5.6 | 3.5 | 3.0 |
| extracted | attempt 3 | 2.6 | 3.7 | 2.0 | 1.8 |

The last line has the same figures in the clean-clone CI run that the README
names.

On the extracted core the settling is 0.025 to 0.047 us, against 0.19 to
0.46 us before.

## 4 Cost

The follower's tail first sat in triode at ff_cold, which its inputs of
8/1 um mended (doc/notes/follower-headroom.md), and the layout first merged
the follower's nets with other blocks' (doc/notes/flat-net-names.md).

On the schematic the phase margin moved by 0.1 degree at most, and the gain
margin by 0.12 dB. On the extracted core O2's wiring grew from 541 to 640 fF
(the O2F track beside it, the MDS nets and the return drains that now sit
on O2), and the phase margin at 10 nF fell by 0.5 to 0.8 degrees, the gain
margin by about 0.5 dB (signoff sim loop at the decade tops, four corners).
At the crossing corners (make crossings, doc/crossings.md) the least phase
margin fell by up to 3.1 degrees, most at ss_cold_lowrc (52.4 to 49.2
degrees at 10 nF in line-out), and the least at ff_hot_low is 45.5 degrees
with RL open. The follower's tail keeps 100 mV or more of headroom there.
The core grew from 242.7 by 505.4 um to 246.3 by 539.6 um. All classes now
carry their leg current, about 1.2 uA more, and the follower 0.6 uA.

A range change (LINE) still moves G of every class, since the leg currents
change with the range. That change is not held by any row.
