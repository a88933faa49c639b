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

Command: `signoff sim crossings/crossings.toml startup --corner CORNER -j 2 --samples 0 --at tramp=1u,1m`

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

Command: `signoff sim crossings/crossings.toml saturation --corner CORNER -j 2 --samples 0 --at line=0,1`

```
saturation ss_cold_lowrc cload=10p line=0.0: margin_mv=14.998
saturation ss_cold_lowrc cload=10p line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=100p line=0.0: margin_mv=14.998
saturation ss_cold_lowrc cload=100p line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=1n line=0.0: margin_mv=14.998
saturation ss_cold_lowrc cload=1n line=1.0: margin_mv=126.71
saturation ss_cold_lowrc cload=10n line=0.0: margin_mv=14.998
saturation ss_cold_lowrc cload=10n line=1.0: margin_mv=126.71
row saturation, missed on the schematic: 14.99752 mV (at least 50) at ss_cold_lowrc cload=10n line=0.0; 8 values from 14.998 to 126.71, 4 outside
child process exited abnormally
ss_cold_lowrc: signoff sim exited with an error
saturation ff_cold_highrc cload=10p line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=10p line=1.0: margin_mv=127.67
saturation ff_cold_highrc cload=100p line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=100p line=1.0: margin_mv=127.67
saturation ff_cold_highrc cload=1n line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=1n line=1.0: margin_mv=127.67
saturation ff_cold_highrc cload=10n line=0.0: margin_mv=137.3
saturation ff_cold_highrc cload=10n line=1.0: margin_mv=127.67
row saturation, met on the schematic: 127.666 mV (at least 50) at ff_cold_highrc cload=10p line=1.0; 8 values from 127.67 to 137.3
saturation ff_hot_low cload=10p line=0.0: margin_mv=-142.27
saturation ff_hot_low cload=10p line=1.0: margin_mv=-144.3
saturation ff_hot_low cload=100p line=0.0: margin_mv=-142.26
saturation ff_hot_low cload=100p line=1.0: margin_mv=-144.29
saturation ff_hot_low cload=1n line=0.0: margin_mv=-142.25
saturation ff_hot_low cload=1n line=1.0: margin_mv=-144.29
saturation ff_hot_low cload=10n line=0.0: margin_mv=-142.25
saturation ff_hot_low cload=10n line=1.0: margin_mv=-144.29
row saturation, missed on the schematic: -144.2957 mV (at least 50) at ff_hot_low cload=10p line=1.0; 8 values from -144.3 to -142.25, 8 outside
child process exited abnormally
ff_hot_low: signoff sim exited with an error
saturation sf_low cload=10p line=0.0: margin_mv=96.436
saturation sf_low cload=10p line=1.0: margin_mv=116.45
saturation sf_low cload=100p line=0.0: margin_mv=96.436
saturation sf_low cload=100p line=1.0: margin_mv=116.45
saturation sf_low cload=1n line=0.0: margin_mv=96.436
saturation sf_low cload=1n line=1.0: margin_mv=116.45
saturation sf_low cload=10n line=0.0: margin_mv=96.436
saturation sf_low cload=10n line=1.0: margin_mv=116.45
row saturation, met on the schematic: 96.43621 mV (at least 50) at sf_low cload=10n line=0.0; 8 values from 96.436 to 116.45
saturation fs_low cload=10p line=0.0: margin_mv=54.54
saturation fs_low cload=10p line=1.0: margin_mv=74.339
saturation fs_low cload=100p line=0.0: margin_mv=54.54
saturation fs_low cload=100p line=1.0: margin_mv=74.353
saturation fs_low cload=1n line=0.0: margin_mv=54.54
saturation fs_low cload=1n line=1.0: margin_mv=74.357
saturation fs_low cload=10n line=0.0: margin_mv=54.54
saturation fs_low cload=10n line=1.0: margin_mv=74.357
row saturation, met on the schematic: 54.54012 mV (at least 50) at fs_low cload=10p line=0.0; 8 values from 54.54 to 74.357
```

## 3 classab (classab)

Command: `signoff sim crossings/crossings.toml classab --corner CORNER -j 2 --samples 0 `

```
classab ss_cold_lowrc line=0 vshift=-0.5: pm_deg=90.398
classab ss_cold_lowrc line=0 vshift=0: pm_deg=82.632
classab ss_cold_lowrc line=0 vshift=0.5: pm_deg=79.208
classab ss_cold_lowrc line=1 vshift=-0.5: pm_deg=81.436
classab ss_cold_lowrc line=1 vshift=0: pm_deg=76.741
classab ss_cold_lowrc line=1 vshift=0.5: pm_deg=75.164
row classab_pm, met on the schematic: 75.16376 deg (at least 45) at ss_cold_lowrc line=1 vshift=0.5; 6 values from 75.164 to 90.398
classab ff_cold_highrc line=0 vshift=-0.5: pm_deg=77.248
classab ff_cold_highrc line=0 vshift=0: pm_deg=79.541
classab ff_cold_highrc line=0 vshift=0.5: pm_deg=73.577
classab ff_cold_highrc line=1 vshift=-0.5: pm_deg=59.884
classab ff_cold_highrc line=1 vshift=0: pm_deg=74.36
classab ff_cold_highrc line=1 vshift=0.5: pm_deg=69.699
row classab_pm, met on the schematic: 59.88395 deg (at least 45) at ff_cold_highrc line=1 vshift=-0.5; 6 values from 59.884 to 79.541
classab ff_hot_low line=0 vshift=-0.5: the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_0_vshift_-0.5/command.log
classab ff_hot_low line=0 vshift=0: pm_deg=85.564
classab ff_hot_low line=0 vshift=0.5: pm_deg=76.532
classab ff_hot_low line=1 vshift=-0.5: the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_1_vshift_-0.5/command.log
classab ff_hot_low line=1 vshift=0: pm_deg=84.936
classab ff_hot_low line=1 vshift=0.5: pm_deg=76.312
row classab_pm, not measured: 2 of 6 runs gave no value: at ff_hot_low line=0 vshift=-0.5, the command of bench classab exited with 1: held: error: deck benches/classab.sp, pm_deg: the loop gain never crosses 0 dB in the sweep; see build/crossings/ff_hot_low.classab/spec/classab/ff_hot_low_line_0_vshift_-0.5/command.log
child process exited abnormally
ff_hot_low: signoff sim exited with an error
classab sf_low line=0 vshift=-0.5: pm_deg=89.38
classab sf_low line=0 vshift=0: pm_deg=80.757
classab sf_low line=0 vshift=0.5: pm_deg=75.326
classab sf_low line=1 vshift=-0.5: pm_deg=84.593
classab sf_low line=1 vshift=0: pm_deg=77.338
classab sf_low line=1 vshift=0.5: pm_deg=75.384
row classab_pm, met on the schematic: 75.32553 deg (at least 45) at sf_low line=0 vshift=0.5; 6 values from 75.326 to 89.38
classab fs_low line=0 vshift=-0.5: pm_deg=88.183
classab fs_low line=0 vshift=0: pm_deg=82.928
classab fs_low line=0 vshift=0.5: pm_deg=79.819
classab fs_low line=1 vshift=-0.5: pm_deg=84.525
classab fs_low line=1 vshift=0: pm_deg=79.478
classab fs_low line=1 vshift=0.5: pm_deg=76.401
row classab_pm, met on the schematic: 76.4014 deg (at least 45) at fs_low line=1 vshift=0.5; 6 values from 76.401 to 88.183
```

## 4 loop (gm1, gm2, damp, gm3)

Command: `signoff sim crossings/crossings.toml loop --corner CORNER -j 2 --samples 0 --at cload=1p,10n`

```
loop ss_cold_lowrc cload=1p line=0: pm_deg=77.212, gm_db=31.83
loop ss_cold_lowrc cload=1p line=1: pm_deg=88.826, gm_db=35.336
loop ss_cold_lowrc cload=10n line=0: pm_deg=55.89, gm_db=4.5942
loop ss_cold_lowrc cload=10n line=1: pm_deg=52.361, gm_db=4.3449
loop ss_cold_lowrc cload=1p line=0 rload=1e12: pm_deg=78.419, gm_db=38.518
loop ss_cold_lowrc cload=1p line=0 rload=10k: pm_deg=78.414, gm_db=38.469
loop ss_cold_lowrc cload=10n line=0 rload=1e12: pm_deg=51.631, gm_db=3.267
loop ss_cold_lowrc cload=10n line=0 rload=10k: pm_deg=51.649, gm_db=3.2715
row pm, met on the schematic: 52.36087 deg (at least 45) at ss_cold_lowrc cload=10n line=1; 4 values from 52.361 to 88.826
row pm_headphone_unloaded, met on the schematic: 51.63087 deg (at least 45) at ss_cold_lowrc cload=10n line=0 rload=1e12; 4 values from 51.631 to 78.419
row gm, missed on the schematic: 4.344857 dB (at least 10) at ss_cold_lowrc cload=10n line=1; 4 values from 4.3449 to 35.336, 2 outside
row gm_headphone_unloaded, missed on the schematic: 3.266959 dB (at least 10) at ss_cold_lowrc cload=10n line=0 rload=1e12; 4 values from 3.267 to 38.518, 2 outside
row pm_decade_tops, met on the schematic: 52.36087 deg (at least 45) at ss_cold_lowrc cload=10n line=1; 4 values from 52.361 to 88.826
child process exited abnormally
ss_cold_lowrc: signoff sim exited with an error
loop ff_cold_highrc cload=1p line=0: pm_deg=76.892, gm_db=32.962
loop ff_cold_highrc cload=1p line=1: pm_deg=85.259, gm_db=39.65
loop ff_cold_highrc cload=10n line=0: pm_deg=63.788, gm_db=9.3018
loop ff_cold_highrc cload=10n line=1: pm_deg=57.862, gm_db=10.811
loop ff_cold_highrc cload=1p line=0 rload=1e12: pm_deg=80.225, gm_db=37.903
loop ff_cold_highrc cload=1p line=0 rload=10k: pm_deg=80.212, gm_db=37.864
loop ff_cold_highrc cload=10n line=0 rload=1e12: pm_deg=60.849, gm_db=7.9761
loop ff_cold_highrc cload=10n line=0 rload=10k: pm_deg=60.86, gm_db=7.9805
row pm, met on the schematic: 57.86167 deg (at least 45) at ff_cold_highrc cload=10n line=1; 4 values from 57.862 to 85.259
row pm_headphone_unloaded, met on the schematic: 60.8488 deg (at least 45) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 60.849 to 80.225
row gm, missed on the schematic: 9.301802 dB (at least 10) at ff_cold_highrc cload=10n line=0; 4 values from 9.3018 to 39.65, 1 outside
row gm_headphone_unloaded, missed on the schematic: 7.976088 dB (at least 10) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 7.9761 to 37.903, 2 outside
row pm_decade_tops, met on the schematic: 57.86167 deg (at least 45) at ff_cold_highrc cload=10n line=1; 4 values from 57.862 to 85.259
child process exited abnormally
ff_cold_highrc: signoff sim exited with an error
loop ff_hot_low cload=1p line=0: pm_deg=76.358, gm_db=31.631
loop ff_hot_low cload=1p line=1: pm_deg=84.306, gm_db=37.365
loop ff_hot_low cload=10n line=0: pm_deg=54.612, gm_db=10.315
loop ff_hot_low cload=10n line=1: pm_deg=48.678, gm_db=10.439
loop ff_hot_low cload=1p line=0 rload=1e12: pm_deg=78.029, gm_db=35.692
loop ff_hot_low cload=1p line=0 rload=10k: pm_deg=78.021, gm_db=35.651
loop ff_hot_low cload=10n line=0 rload=1e12: pm_deg=45.87, gm_db=8.4112
loop ff_hot_low cload=10n line=0 rload=10k: pm_deg=45.902, gm_db=8.4176
row pm, met on the schematic: 48.67784 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 48.678 to 84.306
row pm_headphone_unloaded, met on the schematic: 45.86962 deg (at least 45) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 45.87 to 78.029
row gm, met on the schematic: 10.31464 dB (at least 10) at ff_hot_low cload=10n line=0; 4 values from 10.315 to 37.365
row gm_headphone_unloaded, missed on the schematic: 8.411151 dB (at least 10) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 8.4112 to 35.692, 2 outside
row pm_decade_tops, met on the schematic: 48.67784 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 48.678 to 84.306
child process exited abnormally
ff_hot_low: signoff sim exited with an error
loop sf_low cload=1p line=0: pm_deg=78.148, gm_db=31.675
loop sf_low cload=1p line=1: pm_deg=86.634, gm_db=36.2
loop sf_low cload=10n line=0: pm_deg=55.469, gm_db=8.5507
loop sf_low cload=10n line=1: pm_deg=50.28, gm_db=8.2738
loop sf_low cload=1p line=0 rload=1e12: pm_deg=79.875, gm_db=37.01
loop sf_low cload=1p line=0 rload=10k: pm_deg=79.868, gm_db=36.962
loop sf_low cload=10n line=0 rload=1e12: pm_deg=48.478, gm_db=6.7117
loop sf_low cload=10n line=0 rload=10k: pm_deg=48.506, gm_db=6.7179
row pm, met on the schematic: 50.28037 deg (at least 45) at sf_low cload=10n line=1; 4 values from 50.28 to 86.634
row pm_headphone_unloaded, met on the schematic: 48.47846 deg (at least 45) at sf_low cload=10n line=0 rload=1e12; 4 values from 48.478 to 79.875
row gm, missed on the schematic: 8.273828 dB (at least 10) at sf_low cload=10n line=1; 4 values from 8.2738 to 36.2, 2 outside
row gm_headphone_unloaded, missed on the schematic: 6.711702 dB (at least 10) at sf_low cload=10n line=0 rload=1e12; 4 values from 6.7117 to 37.01, 2 outside
row pm_decade_tops, met on the schematic: 50.28037 deg (at least 45) at sf_low cload=10n line=1; 4 values from 50.28 to 86.634
child process exited abnormally
sf_low: signoff sim exited with an error
loop fs_low cload=1p line=0: pm_deg=75.498, gm_db=31.738
loop fs_low cload=1p line=1: pm_deg=84.281, gm_db=38.626
loop fs_low cload=10n line=0: pm_deg=55.834, gm_db=5.5627
loop fs_low cload=10n line=1: pm_deg=48.921, gm_db=6.0781
loop fs_low cload=1p line=0 rload=1e12: pm_deg=77.529, gm_db=37.84
loop fs_low cload=1p line=0 rload=10k: pm_deg=77.52, gm_db=37.79
loop fs_low cload=10n line=0 rload=1e12: pm_deg=50.955, gm_db=3.9022
loop fs_low cload=10n line=0 rload=10k: pm_deg=50.977, gm_db=3.9078
row pm, met on the schematic: 48.92136 deg (at least 45) at fs_low cload=10n line=1; 4 values from 48.921 to 84.281
row pm_headphone_unloaded, met on the schematic: 50.95526 deg (at least 45) at fs_low cload=10n line=0 rload=1e12; 4 values from 50.955 to 77.529
row gm, missed on the schematic: 5.562685 dB (at least 10) at fs_low cload=10n line=0; 4 values from 5.5627 to 38.626, 2 outside
row gm_headphone_unloaded, missed on the schematic: 3.902175 dB (at least 10) at fs_low cload=10n line=0 rload=1e12; 4 values from 3.9022 to 37.84, 2 outside
row pm_decade_tops, met on the schematic: 48.92136 deg (at least 45) at fs_low cload=10n line=1; 4 values from 48.921 to 84.281
child process exited abnormally
fs_low: signoff sim exited with an error
```

## 5 iq (gm3 and ctrl)

Command: `signoff sim crossings/crossings.toml iq --corner CORNER -j 2 --samples 0 `

```
iq ss_cold_lowrc line=0: iq_ma=1.0138
iq ss_cold_lowrc line=1: iq_ma=0.33202
row iq_headphone, met on the schematic: 1.013837 mA (at most 1.2) at ss_cold_lowrc line=0
row iq_line, met on the schematic: 0.3320237 mA (at most 0.4) at ss_cold_lowrc line=1
iq ff_cold_highrc line=0: iq_ma=0.78361
iq ff_cold_highrc line=1: iq_ma=0.26966
row iq_headphone, met on the schematic: 0.7836118 mA (at most 1.2) at ff_cold_highrc line=0
row iq_line, met on the schematic: 0.2696564 mA (at most 0.4) at ff_cold_highrc line=1
iq ff_hot_low line=0: iq_ma=0.86118
iq ff_hot_low line=1: iq_ma=0.28521
row iq_headphone, met on the schematic: 0.8611848 mA (at most 1.2) at ff_hot_low line=0
row iq_line, met on the schematic: 0.2852108 mA (at most 0.4) at ff_hot_low line=1
iq sf_low line=0: iq_ma=0.8537
iq sf_low line=1: iq_ma=0.27768
row iq_headphone, met on the schematic: 0.853697 mA (at most 1.2) at sf_low line=0
row iq_line, met on the schematic: 0.2776779 mA (at most 0.4) at sf_low line=1
iq fs_low line=0: iq_ma=0.87302
iq fs_low line=1: iq_ma=0.29246
row iq_headphone, met on the schematic: 0.8730177 mA (at most 1.2) at fs_low line=0
row iq_line, met on the schematic: 0.2924576 mA (at most 0.4) at fs_low line=1
```
