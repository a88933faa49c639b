# Output offset and the pmos mirror of gm1

The untrimmed offset was -14.3 mV (|mean| + 3 sigma of 30 samples) at ss_cold
in the line-out range, against the specification's 15 mV. The kit's mismatch
models move only the threshold of each transistor (A of 10.89 mV um for
pfet_01v8_lvt, 3.36 mV um for nfet_01v8) and the sheet resistance of each
res_high_po (2.06 % um). Each device's share of the output sigma is therefore
its DC sensitivity to a gate-source voltage step, taken from ngspice's `sens`
analysis with a zero-volt source in series with every gate of gm1 and gm2,
times its threshold sigma.

## 1 Contributors

The table below gives the output sigma of the largest groups at ss_cold, line
out, where the row was worst. The mirror of 8 by 2 um ran at a gm per current
close to the pair's, so its sensitivity was 0.59 of the pair's while its area
was a twelfth.

| group | before: size, output sigma | after: size, output sigma |
|---|---|---|
| input pair MP1, MP2 | 250/0.8 um, 1.54 mV each | unchanged, 1.54 mV each |
| pmos mirror MM1, MM2 | 8/2 um, 3.19 mV each | 6/5 um, 0.89 mV each |
| nmos cascodes MC1, MC2 | 10/0.5 um, 0.33 mV each | unchanged, 0.07 mV each |
| degeneration R1, R2 | 1 by 80 um, 0.27 mV each | 1.41 by 112.8 um, 0.16 mV each |
| sinks MN1, MN2 | 7/7 um, 0.19 mV each | 10/5 um, 0.27 mV each |
| all, root sum of squares | 5.05 mV (3 sigma 15.1 mV) | 2.56 mV (3 sigma 7.7 mV) |

The mirror now runs at W/L 1.2 and carries 2.3 to 2.9 uA in the headphone
range, so its gm is 14 to 19 uS against 45 uS before, and its area is 30 um2. The nmos cascodes lost
their share once the sinks left triode. Going further on the mirror costs
phase margin, because its pole falls near 8 MHz at 6 by 5 um. A mirror of 8
by 2 um at the same current gives about 5 degrees more at 1 pF and at 10 nF
(tt), and 1.96 mV each, which would put the row at 10.7 mV.

## 2 Sample runs

The table below gives the offset row after the change, 30 fixed-seed samples
at every corner and range (`signoff sim signoff/piccolo.toml offset
--schematic -j 3`, schematic).

| corner | headphone, mean -/+ 3 sigma (mV) | line out, mean -/+ 3 sigma (mV) |
|---|---|---|
| tt | -8.04, 7.78 | -8.01, 7.79 |
| ss_hot | -8.09, 7.88 | -8.06, 7.89 |
| ss_cold | -8.29, 7.81 | -8.30, 7.86 |
| ff_cold | -7.93, 7.73 | -7.90, 7.74 |

The worst case is 8.3 mV against the target of 12 mV. The sample sigma (2.61
to 2.69 mV) agrees with the estimate of section 1 to within 5 %.
