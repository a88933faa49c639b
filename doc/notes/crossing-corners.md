# Operating points at the crossing corners

`make crossings` found three operating-point failures at two of the corners
that cross the sign-off corners: ff_hot_low (ff, 85 C, 1.62 V) and
ss_cold_lowrc (ss, -20 C, 1.62 V, low resistors and capacitors). Each has one
cause in gm1 or classab. The fixes change gate lengths of drawn devices in gm1
and classab and the finger counts of two, and leave bias.sch as it was. Unless a
command is named, the operating points below come from the held deck of the
testbench named, rerun under signoff's ngspice settings and printed device by
device, on the schematic.

## 1 gm1's PMOS cascode at ff, 85 C and 1.62 V

O1 sits below VDD by the Vsg of gm2's input device, a pfet_01v8 of regular
threshold. At ff and 85 C this is 0.449 V, the smallest of every corner, and
the cascoded mirror (XMM2 under XMM4) must fit in it. XMM2 (6 by 5 um at
2.7 uA) had a Vdsat of 0.314 V, so with 50 mV over each Vdsat the stack
needed about 0.54 V. The cascode bias put 0.41 V across XMM2 and left XMM4
39 mV against its 181 mV (saturation testbench, line 0: -142.7 mV; line 1:
-144.4 mV). A second limit is XMM3, whose Vds is the mirror's Vsg less its
Vds, so a shorter mirror alone moves the failure there: with XMM1 and XMM2
at L of 1.5 um and the old cascode bias, XMM3 keeps -147 mV.

The fix lowers both Vdsats and recentres the cascode bias:

- XMPB at L of 1.2 um (was 1) takes the folding sinks from 2 to 1.7 times the
  reference. Each cascode branch carries 0.6 to 1.6 uA instead of 2.3 to
  2.9 uA, which lowers every Vdsat of the mirror stack and the mirror's noise.
- XMM1 and XMM2 at L of 3 um (was 5) bring the mirror's Vdsat to 0.15 V at
  ff, 85 C. With the lower current their gm falls (18 to 12 uS at tt), so
  offset and noise hold.
- XMPP at L of 0.9 um (was 3) raises VCP, so that XMM4 gets its share of
  the headroom under O1 at ff, 85 C.

At ff_hot_low in the line-out range XMM2 now keeps 82.5 mV and XMM4
62.8 mV, with O1 at 1.244 V. The lengths sit on a plateau: no nearby
combination of these three lengths gave more than about 60 mV for gm1 at its
worst corner.

## 2 Class-AB loop with OUT 0.5 V below mid-rail at ff, 85 C and 1.62 V

With OUT at 0.31 V the NMOS array carries the load and the PMOS array must
be held at the minimum current. The output PMOS then has 1.31 V across it,
and at ff and 85 C its threshold falls to 0.375 V by drain-induced lowering,
so GP must rise to about 0.3 V below VDD. GP is MD's Vsg below GY, and GY is
MPT's Vds below VDD. With MSK's 48.6 uA in MD (Vsg 0.247 V), MPT went into
triode (84 mV against a Vdsat of 138 mV) before GP got there: GP stopped at
1.289 V, the PMOS sense carried 3.49 uA against the 2.74 uA reference, VCTL
railed at 1.44 V, XMRM went into triode, and the loop gain was 0.41 at DC
(classab testbench, headphone; line-out alike).

The fix takes MD's current down, so that its Vsg drops and GP can rise:

- XMSK at 5.5 units (W 110, was 160) cuts the level-shift current from
  40 to 27.5 uA nominal.
- XMPT at 13 units (W 208 with 13 fingers, was 16) cuts its current by
  15 uA, so the pair keeps 37.5 uA (was 40). With MSK alone the pair current
  rises, VABN rises with it, and XMCT1 at ss_cold_lowrc keeps only 30 mV even
  with the shorter XMCT1 of section 3.

A wider MD lowers its Vsg as well, but at 20 fingers (W 286) it still left
one range without a crossover and cost the same gain margin.

The loop now crosses over in both ranges (123.6 and 157.0 degrees). Note
that its DC gain at this point is only 1.68 in the headphone range and 1.07
in line-out (35 and 31 at tt), with MPT and XMRM still in triode and the
PMOS sense at 2.97 uA against the 2.74 uA reference. The minimum current is
barely within reach of the control there, and halving MSK raises the DC gain
to no more than 8.6.

## 3 Control source XMCT1 at ss, -20 C, low resistors

XMCT1's drain, VABN, is two NMOS gate-source voltages (XMRN1 and XMRN2) above
VSS, 1.458 V at ss and -20 C. Low resistors raise the bias, so the class-AB
reference rises from 2.08 uA at ss_cold to 2.74 uA, and the control current
from 19.2 to 26.7 uA. XMCT1 (96 by 2 um) had a Vdsat of 134 mV and 161 mV of
Vds, 27.2 mV of headroom in the headphone range (saturation testbench), and
79.6 mV at ss_cold. The figure of 15 mV in doc/crossings.md comes
from an earlier tree.

- XMCT1 and XMCT2 at L of 1 um (was 2) bring XMCT1's Vdsat to 99 mV, which
  leaves 57.0 mV. XMCT2 keeps the same length so that the copy holds.
- XMRD and XMRM at L of 1 um (was 2). XMRM's Vds is XMCT's Vsg, which the
  shorter XMCT lowers; with XMRD and XMRM at L of 2 um XMRM kept only 6 to
  28 mV at ff_hot_low in line-out.

## 4 Results

The table below gives the saturation row (smallest Vds - Vdsat over both
ranges and every load) and classab_pm at each vshift (the worse of the two
ranges), before and after, from `signoff sim crossings/crossings.toml
saturation --corner C --samples 0 --at line=0,1` and `signoff sim
crossings/crossings.toml classab --corner C --samples 0` at the crossing
corners, and from `signoff sim signoff/piccolo.toml saturation --corner C
--samples 0` and `... classab ...` at the sign-off corners. Both testbenches
simulate the schematic.

| corner | saturation before (mV) | pm -0.5 | pm 0 | pm +0.5 | saturation after (mV) | pm -0.5 | pm 0 | pm +0.5 |
|---|---|---|---|---|---|---|---|---|
| tt | 122.2 | 82.2 | 76.1 | 72.2 | 76.2 | 83.1 | 75.1 | 71.6 |
| ss_hot | 88.7 | 86.8 | 77.9 | 74.8 | 69.7 | 85.1 | 76.2 | 74.2 |
| ss_cold | 78.6 | 82.3 | 75.8 | 74.5 | 64.1 | 80.9 | 74.7 | 73.9 |
| ff_cold | 95.3 | 59.0 | 73.5 | 67.7 | 83.4 | 69.5 | 74.7 | 67.7 |
| ss_cold_lowrc | 27.2 | 81.5 | 75.6 | 73.6 | 57.0 | 79.1 | 73.6 | 71.9 |
| ff_cold_highrc | 96.8 | 58.3 | 73.1 | 67.9 | 83.3 | 69.0 | 75.5 | 69.4 |
| ff_hot_low | -144.4 | no crossover | 85.4 | 74.6 | 62.8 | 123.6 | 82.6 | 73.3 |
| sf_low | 88.2 | 85.3 | 76.5 | 73.6 | 61.3 | 83.9 | 74.8 | 71.6 |
| fs_low | 54.5 | 84.5 | 78.7 | 75.0 | 54.8 | 86.2 | 77.8 | 74.2 |

The smallest margin after the change is XMBC's 54.8 mV at fs_low, which
the change leaves as it was. gm1's mirror stack is now the limit at most
corners, at 61 to 88 mV.

The other rows were run before and after with the commands below. Iq, THD and
the loop simulate the extracted core, and noise and offset the schematic.

| row | command | before | after |
|---|---|---|---|
| iq_headphone, iq_line (mA) | `signoff sim signoff/piccolo.toml iq --corner tt --samples 0` | 0.8187, 0.2789 | 0.8099, 0.2766 |
| noise, line 0 and 1 (uVrms) | `signoff sim signoff/piccolo.toml noise --corner ss_hot` | 11.82, 13.79 | 11.64, 13.48 |
| offset, no mismatch (mV) | `signoff sim signoff/piccolo.toml offset --corner ss_cold --samples 0` | 0.021 | -0.151 |
| offset, 30 samples, sigma line 0 and 1 (mV) | `signoff sim signoff/piccolo.toml offset --corner ss_cold` | 2.34, 2.40 | 2.35, 2.39 |
| thd (dB) | `signoff sim signoff/piccolo.toml thd --corner ss_hot --samples 0` | -93.27 | -95.17 |

The loop at 10 nF was run on the extracted core with `signoff sim
signoff/piccolo.toml loop --corner C --samples 0 --at cload=10n`. The table
below gives the phase and gain margin in the headphone range with 32 ohm,
in line-out, and in the headphone range with RL open.

| corner | pm before (deg) | pm after (deg) | gm before (dB) | gm after (dB) |
|---|---|---|---|---|
| tt | 55.8, 47.4, 49.5 | 59.4, 52.6, 55.0 | 9.28, 10.65, 7.65 | 8.13, 8.82, 6.64 |
| ss_hot | 58.0, 47.9, 48.0 | 61.5, 53.3, 54.7 | 11.80, 11.72, 9.36 | 10.28, 9.93, 8.19 |
| ss_cold | 66.0, 63.5, 63.2 | 69.3, 69.8, 67.6 | 9.24, 10.57, 7.59 | 8.36, 8.49, 6.86 |
| ff_cold | 52.0, 45.4, 47.3 | 53.0, 46.0, 48.7 | 9.05, 10.82, 7.95 | 7.68, 10.76, 6.53 |

The phase margin rises by 0.6 to 6.3 degrees, and the gain margin falls by
0.1 to 2.1 dB. The loss comes from the smaller current in MD (XMSK at
6 units alone cost 1.3 dB on the schematic at ff_cold), while the gm1 change
alone adds 0.25 to 0.5 dB. The worst gain margin at 10 nF goes from 9.05 to
7.68 dB with 32 ohm and from 7.59 to 6.53 dB with RL open. The gm and
gm_headphone_unloaded rows were already missed and stand in signoff/pending,
and at ss_hot the line-out case now misses as well (9.93 dB). The
thd_outpath row (`signoff sim signoff/piccolo.toml swing --corner
ss_hot,ss_cold --samples 0`) reads -90.93 and -91.21 dB (was -90.29 and
-91.45), and model_ugb at tt 6.51 and 5.57 % (was 6.48 and 4.95).

## 5 Layout

layout/core.tcl draws the changed devices with the new sizes, each on its
own line of draw_gm1 and draw_classab: gm1_XMPB, gm1_XMPP, gm1_XMM1A,
gm1_XMM1B, gm1_XMM2A and gm1_XMM2B (lengths), classab_XMSK (11 fingers of
10 um, was 16), classab_XMPT (13 fingers, was 16), and classab_XMCT1,
classab_XMCT2, classab_XMRD and classab_XMRM (lengths). Each changed row
gets shorter, the rows place and route themselves, and the core keeps its
153.5 by 564.8 um. `signoff extract signoff/core.toml core` matches
uniquely, and `signoff run signoff/core.toml --only drc` passes.

## 6 On the core with damping at GP

The figures above were made on the core before damp_gp, the large Miller
capacitor and the removal of damp's headphone legs. With the changes merged
into that core, `signoff sim signoff/piccolo.toml loop --corner
tt,ss_hot,ss_cold,ff_cold --samples 0` on the extraction gives a worst gain
margin of 13.7 dB (tt, 10 nF, line-out) and 15.9 dB with RL open (ss_cold,
1 nF), and a worst phase margin of 66.5 degrees, so the cost above leaves
every gain-margin row met. `make crossings` on that tree (doc/crossings.md)
meets the saturation row at every crossing corner (54.8 mV or more, fs_low)
and classab_pm (68.8 degrees or more, with a crossover at every vshift), so
the three crossing rows were removed from signoff/pending. The same run
found the gain margin at ss_cold_lowrc with 1 pF and RL open at 9.79 dB,
which signoff/pending now lists.

## 7 The class-AB change withdrawn

With the class-AB change of section 2 in place (MSK at 5.5 units, MPT at
13), the model bench's fit of classab with gm3 at ss_cold in the headphone
range missed its two-pole form by 22.9 %, against the 15 % that the bench
accepts, so model_ugb and model_thd gave no value there in the CI run. With
MSK and MPT back at 8 and 16 units the same run (`signoff sim
signoff/piccolo.toml model --corner ss_cold`) gives 5.9 % and -98.2 dB. The
change was withdrawn and the gm1 and XMCT1 changes kept. At ff_hot_low the
class-AB loop then again has no crossover with OUT 0.5 V below mid-rail in
both ranges (`signoff sim crossings/crossings.toml classab --corner
ff_hot_low --samples 0`), and classab's XMRM keeps 47.7 mV in line-out
(saturation testbench, both schematic), while ss_cold_lowrc keeps 57.2 mV.
signoff/pending lists the corner again; doc/crossings.md was made with the
change in place.
