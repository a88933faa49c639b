# Range change during a tone

The change testbench now takes class 1 to class 3 where OUT is highest and
GP lowest, back to class 1 on the other crest, and then moves LINE to the
line-out range and back during the same 1 kHz tone of 1.0 Vpp into 32 ohm
with 1 nF. The first run on the extracted core at tt gave 1.6 and 3.1 mV
for the class changes, but 133 mV when LINE rose and -151 mV when it fell,
each gone within a few microseconds.

## 1 Causes

Two parts of the range change moved OUT, found by editing copies of that
run's netlist and rerunning its deck under signoff's ngspice settings.

- The bias cell switched its headphone legs (gm1, gm2 and class-AB
  currents) with nfets driven straight by RNG_B. A step of half the gm2 and
  class-AB currents moves O2 and GP faster than the loop can follow. With
  RNG_B slowed by an ideal 1 Mohm and 10 pF (10 us) the peaks fell to 4.5 and
  -14.3 mV, and with 40 us to -1.1 and -14.3 mV.
- damp at O2 switched its headphone return legs with a pfet in series with
  their drains (XMQB). In the line-out range the node between that switch
  and its current source charged to VDD, and joining it to O2 dumped its
  charge there, which gave the -14.3 mV that remained. Slowing that gate as
  well left -4.8 mV.

## 2 Fixes

- bias makes RNG_SB, a slow copy of RNG_B, with a current-starved inverter
  (0.3 uA up, 0.25 uA down) into a 20 by 20 um gate capacitor, so the legs'
  currents ramp over about 20 us. The bias cell stays on the schematic.
- damp's headphone legs (XMLB, XMPB, XMSB, XMQB) were removed. A run of the
  loop testbench on the extracted core with them held off in the headphone
  range moved the phase margin by 1.1 degrees or less and the gain margin by
  0.6 dB or less at every load of the pm row at tt, ss_hot, ss_cold and
  ff_cold, so damp now has the line-out GmD in both ranges and no range
  switch.
- The large Miller capacitor's plate is held at O1 by a follower while it
  is off (the miller cell), so MIL moving with LINE or the class moves no
  charge into O1.

## 3 Result

`signoff sim signoff/piccolo.toml change --corner tt,ss_hot,ss_cold,ff_cold`
on the extracted core, with damp_gp drawn, gave the figures below (mV, the
largest deviation of OUT from the fitted tone after each change).

| corner | class 1 to 3 | class 3 to 1 | to line-out | to headphone | change_step |
|---|---|---|---|---|---|
| tt | 3.1 | -3.5 | 4.9 | -2.9 | 4.9 |
| ss_hot | 2.3 | -2.5 | 6.2 | -2.7 | 6.2 |
| ss_cold | -3.1 | 1.3 | 5.6 | -2.2 | 5.6 |
| ff_cold | 4.6 | -5.2 | 5.8 | -4.8 | 5.8 |

OUT settles within 1 mV of the tone in 0.2 us or less after a class change
except at ss_hot, where class 1 to 3 takes 255 us, and in 3 to 106 us after
a range change, while the bias legs ramp.
