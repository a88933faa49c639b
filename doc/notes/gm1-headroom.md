# Headroom of gm1 and the level of O1

O1 sits below VDD by the source-gate voltage of gm2's input device, because
the loop sets that device's current. With the wide lvt device of 80 by 0.5 um
this was 0.48 V at tt, so O1 sat at 1.32 V and gm1's pmos cascode XMM4 had
26 mV across it against a Vdsat of 249 mV. The folding sinks (7 by 7 um at
11.7 uA) needed 0.31 V of Vdsat above a degeneration drop of 0.31 V, and the
cascode gate bias left them 0.18 V, so they were in triode at every corner.
The first stage's gain then rested on plain devices, which also cost supply
rejection (see the note on supply rejection at 1 kHz).

## 1 Design

gm2's input device is a pfet_01v8 of 40 by 0.15 um. At L of 0.15 um its gm
per current (12 to 16 per volt) matches the lvt device's, while its Vsg is
0.69 to 0.92 V over the corners. O1 follows VDD at that distance, so the pmos
stack of gm1 keeps the same headroom at every supply, and the nmos stack below
O1 has 0.73 V at 1.62 V and ss_cold. Its drain feeds a diode, so its short
channel costs no gain.

gm1 was re-biased around that level:

- The sinks are 10 by 5 um at twice the reference (9.3 uA at tt, headphone),
  for a Vdsat of 0.15 to 0.20 V, over 80 squares of res_high_po (0.24 V).
  Each cascode branch keeps 2.3 to 2.9 uA.
- The nmos cascode gate sits on a diode over 240 squares of the same
  resistor, so FA and FB track the degeneration drop and stay 0.12 V or more
  above the sinks' Vdsat.
- The pmos cascode gate comes from a 2 by 3 um diode on a half-current sink
  replica, which leaves the mirror 0.1 V or more above its Vdsat and gives the
  rest to the cascode.

## 2 Saturation margins

The table below gives the smallest Vds - Vdsat over every transistor of gm1
and gm2, with BSIM's own Vdsat, at the operating point with 32 ohm and 100 pF
(headphone) or 10 kohm and 100 pF (line out). It comes from an operating
point deck under signoff's ngspice settings with ctrl's outputs held at their
levels, on the schematic.

| corner | range | before (mV) | after (mV) | after, device | O1 after (V) |
|---|---|---|---|---|---|
| tt | headphone | -223 (XMM4) | 155 | XMM2 | 1.110 |
| tt | line out | -205 (XMM4) | 138 | XMM2 | 1.173 |
| ss_hot | headphone | -220 (XMM4) | 117 | XMM4 | 0.977 |
| ss_hot | line out | -228 (XMM4) | 108 | XMM4 | 1.046 |
| ss_cold | headphone | -125 (XMNP) | 125 | XMN1 | 0.732 |
| ss_cold | line out | -67 (XMN1) | 121 | XMM2 | 0.784 |
| ff_cold | headphone | -236 (XMM4) | 146 | XMN1 | 1.300 |
| ff_cold | line out | -213 (XMM4) | 136 | XMM2 | 1.360 |

Every device keeps 100 mV or more. O1 moves by about 7 mV for 20 uA more or
less from classab into O2, because a quarter of it reaches gm2's input
device.

## 3 Kit devices

The kit's Magic generator draws res_high_po only at 0.35, 0.69, 1.41, 2.85
and 5.73 um, and its MIM capacitor only up to 30 um a side. Every resistor of
gm1 is 1.41 um wide (80 squares are 112.8 um), and the large capacitors of the
core are separate units, which LVS adds up.

| capacitor | units | area (um2) |
|---|---|---|
| Cc1 | 4 of 23.25 by 23.25 um | 2162, as the former 46.5 um square |
| line-out Miller | 4 of 20 by 20 um | 1600 |
| CD2 | 1 of 5 by 5 um | 25 |
