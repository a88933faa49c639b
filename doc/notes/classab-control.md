# Class-AB control of the output array

The first class-AB control steered only the PMOS gate of the floating pair,
while a fixed VABN held its NMOS side. When the NMOS output array carried the
smaller current, the regulating amplifier had no authority over it: in the
headphone range at ss_cold and ss_hot, with OUT 0.5 V off mid-rail, VCTL
railed and the class-AB loop had no crossover. The NMOS sense replica also
sat at 63 to 143 mV of Vds while the array sat near mid-rail, so its ratio
was 319 to 1076 instead of 100, and the quiescent current of the output
stage moved 4.2 times across the corners (378 uA at ss_hot to 1580 uA at
ff_cold).

## 1 Design

The control is now a folded mesh. Both gates of the floating pair (MABN and
MABP) are driven from translinear stacks (MRN1 with MRN2, and MRP) that carry
one regulated current, so the regulating amplifier moves both sides of the
pair together. The sense replicas of gm3 (MPS at 1/100 of the PMOS array and
MNS at 1/40 of the NMOS array) have their drains held one gate-source
voltage from OUT by cascodes (MCP, MCN) referred to OUT, so each replica sees
the array's own Vds. A series minimum selector (MS1 over MS2) passes the
smaller of the two sense currents, and the regulating amplifier compares it
with the 2 uA reference of MNM at VCTL, which CAB (1.8 pF to VDD) makes the
dominant pole. The loop is opened at STK, the selector's drain, for the
classab testbench. A PMOS diode (MD) between GY and GP, bypassed by CLS1 and
CLS2, lets GP sit below GN at full drive.

## 2 Results

The reference is 0.45 of a bias unit (MNM, 2.25 uA at tt), which sets the
smaller output current at full drive near 100 times the reference and the
quiescent current of each array near 200 times. At 0.4 of a unit the 10 nF
load with RL open had 44.6 degrees at ss_hot on the extracted core, and at
0.5 the headphone supply current under mismatch reached 1.21 mA (mean + 3
sigma of 30 samples at tt), so 0.45 sits between. MCT1 and MCT2 are 96/2 um,
because at 64/2 um MCT1 kept only 48 mV of Vds - Vdsat at ss_cold.

The table below gives the output arrays' currents in the headphone range
with OUT held 0.5 V below, at, and 0.5 V above mid-rail into 32 ohm, as 20
times the current of one unit, at the operating point of the classab
testbench in the CI run (signoff run signoff/piccolo.toml, schematic core,
ngspice `show` on unit 0 of each array).

| corner | -0.5 V: PMOS (smaller) | 0 V: PMOS, NMOS | +0.5 V: NMOS (smaller) | classab pm, both ranges (deg) |
|---|---|---|---|---|
| tt | 311 uA | 482 uA, 478 uA | 290 uA | 74.0 and more |
| ss_hot | 256 uA | 408 uA, 403 uA | 251 uA | 76.4 and more |
| ss_cold | 329 uA | 404 uA, 403 uA | 286 uA | 75.9 and more |
| ff_cold | 369 uA | 578 uA, 573 uA | 342 uA | 62.2 and more |

The smaller current is regulated on both sides at every corner, and falls to
about 60 % of the quiescent value at full drive. The supply current of the
whole driver at rest (iq testbench, 10 pF, class 0, extracted core) is given
below (signoff sim signoff/piccolo.toml iq at each corner, and the CI run at
tt).

| range | tt | ss_hot | ss_cold | ff_cold | spread |
|---|---|---|---|---|---|
| headphone (mA) | 0.883 | 0.748 | 0.747 | 1.052 | 1.41 times |
| line-out (mA) | 0.294 | 0.246 | 0.247 | 0.358 | 1.46 times |
