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

Command: `signoff sim crossings/crossings.toml startup --corner CORNER -j 7 --samples 0 --at tramp=1u,1m`

```
startup ss_cold_lowrc tramp=1u: settle_us=3.4877
startup ss_cold_lowrc tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ss_cold_lowrc tramp=1m; 2 values from 0 to 3.4877
startup ff_cold_highrc tramp=1u: settle_us=5.29
startup ff_cold_highrc tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ff_cold_highrc tramp=1m; 2 values from 0 to 5.29
startup ff_hot_low tramp=1u: settle_us=3.03
startup ff_hot_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at ff_hot_low tramp=1m; 2 values from 0 to 3.03
startup sf_low tramp=1u: settle_us=3.3417
startup sf_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at sf_low tramp=1m; 2 values from 0 to 3.3417
startup fs_low tramp=1u: settle_us=3.5184
startup fs_low tramp=1m: settle_us=0
row startup, met on the schematic: 0 us (at least 0, at most 50) at fs_low tramp=1m; 2 values from 0 to 3.5184
```

## 2 saturation (every biased device)

Command: `signoff sim crossings/crossings.toml saturation --corner CORNER -j 7 --samples 0 --at line=0,1`

```
saturation ss_cold_lowrc cload=10p line=0.0: margin_mv=57.047
saturation ss_cold_lowrc cload=10p line=1.0: margin_mv=62.022
saturation ss_cold_lowrc cload=100p line=0.0: margin_mv=57.047
saturation ss_cold_lowrc cload=100p line=1.0: margin_mv=62.022
saturation ss_cold_lowrc cload=1n line=0.0: margin_mv=57.047
saturation ss_cold_lowrc cload=1n line=1.0: margin_mv=62.022
saturation ss_cold_lowrc cload=10n line=0.0: margin_mv=55.595
saturation ss_cold_lowrc cload=10n line=1.0: margin_mv=62.022
row saturation, met on the schematic: 55.59472 mV (at least 50) at ss_cold_lowrc cload=10n line=0.0; 8 values from 55.595 to 62.022
saturation ff_cold_highrc cload=10p line=0.0: margin_mv=87.343
saturation ff_cold_highrc cload=10p line=1.0: margin_mv=83.305
saturation ff_cold_highrc cload=100p line=0.0: margin_mv=87.343
saturation ff_cold_highrc cload=100p line=1.0: margin_mv=83.305
saturation ff_cold_highrc cload=1n line=0.0: margin_mv=87.343
saturation ff_cold_highrc cload=1n line=1.0: margin_mv=83.305
saturation ff_cold_highrc cload=10n line=0.0: margin_mv=87.342
saturation ff_cold_highrc cload=10n line=1.0: margin_mv=83.305
row saturation, met on the schematic: 83.30489 mV (at least 50) at ff_cold_highrc cload=10p line=1.0; 8 values from 83.305 to 87.343
saturation ff_hot_low cload=10p line=0.0: margin_mv=72.158
saturation ff_hot_low cload=10p line=1.0: margin_mv=62.802
saturation ff_hot_low cload=100p line=0.0: margin_mv=72.158
saturation ff_hot_low cload=100p line=1.0: margin_mv=62.848
saturation ff_hot_low cload=1n line=0.0: margin_mv=72.158
saturation ff_hot_low cload=1n line=1.0: margin_mv=62.852
saturation ff_hot_low cload=10n line=0.0: margin_mv=71.392
saturation ff_hot_low cload=10n line=1.0: margin_mv=62.853
row saturation, met on the schematic: 62.8021 mV (at least 50) at ff_hot_low cload=10p line=1.0; 8 values from 62.802 to 72.158
saturation sf_low cload=10p line=0.0: margin_mv=61.316
saturation sf_low cload=10p line=1.0: margin_mv=62.204
saturation sf_low cload=100p line=0.0: margin_mv=61.317
saturation sf_low cload=100p line=1.0: margin_mv=62.207
saturation sf_low cload=1n line=0.0: margin_mv=61.317
saturation sf_low cload=1n line=1.0: margin_mv=62.207
saturation sf_low cload=10n line=0.0: margin_mv=61.317
saturation sf_low cload=10n line=1.0: margin_mv=62.207
row saturation, met on the schematic: 61.31648 mV (at least 50) at sf_low cload=10p line=0.0; 8 values from 61.316 to 62.207
saturation fs_low cload=10p line=0.0: margin_mv=54.762
saturation fs_low cload=10p line=1.0: margin_mv=95.545
saturation fs_low cload=100p line=0.0: margin_mv=54.762
saturation fs_low cload=100p line=1.0: margin_mv=95.545
saturation fs_low cload=1n line=0.0: margin_mv=54.762
saturation fs_low cload=1n line=1.0: margin_mv=95.545
saturation fs_low cload=10n line=0.0: margin_mv=54.762
saturation fs_low cload=10n line=1.0: margin_mv=95.545
row saturation, met on the schematic: 54.7619 mV (at least 50) at fs_low cload=10n line=0.0; 8 values from 54.762 to 95.545
```

## 3 classab (classab)

Command: `signoff sim crossings/crossings.toml classab --corner CORNER -j 7 --samples 0 `

```
classab ss_cold_lowrc line=0 vshift=-0.5: pm_deg=88.559
classab ss_cold_lowrc line=0 vshift=0: pm_deg=76.605
classab ss_cold_lowrc line=0 vshift=0.5: pm_deg=73.552
classab ss_cold_lowrc line=1 vshift=-0.5: pm_deg=78.824
classab ss_cold_lowrc line=1 vshift=0: pm_deg=73.335
classab ss_cold_lowrc line=1 vshift=0.5: pm_deg=71.756
row classab_pm, met on the schematic: 71.75623 deg (at least 45) at ss_cold_lowrc line=1 vshift=0.5; 6 values from 71.756 to 88.559
classab ff_cold_highrc line=0 vshift=-0.5: pm_deg=78.452
classab ff_cold_highrc line=0 vshift=0: pm_deg=77.197
classab ff_cold_highrc line=0 vshift=0.5: pm_deg=70.925
classab ff_cold_highrc line=1 vshift=-0.5: pm_deg=68.808
classab ff_cold_highrc line=1 vshift=0: pm_deg=75.249
classab ff_cold_highrc line=1 vshift=0.5: pm_deg=69.264
row classab_pm, met on the schematic: 68.80835 deg (at least 45) at ff_cold_highrc line=1 vshift=-0.5; 6 values from 68.808 to 78.452
classab ff_hot_low line=0 vshift=-0.5: pm_deg=123.45
classab ff_hot_low line=0 vshift=0: pm_deg=82.604
classab ff_hot_low line=0 vshift=0.5: pm_deg=73.45
classab ff_hot_low line=1 vshift=-0.5: pm_deg=156.43
classab ff_hot_low line=1 vshift=0: pm_deg=84.789
classab ff_hot_low line=1 vshift=0.5: pm_deg=75.218
row classab_pm, met on the schematic: 73.45047 deg (at least 45) at ff_hot_low line=0 vshift=0.5; 6 values from 73.45 to 156.43
classab sf_low line=0 vshift=-0.5: pm_deg=88.062
classab sf_low line=0 vshift=0: pm_deg=76.134
classab sf_low line=0 vshift=0.5: pm_deg=71.664
classab sf_low line=1 vshift=-0.5: pm_deg=83.773
classab sf_low line=1 vshift=0: pm_deg=74.582
classab sf_low line=1 vshift=0.5: pm_deg=72.776
row classab_pm, met on the schematic: 71.66422 deg (at least 45) at sf_low line=0 vshift=0.5; 6 values from 71.664 to 88.062
classab fs_low line=0 vshift=-0.5: pm_deg=87.158
classab fs_low line=0 vshift=0: pm_deg=78.825
classab fs_low line=0 vshift=0.5: pm_deg=76.809
classab fs_low line=1 vshift=-0.5: pm_deg=86.02
classab fs_low line=1 vshift=0: pm_deg=77.566
classab fs_low line=1 vshift=0.5: pm_deg=74.051
row classab_pm, met on the schematic: 74.05083 deg (at least 45) at fs_low line=1 vshift=0.5; 6 values from 74.051 to 87.158
```

## 4 loop (gm1, gm2, damp, gm3)

Command: `signoff sim crossings/crossings.toml loop --corner CORNER -j 7 --samples 0 --at cload=1p,10n`

```
loop ss_cold_lowrc cload=1p line=0: pm_deg=70.945, gm_db=22.692
loop ss_cold_lowrc cload=1p line=1: pm_deg=94.419, gm_db=35.098
loop ss_cold_lowrc cload=10n line=0: pm_deg=81.75, gm_db=24.684
loop ss_cold_lowrc cload=10n line=1: pm_deg=80.842, gm_db=11.668
loop ss_cold_lowrc cload=1p line=0 rload=1e12: pm_deg=72.167, gm_db=9.7866
loop ss_cold_lowrc cload=1p line=0 rload=10k: pm_deg=72.162, gm_db=28.77
loop ss_cold_lowrc cload=10n line=0 rload=1e12: pm_deg=82.576, gm_db=23.258
loop ss_cold_lowrc cload=10n line=0 rload=10k: pm_deg=82.573, gm_db=23.263
row pm, met on the schematic: 70.94515 deg (at least 45) at ss_cold_lowrc cload=1p line=0; 4 values from 70.945 to 94.419
row pm_headphone_unloaded, met on the schematic: 72.16154 deg (at least 45) at ss_cold_lowrc cload=1p line=0 rload=10k; 4 values from 72.162 to 82.576
row gm, met on the schematic: 11.6683 dB (at least 10) at ss_cold_lowrc cload=10n line=1; 4 values from 11.668 to 35.098
row gm_headphone_unloaded, missed on the schematic: 9.786594 dB (at least 10) at ss_cold_lowrc cload=1p line=0 rload=1e12; 4 values from 9.7866 to 28.77, 1 outside
row pm_aim, met on the schematic: 70.94515 deg (at least 55) at ss_cold_lowrc cload=1p line=0; 4 values from 70.945 to 94.419
row pm_aim_headphone_unloaded, met on the schematic: 72.16154 deg (at least 55) at ss_cold_lowrc cload=1p line=0 rload=10k; 4 values from 72.162 to 82.576
row gm_aim, missed on the schematic: 11.6683 dB (at least 12) at ss_cold_lowrc cload=10n line=1; 4 values from 11.668 to 35.098, 1 outside
row gm_aim_headphone_unloaded, missed on the schematic: 9.786594 dB (at least 12) at ss_cold_lowrc cload=1p line=0 rload=1e12; 4 values from 9.7866 to 28.77, 1 outside
row gm_aim_decade_ends, missed on the schematic: 9.786594 dB (at least 12) at ss_cold_lowrc cload=1p line=0 rload=1e12; 2 values from 9.7866 to 23.258, 1 outside
row pm_decade_tops, met on the schematic: 70.94515 deg (at least 45) at ss_cold_lowrc cload=1p line=0; 4 values from 70.945 to 94.419
child process exited abnormally
ss_cold_lowrc: signoff sim exited with an error
loop ff_cold_highrc cload=1p line=0: pm_deg=71.59, gm_db=24.266
loop ff_cold_highrc cload=1p line=1: pm_deg=87.469, gm_db=44.358
loop ff_cold_highrc cload=10n line=0: pm_deg=76.617, gm_db=24.633
loop ff_cold_highrc cload=10n line=1: pm_deg=73.448, gm_db=18.45
loop ff_cold_highrc cload=1p line=0 rload=1e12: pm_deg=73.3, gm_db=28.892
loop ff_cold_highrc cload=1p line=0 rload=10k: pm_deg=73.293, gm_db=28.856
loop ff_cold_highrc cload=10n line=0 rload=1e12: pm_deg=76.451, gm_db=23.348
loop ff_cold_highrc cload=10n line=0 rload=10k: pm_deg=76.454, gm_db=23.352
row pm, met on the schematic: 71.59043 deg (at least 45) at ff_cold_highrc cload=1p line=0; 4 values from 71.59 to 87.469
row pm_headphone_unloaded, met on the schematic: 73.2927 deg (at least 45) at ff_cold_highrc cload=1p line=0 rload=10k; 4 values from 73.293 to 76.454
row gm, met on the schematic: 18.45042 dB (at least 10) at ff_cold_highrc cload=10n line=1; 4 values from 18.45 to 44.358
row gm_headphone_unloaded, met on the schematic: 23.34775 dB (at least 10) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 23.348 to 28.892
row pm_aim, met on the schematic: 71.59043 deg (at least 55) at ff_cold_highrc cload=1p line=0; 4 values from 71.59 to 87.469
row pm_aim_headphone_unloaded, met on the schematic: 73.2927 deg (at least 55) at ff_cold_highrc cload=1p line=0 rload=10k; 4 values from 73.293 to 76.454
row gm_aim, met on the schematic: 18.45042 dB (at least 12) at ff_cold_highrc cload=10n line=1; 4 values from 18.45 to 44.358
row gm_aim_headphone_unloaded, met on the schematic: 23.34775 dB (at least 12) at ff_cold_highrc cload=10n line=0 rload=1e12; 4 values from 23.348 to 28.892
row gm_aim_decade_ends, met on the schematic: 23.34775 dB (at least 12) at ff_cold_highrc cload=10n line=0 rload=1e12; 2 values from 23.348 to 28.892
row pm_decade_tops, met on the schematic: 71.59043 deg (at least 45) at ff_cold_highrc cload=1p line=0; 4 values from 71.59 to 87.469
loop ff_hot_low cload=1p line=0: pm_deg=70.659, gm_db=23.021
loop ff_hot_low cload=1p line=1: pm_deg=87.089, gm_db=42.57
loop ff_hot_low cload=10n line=0: pm_deg=72.309, gm_db=25.935
loop ff_hot_low cload=10n line=1: pm_deg=63.096, gm_db=16.656
loop ff_hot_low cload=1p line=0 rload=1e12: pm_deg=70.549, gm_db=28.138
loop ff_hot_low cload=1p line=0 rload=10k: pm_deg=70.546, gm_db=28.081
loop ff_hot_low cload=10n line=0 rload=1e12: pm_deg=66.811, gm_db=23.586
loop ff_hot_low cload=10n line=0 rload=10k: pm_deg=66.842, gm_db=23.594
row pm, met on the schematic: 63.09607 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 63.096 to 87.089
row pm_headphone_unloaded, met on the schematic: 66.81081 deg (at least 45) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 66.811 to 70.549
row gm, met on the schematic: 16.65584 dB (at least 10) at ff_hot_low cload=10n line=1; 4 values from 16.656 to 42.57
row gm_headphone_unloaded, met on the schematic: 23.58571 dB (at least 10) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 23.586 to 28.138
row pm_aim, met on the schematic: 63.09607 deg (at least 55) at ff_hot_low cload=10n line=1; 4 values from 63.096 to 87.089
row pm_aim_headphone_unloaded, met on the schematic: 66.81081 deg (at least 55) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 66.811 to 70.549
row gm_aim, met on the schematic: 16.65584 dB (at least 12) at ff_hot_low cload=10n line=1; 4 values from 16.656 to 42.57
row gm_aim_headphone_unloaded, met on the schematic: 23.58571 dB (at least 12) at ff_hot_low cload=10n line=0 rload=1e12; 4 values from 23.586 to 28.138
row gm_aim_decade_ends, met on the schematic: 23.58571 dB (at least 12) at ff_hot_low cload=10n line=0 rload=1e12; 2 values from 23.586 to 28.138
row pm_decade_tops, met on the schematic: 63.09607 deg (at least 45) at ff_hot_low cload=10n line=1; 4 values from 63.096 to 87.089
loop sf_low cload=1p line=0: pm_deg=73.74, gm_db=23.148
loop sf_low cload=1p line=1: pm_deg=90.312, gm_db=38.605
loop sf_low cload=10n line=0: pm_deg=77.64, gm_db=29.315
loop sf_low cload=10n line=1: pm_deg=71.472, gm_db=14.694
loop sf_low cload=1p line=0 rload=1e12: pm_deg=74.822, gm_db=28.238
loop sf_low cload=1p line=0 rload=10k: pm_deg=74.815, gm_db=28.189
loop sf_low cload=10n line=0 rload=1e12: pm_deg=76.714, gm_db=27.169
loop sf_low cload=10n line=0 rload=10k: pm_deg=76.722, gm_db=27.177
row pm, met on the schematic: 71.47235 deg (at least 45) at sf_low cload=10n line=1; 4 values from 71.472 to 90.312
row pm_headphone_unloaded, met on the schematic: 74.81516 deg (at least 45) at sf_low cload=1p line=0 rload=10k; 4 values from 74.815 to 76.722
row gm, met on the schematic: 14.69423 dB (at least 10) at sf_low cload=10n line=1; 4 values from 14.694 to 38.605
row gm_headphone_unloaded, met on the schematic: 27.16929 dB (at least 10) at sf_low cload=10n line=0 rload=1e12; 4 values from 27.169 to 28.238
row pm_aim, met on the schematic: 71.47235 deg (at least 55) at sf_low cload=10n line=1; 4 values from 71.472 to 90.312
row pm_aim_headphone_unloaded, met on the schematic: 74.81516 deg (at least 55) at sf_low cload=1p line=0 rload=10k; 4 values from 74.815 to 76.722
row gm_aim, met on the schematic: 14.69423 dB (at least 12) at sf_low cload=10n line=1; 4 values from 14.694 to 38.605
row gm_aim_headphone_unloaded, met on the schematic: 27.16929 dB (at least 12) at sf_low cload=10n line=0 rload=1e12; 4 values from 27.169 to 28.238
row gm_aim_decade_ends, met on the schematic: 27.16929 dB (at least 12) at sf_low cload=10n line=0 rload=1e12; 2 values from 27.169 to 28.238
row pm_decade_tops, met on the schematic: 71.47235 deg (at least 45) at sf_low cload=10n line=1; 4 values from 71.472 to 90.312
loop fs_low cload=1p line=0: pm_deg=67.294, gm_db=22.563
loop fs_low cload=1p line=1: pm_deg=87.06, gm_db=44.695
loop fs_low cload=10n line=0: pm_deg=75.548, gm_db=22.871
loop fs_low cload=10n line=1: pm_deg=72.302, gm_db=12.576
loop fs_low cload=1p line=0 rload=1e12: pm_deg=68.517, gm_db=29.072
loop fs_low cload=1p line=0 rload=10k: pm_deg=68.511, gm_db=29.014
loop fs_low cload=10n line=0 rload=1e12: pm_deg=75.844, gm_db=20.275
loop fs_low cload=10n line=0 rload=10k: pm_deg=75.845, gm_db=20.284
row pm, met on the schematic: 67.29363 deg (at least 45) at fs_low cload=1p line=0; 4 values from 67.294 to 87.06
row pm_headphone_unloaded, met on the schematic: 68.51098 deg (at least 45) at fs_low cload=1p line=0 rload=10k; 4 values from 68.511 to 75.845
row gm, met on the schematic: 12.57581 dB (at least 10) at fs_low cload=10n line=1; 4 values from 12.576 to 44.695
row gm_headphone_unloaded, met on the schematic: 20.27478 dB (at least 10) at fs_low cload=10n line=0 rload=1e12; 4 values from 20.275 to 29.072
row pm_aim, met on the schematic: 67.29363 deg (at least 55) at fs_low cload=1p line=0; 4 values from 67.294 to 87.06
row pm_aim_headphone_unloaded, met on the schematic: 68.51098 deg (at least 55) at fs_low cload=1p line=0 rload=10k; 4 values from 68.511 to 75.845
row gm_aim, met on the schematic: 12.57581 dB (at least 12) at fs_low cload=10n line=1; 4 values from 12.576 to 44.695
row gm_aim_headphone_unloaded, met on the schematic: 20.27478 dB (at least 12) at fs_low cload=10n line=0 rload=1e12; 4 values from 20.275 to 29.072
row gm_aim_decade_ends, met on the schematic: 20.27478 dB (at least 12) at fs_low cload=10n line=0 rload=1e12; 2 values from 20.275 to 29.072
row pm_decade_tops, met on the schematic: 67.29363 deg (at least 45) at fs_low cload=1p line=0; 4 values from 67.294 to 87.06
```

## 5 iq (gm3 and ctrl)

Command: `signoff sim crossings/crossings.toml iq --corner CORNER -j 7 --samples 0 `

```
iq ss_cold_lowrc line=0: iq_ma=0.92903
iq ss_cold_lowrc line=1: iq_ma=0.31597
row iq_headphone, met on the schematic: 0.92903 mA (at most 1.2) at ss_cold_lowrc line=0
row iq_line, met on the schematic: 0.315972 mA (at most 0.4) at ss_cold_lowrc line=1
iq ff_cold_highrc line=0: iq_ma=0.72819
iq ff_cold_highrc line=1: iq_ma=0.26029
row iq_headphone, met on the schematic: 0.7281865 mA (at most 1.2) at ff_cold_highrc line=0
row iq_line, met on the schematic: 0.2602909 mA (at most 0.4) at ff_cold_highrc line=1
iq ff_hot_low line=0: iq_ma=0.79134
iq ff_hot_low line=1: iq_ma=0.27818
row iq_headphone, met on the schematic: 0.7913375 mA (at most 1.2) at ff_hot_low line=0
row iq_line, met on the schematic: 0.2781838 mA (at most 0.4) at ff_hot_low line=1
iq sf_low line=0: iq_ma=0.78223
iq sf_low line=1: iq_ma=0.26477
row iq_headphone, met on the schematic: 0.7822296 mA (at most 1.2) at sf_low line=0
row iq_line, met on the schematic: 0.2647671 mA (at most 0.4) at sf_low line=1
iq fs_low line=0: iq_ma=0.80497
iq fs_low line=1: iq_ma=0.28031
row iq_headphone, met on the schematic: 0.8049731 mA (at most 1.2) at fs_low line=0
row iq_line, met on the schematic: 0.2803091 mA (at most 0.4) at fs_low line=1
```
