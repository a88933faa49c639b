# piccolo-drive at the crossing corners

Each block's shortest testbench was run once at corners that cross the four
sign-off corners, by `make crossings` (crossings/run.tcl with
crossings/crossings.toml, which adds these corners to signoff/piccolo.toml).
The core is simulated as extracted except in the saturation and classab
testbenches, which stay on the schematic. Every line below is printed by
`signoff sim`, failures included. Mismatch is off (--samples 0).

| corner | conditions |
|---|---|
| ss_cold_lowrc | slow transistors, cold, 1.62 V, low resistors and capacitors |
| ff_cold_highrc | fast transistors, cold, 1.98 V, high resistors and capacitors |
| ff_hot_low | fast transistors, 85 C, 1.62 V |
| sf_low | slow NMOS and fast PMOS, 27 C, 1.62 V |
| fs_low | fast NMOS and slow PMOS, 27 C, 1.62 V |

## 1 startup (bias)

Command: `signoff sim crossings/crossings.toml startup --corner CORNER -j 6 --samples 0 --at tramp=1u,1m`

```
startup ss_cold_lowrc tramp=1u: settle_us=0.1274
startup ss_cold_lowrc tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ss_cold_lowrc tramp=1m; 2 values from 0 to 0.1274
startup ff_cold_highrc tramp=1u: settle_us=0.10998
startup ff_cold_highrc tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ff_cold_highrc tramp=1m; 2 values from 0 to 0.10998
startup ff_hot_low tramp=1u: settle_us=0.089981
startup ff_hot_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ff_hot_low tramp=1m; 2 values from 0 to 0.089981
startup sf_low tramp=1u: settle_us=0.12658
startup sf_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at sf_low tramp=1m; 2 values from 0 to 0.12658
startup fs_low tramp=1u: settle_us=0.069982
startup fs_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at fs_low tramp=1m; 2 values from 0 to 0.069982
```

## 2 saturation (every biased device)

Command: `signoff sim crossings/crossings.toml saturation --corner CORNER -j 6 --samples 0 --at line=0,1`

```
saturation ss_cold_lowrc cload=10p line=0.0: margin_mv=14.997
saturation ss_cold_lowrc cload=10p line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=100p line=0.0: margin_mv=14.997
saturation ss_cold_lowrc cload=100p line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=1n line=0.0: margin_mv=14.997
saturation ss_cold_lowrc cload=1n line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=10n line=0.0: margin_mv=14.997
saturation ss_cold_lowrc cload=10n line=1.0: margin_mv=126.71
row saturation, missed on the schematic: 14.9968 mV (at least 50) at ss_cold_lowrc cload=10n line=0.0; 8 values from 14.997 to 126.71, 4 outside
child process exited abnormally
ss_cold_lowrc: signoff sim exited with an error
saturation ff_cold_highrc cload=10p line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=10p line=1.0: margin_mv=99.951
saturation ff_cold_highrc cload=100p line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=100p line=1.0: margin_mv=99.951
saturation ff_cold_highrc cload=1n line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=1n line=1.0: margin_mv=99.951
saturation ff_cold_highrc cload=10n line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=10n line=1.0: margin_mv=99.951
row saturation, met on the schematic: 99.95141 mV (at least 50) at ff_cold_highrc cload=10p line=1.0; 8 values from 99.951 to 137.3
saturation ff_hot_low cload=10p line=0.0: margin_mv=-142.38
saturation ff_hot_low cload=10p line=1.0: margin_mv=-144.35
saturation ff_hot_low cload=100p line=0.0: margin_mv=-142.27
saturation ff_hot_low cload=100p line=1.0: margin_mv=-144.3
saturation ff_hot_low cload=1n line=0.0: margin_mv=-142.26
saturation ff_hot_low cload=1n line=1.0: margin_mv=-144.3
saturation ff_hot_low cload=10n line=0.0: margin_mv=-142.25
saturation ff_hot_low cload=10n line=1.0: margin_mv=-144.3
row saturation, missed on the schematic: -144.3469 mV (at least 50) at ff_hot_low cload=10p line=1.0; 8 values from -144.35 to -142.25, 8 outside
child process exited abnormally
ff_hot_low: signoff sim exited with an error
saturation sf_low cload=10p line=0.0: margin_mv=96.437
saturation sf_low cload=10p line=1.0: margin_mv=116.45
saturation sf_low cload=100p line=0.0: margin_mv=96.436
saturation sf_low cload=100p line=1.0: margin_mv=116.45
saturation sf_low cload=1n line=0.0: margin_mv=96.436
saturation sf_low cload=1n line=1.0: margin_mv=116.45
saturation sf_low cload=10n line=0.0: margin_mv=96.436
saturation sf_low cload=10n line=1.0: margin_mv=116.45
row saturation, met on the schematic: 96.43624 mV (at least 50) at sf_low cload=10n line=0.0; 8 values from 96.436 to 116.45
saturation fs_low cload=10p line=0.0: margin_mv=54.54
saturation fs_low cload=10p line=1.0: margin_mv=74.298
saturation fs_low cload=100p line=0.0: margin_mv=54.54
saturation fs_low cload=100p line=1.0: margin_mv=74.348
saturation fs_low cload=1n line=0.0: margin_mv=54.54
saturation fs_low cload=1n line=1.0: margin_mv=74.354
saturation fs_low cload=10n line=0.0: margin_mv=54.54
saturation fs_low cload=10n line=1.0: margin_mv=74.354
row saturation, met on the schematic: 54.54001 mV (at least 50) at fs_low cload=10p line=0.0; 8 values from 54.54 to 74.354
```

## 3 classab (classab)

Command: `signoff sim crossings/crossings.toml classab --corner CORNER -j 6 --samples 0 `

```
classab ss_cold_lowrc line=0 vshift=-0.5: pm_deg=90.398
classab ss_cold_lowrc line=0 vshift=0: pm_deg=82.616
classab ss_cold_lowrc line=0 vshift=0.5: pm_deg=79.211
classab ss_cold_lowrc line=1 vshift=-0.5: pm_deg=81.436
classab ss_cold_lowrc line=1 vshift=0: pm_deg=76.741
classab ss_cold_lowrc line=1 vshift=0.5: pm_deg=75.164
row classab_pm, met on the schematic: 75.16364 deg (at least 45) at ss_cold_lowrc line=1 vshift=0.5; 6 values from 75.164 to 90.398
classab ff_cold_highrc line=0 vshift=-0.5: pm_deg=77.248
classab ff_cold_highrc line=0 vshift=0: pm_deg=79.552
classab ff_cold_highrc line=0 vshift=0.5: pm_deg=73.579
classab ff_cold_highrc line=1 vshift=-0.5: pm_deg=59.884
classab ff_cold_highrc line=1 vshift=0: pm_deg=74.361
classab ff_cold_highrc line=1 vshift=0.5: pm_deg=69.699
row classab_pm, met on the schematic: 59.88425 deg (at least 45) at ff_cold_highrc line=1 vshift=-0.5; 6 values from 59.884 to 79.552
classab ff_hot_low line=0 vshift=-0.5: the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_0_vshift_-0.5/command.log
classab ff_hot_low line=0 vshift=0: pm_deg=85.579
classab ff_hot_low line=0 vshift=0.5: pm_deg=76.538
classab ff_hot_low line=1 vshift=-0.5: the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_1_vshift_-0.5/command.log
classab ff_hot_low line=1 vshift=0: pm_deg=84.937
classab ff_hot_low line=1 vshift=0.5: pm_deg=76.313
row classab_pm, not measured: 2 of 6 runs gave no value: at ff_hot_low line=0 vshift=-0.5, the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_0_vshift_-0.5/command.log
child process exited abnormally
ff_hot_low: signoff sim exited with an error
classab sf_low line=0 vshift=-0.5: pm_deg=89.38
classab sf_low line=0 vshift=0: pm_deg=80.746
classab sf_low line=0 vshift=0.5: pm_deg=75.33
classab sf_low line=1 vshift=-0.5: pm_deg=84.593
classab sf_low line=1 vshift=0: pm_deg=77.338
classab sf_low line=1 vshift=0.5: pm_deg=75.384
row classab_pm, met on the schematic: 75.3296 deg (at least 45) at sf_low line=0 vshift=0.5; 6 values from 75.33 to 89.38
classab fs_low line=0 vshift=-0.5: pm_deg=88.183
classab fs_low line=0 vshift=0: pm_deg=82.925
classab fs_low line=0 vshift=0.5: pm_deg=79.823
classab fs_low line=1 vshift=-0.5: pm_deg=84.525
classab fs_low line=1 vshift=0: pm_deg=79.478
classab fs_low line=1 vshift=0.5: pm_deg=76.402
row classab_pm, met on the schematic: 76.40153 deg (at least 45) at fs_low line=1 vshift=0.5; 6 values from 76.402 to 88.183
```

## 4 loop (gm1, gm2, damp, gm3)

Command: `signoff sim crossings/crossings.toml loop --corner CORNER -j 6 --samples 0 --at cload=1p,10n`

```
loop ss_cold_lowrc cload=1p line=0: pm_deg=77.16, gm_db=31.603
loop ss_cold_lowrc cload=1p line=1: pm_deg=88.869, gm_db=35.203
loop ss_cold_lowrc cload=10n line=0: pm_deg=55.269, gm_db=4.3886
loop ss_cold_lowrc cload=10n line=1: pm_deg=49.219, gm_db=3.9391
loop ss_cold_lowrc cload=1p line=0 rload=1e12: pm_deg=78.434, gm_db=38.601
loop ss_cold_lowrc cload=1p line=0 rload=10k: pm_deg=78.43, gm_db=38.547
loop ss_cold_lowrc cload=10n line=0 rload=1e12: pm_deg=50.513, gm_db=3.0366
loop ss_cold_lowrc cload=10n line=0 rload=10k: pm_deg=50.538, gm_db=3.0412
row pm, met on the schematic: 49.21851 deg (at least 45) at ss_cold_lowrc cload=10n line=1; 4 values from 49.219 to 88.869
row pm_headphone_unloaded, met on the schematic: 50.51342 deg (at least 45) at ss_cold_lowrc cload=10n line=0 rload=1e12; 4 values from 50.513 to 78.434
row gm, missed on the schematic: 3.939087 dB (at least 10) at ss_cold_lowrc cload=10n line=1; 4 values from 3.9391 to 35.203, 2 outside
row gm_headphone_unloaded, missed on the schematic: 3.036633 dB (at least 10) at ss_cold_lowrc cload=10n line=0 rload=1e12; 4 values from 3.0366 to 38.601, 2 outside
row pm_decade_tops, met on the schematic: 49.21851 deg (at least 45) at ss_cold_lowrc cload=10n line=1; 4 values from 49.219 to 88.869
child process exited abnormally
ss_cold_lowrc: signoff sim exited with an error
loop ff_cold_highrc cload=1p line=0: pm_deg=76.831, gm_db=32.819
loop ff_cold_highrc cload=1p line=1: pm_deg=85.266, gm_db=39.509
loop ff_cold_highrc cload=10n line=0: pm_deg=63.607, gm_db=8.7783
loop ff_cold_highrc cload=10n line=1: pm_deg=57.824, gm_db=10.097
loop ff_cold_highrc cload=1p line=0 rload=1e12: pm_deg=80.237, gm_db=37.96
loop ff_cold_highrc cload=1p line=0 rload=10k: pm_deg=80.223, gm_db=37.919
loop ff_cold_highrc cload=10n line=0 rload=1e12: pm_deg=60.68, gm_db=7.3979
loop ff_cold_highrc cload=10n line=0 rload=10k: pm_deg=60.691, gm_db=7.4026
row pm, met on the schematic: 57.8244 deg (at least 45) at ff_cold_highrc cload=10n line=1; 4 values from 57.824 to 85.266
row pm_headphone_unloaded, met on the schematic: 60.67989 deg (at least 45) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 60.68 to 80.237
row gm, missed on the schematic: 8.778336 dB (at least 10) at ff_cold_highrc cload=10n line=0; 4 values from 8.7783 to 39.509, 1 outside
row gm_headphone_unloaded, missed on the schematic: 7.397905 dB (at least 10) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 7.3979 to 37.96, 2 outside
row pm_decade_tops, met on the schematic: 57.8244 deg (at least 45) at ff_cold_highrc cload=10n line=1; 4 values from 57.824 to 85.266
child process exited abnormally
ff_cold_highrc: signoff sim exited with an error
loop ff_hot_low cload=1p line=0: pm_deg=76.266, gm_db=31.431
loop ff_hot_low cload=1p line=1: pm_deg=84.316, gm_db=37.214
loop ff_hot_low cload=10n line=0: pm_deg=54.348, gm_db=9.8971
loop ff_hot_low cload=10n line=1: pm_deg=48.477, gm_db=9.8795
loop ff_hot_low cload=1p line=0 rload=1e12: pm_deg=78.043, gm_db=35.71
loop ff_hot_low cload=1p line=0 rload=10k: pm_deg=78.035, gm_db=35.666
loop ff_hot_low cload=10n line=0 rload=1e12: pm_deg=45.507, gm_db=7.9792
loop ff_hot_low cload=10n line=0 rload=10k: pm_deg=45.54, gm_db=7.9857
row pm, met on the schematic: 48.47653 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 48.477 to 84.316
row pm_headphone_unloaded, met on the schematic: 45.50735 deg (at least 45) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 45.507 to 78.043
row gm, missed on the schematic: 9.879494 dB (at least 10) at ff_hot_low cload=10n line=1; 4 values from 9.8795 to 37.214, 2 outside
row gm_headphone_unloaded, missed on the schematic: 7.979165 dB (at least 10) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 7.9792 to 35.71, 2 outside
row pm_decade_tops, met on the schematic: 48.47653 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 48.477 to 84.316
child process exited abnormally
ff_hot_low: signoff sim exited with an error
loop sf_low cload=1p line=0: pm_deg=78.087, gm_db=31.495
loop sf_low cload=1p line=1: pm_deg=86.647, gm_db=36.055
loop sf_low cload=10n line=0: pm_deg=55.151, gm_db=8.3507
loop sf_low cload=10n line=1: pm_deg=49.599, gm_db=7.858
loop sf_low cload=1p line=0 rload=1e12: pm_deg=79.891, gm_db=37.095
loop sf_low cload=1p line=0 rload=10k: pm_deg=79.883, gm_db=37.044
loop sf_low cload=10n line=0 rload=1e12: pm_deg=47.999, gm_db=6.4988
loop sf_low cload=10n line=0 rload=10k: pm_deg=48.028, gm_db=6.5051
row pm, met on the schematic: 49.59944 deg (at least 45) at sf_low cload=10n line=1; 4 values from 49.599 to 86.647
row pm_headphone_unloaded, met on the schematic: 47.99945 deg (at least 45) at sf_low cload=10n line=0 rload=1e12; 4 values from 47.999 to 79.891
row gm, missed on the schematic: 7.857951 dB (at least 10) at sf_low cload=10n line=1; 4 values from 7.858 to 36.055, 2 outside
row gm_headphone_unloaded, missed on the schematic: 6.498814 dB (at least 10) at sf_low cload=10n line=0 rload=1e12; 4 values from 6.4988 to 37.095, 2 outside
row pm_decade_tops, met on the schematic: 49.59944 deg (at least 45) at sf_low cload=10n line=1; 4 values from 49.599 to 86.647
child process exited abnormally
sf_low: signoff sim exited with an error
loop fs_low cload=1p line=0: pm_deg=75.417, gm_db=31.496
loop fs_low cload=1p line=1: pm_deg=84.293, gm_db=38.496
loop fs_low cload=10n line=0: pm_deg=55.308, gm_db=5.2181
loop fs_low cload=10n line=1: pm_deg=48.139, gm_db=5.6814
loop fs_low cload=1p line=0 rload=1e12: pm_deg=77.544, gm_db=37.871
loop fs_low cload=1p line=0 rload=10k: pm_deg=77.536, gm_db=37.818
loop fs_low cload=10n line=0 rload=1e12: pm_deg=50.044, gm_db=3.5341
loop fs_low cload=10n line=0 rload=10k: pm_deg=50.067, gm_db=3.5399
row pm, met on the schematic: 48.13877 deg (at least 45) at fs_low cload=10n line=1; 4 values from 48.139 to 84.293
row pm_headphone_unloaded, met on the schematic: 50.04407 deg (at least 45) at fs_low cload=10n line=0 rload=1e12; 4 values from 50.044 to 77.544
row gm, missed on the schematic: 5.21811 dB (at least 10) at fs_low cload=10n line=0; 4 values from 5.2181 to 38.496, 2 outside
row gm_headphone_unloaded, missed on the schematic: 3.534122 dB (at least 10) at fs_low cload=10n line=0 rload=1e12; 4 values from 3.5341 to 37.871, 2 outside
row pm_decade_tops, met on the schematic: 48.13877 deg (at least 45) at fs_low cload=10n line=1; 4 values from 48.139 to 84.293
child process exited abnormally
fs_low: signoff sim exited with an error
```

## 5 iq (gm3 and ctrl)

Command: `signoff sim crossings/crossings.toml iq --corner CORNER -j 6 --samples 0 `

```
iq ss_cold_lowrc line=0: iq_ma=1.0144
iq ss_cold_lowrc line=1: iq_ma=0.33279
row iq_headphone, met on the schematic: 1.014437 mA (at most 1.2) at ss_cold_lowrc line=0
row iq_line, met on the schematic: 0.3327918 mA (at most 0.4) at ss_cold_lowrc line=1
iq ff_cold_highrc line=0: iq_ma=0.78431
iq ff_cold_highrc line=1: iq_ma=0.27034
row iq_headphone, met on the schematic: 0.7843121 mA (at most 1.2) at ff_cold_highrc line=0
row iq_line, met on the schematic: 0.2703426 mA (at most 0.4) at ff_cold_highrc line=1
iq ff_hot_low line=0: iq_ma=0.86194
iq ff_hot_low line=1: iq_ma=0.28594
row iq_headphone, met on the schematic: 0.8619362 mA (at most 1.2) at ff_hot_low line=0
row iq_line, met on the schematic: 0.2859374 mA (at most 0.4) at ff_hot_low line=1
iq sf_low line=0: iq_ma=0.85429
iq sf_low line=1: iq_ma=0.27837
row iq_headphone, met on the schematic: 0.8542922 mA (at most 1.2) at sf_low line=0
row iq_line, met on the schematic: 0.2783685 mA (at most 0.4) at sf_low line=1
iq fs_low line=0: iq_ma=0.87372
iq fs_low line=1: iq_ma=0.29317
row iq_headphone, met on the schematic: 0.8737244 mA (at most 1.2) at fs_low line=0
row iq_line, met on the schematic: 0.2931663 mA (at most 0.4) at fs_low line=1
```
