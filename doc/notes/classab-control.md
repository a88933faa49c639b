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

The table below gives the output arrays' currents in the headphone range
with OUT held 0.5 V below, at, and 0.5 V above mid-rail into 32 ohm, as 20
times the current of one unit, at the operating point of the classab
testbench (signoff sim signoff/piccolo.toml classab, schematic core, ngspice
`show` on unit 0 of each array). The reference sets 500 uA.

| corner | -0.5 V: PMOS (smaller) | 0 V: PMOS, NMOS | +0.5 V: NMOS (smaller) | classab pm, both ranges (deg) |
|---|---|---|---|---|
| tt | 259 uA | 401 uA, 405 uA | 246 uA | 74.0 to 86.2 |
| ss_hot | 214 uA | 343 uA, 338 uA | 213 uA | 76.4 to 89.6 |
| ss_cold | 276 uA | 341 uA, 340 uA | 243 uA | 76.1 to 89.8 |
| ff_cold | 304 uA | 483 uA, 479 uA | 290 uA | 60.1 to 80.5 |

The smaller current is regulated on both sides at every corner, and falls to
about 60 % of the quiescent value at full drive. The supply current of the whole driver
at rest (iq testbench, 10 pF, class 0, extracted core) is 0.672 to 0.945 mA
in the headphone range and 0.228 to 0.332 mA in line-out over the four
corners, a spread of 1.41 and 1.46 times.
