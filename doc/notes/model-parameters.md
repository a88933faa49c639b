# Parameters of the real-number model

model/piccolo_drive.sv holds the whole driver in one module: ctrl_model,
the feedback network with INN as a node, the three stages, the switched
Miller capacitor, the damping at O2 and at GP, and the output stage's
limits and nonlinearity. Its fitted values are localparams. Compiled with
`-DPICCOLO_DRIVE_PARAMS` and `-I` a folder, it includes that folder's
model_params.svh, which the model bench writes for its corner. Compiled
without, it uses its built-in values, which are the bench's tt fit. The
bench refuses a parameter file whose names differ from the built-in set.

## 1 Findings R38 and R39

### 1.1 Corner values dropped (R38)

The bench wrote `defparam amp.NAME` and `defparam net.NAME` lines for the
instance names of its own testbench, which instantiated piccolo_amp and
piccolo_rfb directly. piccolo_drive has neither name, and a defparam that
Icarus cannot resolve is only a warning, so a user of piccolo_drive got the
built-in values at every corner. Those were an older tt fit, 27 to 59 %
off the transistors' unity-gain frequency at the other corners. The
testbench never elaborated piccolo_drive, so nothing showed it.

The fix has four parts. The fitted values moved into piccolo_drive itself
and are set by the include described above. The model_ugb tones now drive
IN of piccolo_drive with its loop closed, and the loop gain is taken as
T = -G / (G + Rf/Rin) from the closed-loop gain G = OUT / IN, which holds
because the network gives INN = b (Rf/Rin IN + OUT). Any line from
iverilog, and any line from vvp that is not the testbench's own, fails the
bench. The built-in values were regenerated from a tt run of the new bench.

### 1.2 Output limits and THD (R39)

IOUT_MAX was the constant 15.6 mA, below the 15.625 mA peak of 1.0 Vpp
into 32 ohm, so the model clipped at the THD row's point and read -77 dB.
The limits now come from a slow ramp of O2 of classab with gm3 on
transistors at the bench's corner, with 32 ohm for the current and 10 kohm
for the swing. A DC sweep of the same fixtures stalled in gmin stepping at
the output stage's ends and ran for more than 10 minutes, so the ramp
replaced it.

The same ramp gives the output stage's transfer, which is far from linear:
at tt, O2 moves 40 mV to source 15.6 mA but 360 mV to sink it, against
0.55 V/V at rest. The model tables the difference from the fitted
two-port as a current into OUT against O2 (17 points, crowded near rest,
flat over the three middle points so that a small signal sees the fit
alone) and solves it each step as a rank-one change of the network. The
bench runs the model at the THD row's conditions (1 kHz, 1.0 Vpp into
32 ohm with 100 pF, class 1, headphone range) and prints model.thd_db,
which the row model_thd holds to -60 dB.

Slew is modelled from gm1's largest output current, read from a ramp of
its input with O1 held. gm1 alone charges the Miller capacitors on O1, so
when its current would pass that limit the step is taken again with gm1
as a current source. At tt this gives 2.4 V/us for a falling input with
2.4 pF and 0.47 V/us with 12.5 pF (classes 2 and 3 and the line-out range).

## 2 Switched Miller capacitor and damping at GP

MIL from ctrl_model selects the miller cell's two-port between O1 and CCX,
fitted as G + sC in both states and both ranges, and CCX's 10.1 pF runs
from CCX to OUT. With MIL low the cell's follower holds CCX, so the plate
is a real node rather than an ideal open. At tt in the headphone range the
follower holds CCX within 0.2 mV of O1 at rest and tracks O1 with a gain
of 0.985 (two-port at 10 kHz, and the leaf-cell driver on transistors at
1 kHz). The model's class step from 1 to 2 during 0.5 Vpp at 1 kHz into
32 ohm and 1 nF reads 9.4 mV at OUT in doc/model_records.md, which was
recorded with a follower gain of 0.14 from a fixture that lacked gm1's
bias diode (section 4) and has not been recorded again.

The output stage is fitted as before as a two-port from O2 to OUT whose
entries share the class-AB control's pole pair. GP is read from the same
fixtures, together with its impedance and the port currents for a current
pushed into GP. GP's level per volt at O2 and OUT takes the class-AB pole
pair, and the entries that the pushed current drives take a pair of their
own (section 4), so a unit at GP changes the two-port as the transistors
do. Each class has a unit at GP (GmD in
series with its blocking capacitance, plus the cell's own load), fitted at
GP's operating level. A class whose unit is off fits as zero.

The bench takes every cell that netlist/core.spice instantiates, from the
sign-off netlist or else from build/xschem/CELL.spice, and builds the GP
fixture from the instances that join GP other than classab and gm3, so
damp_gp is fitted from build/xschem/damp_gp.spice with no change to the
bench's command. The fit of GP is judged (15 % at most) only in a range
where some class's unit conducts, because in the line-out range O2's entry
misses by up to 22 % (ff_cold).

## 3 Figures

The figures below come from the model (model/piccolo_drive.sv in Icarus,
with that corner's model_params.svh) and, for the transistors, from
benches/loop.sp through benches/held.tcl at 100 pF (class 1) and 10 nF
(class 3). Each row was made by
`signoff sim signoff/piccolo.toml model --corner CORNER --schematic`,
because the drawn core has no MIL and MIL_B labels yet and cannot be
extracted. The transistor loop therefore ran on the schematic core
(build/lvs/core.spice, without the estimated wiring), while the leaf-cell
fixtures carry netlist/wires.spice.

| corner | range | UGB 100 pF, model / transistors (MHz) | error (%) | UGB 10 nF, model / transistors (MHz) | error (%) | model THD (dB) |
|---|---|---|---|---|---|---|
| tt | headphone | 3.119 / 3.030 | 2.9 | 0.627 / 0.626 | 0.0 | -99.1 |
| tt | line-out | 0.500 / 0.500 | -0.2 | 0.506 / 0.502 | 0.7 | |
| ss_hot | headphone | 2.005 / 1.977 | 1.4 | 0.406 / 0.406 | -0.1 | -93.1 |
| ss_hot | line-out | 0.347 / 0.348 | -0.2 | 0.336 / 0.334 | 0.5 | |
| ss_cold | headphone | 2.489 / 2.445 | 1.8 | 0.497 / 0.497 | 0.0 | -99.5 |
| ss_cold | line-out | 0.385 / 0.386 | -0.2 | 0.395 / 0.390 | 1.1 | |
| ff_cold | headphone | 4.680 / 4.480 | 4.5 | 0.941 / 0.940 | 0.1 | -102.1 |
| ff_cold | line-out | 0.728 / 0.729 | -0.1 | 0.753 / 0.746 | 1.0 | |

The output stage's limits from the same runs are given below.

| corner | source (mA) | sink (mA) | gm1 up / down, headphone (uA) |
|---|---|---|---|
| tt | 23.5 | 25.0 | 6.66 / 5.88 |
| ss_hot | 20.4 | 21.6 | 5.52 / 4.65 |
| ss_cold | 20.2 | 22.4 | 7.22 / 5.06 |
| ff_cold | 26.6 | 28.6 | 8.36 / 7.61 |

With 10 kohm OUT comes within 1 mV of either rail, because O2 is ramped
from rail to rail. The model's phase margin at 100 pF in the headphone
range reads 85 to 87 degrees against the transistors' 71 to 77, and is
printed for the record only. One run of the bench took 34 to 37 s of CPU
at tt (line-out and headphone), against 23 to 31 s before.

## 4 Damping at GP on the drawn core

Once damp_gp entered core.spice, the bench fitted it for the first time,
and the tones through piccolo_drive read NaN in both ranges. Two faults
lay behind this.

The fixture of the cells at GP held damp_gp with a bias cell of its own,
but damp_gp takes the gate of its mirrors from damp's MREF on IB_DAMP.
Without that diode IB_DAMP sat at 0 V, the return MPA ran in triode
through RR, and the unit read as 44.6 uS at DC with 233 uS and 60 ns in
series, against about 100 uS with 16 pF. The Miller cell's fixture had the
same fault on IB_GM1, whose diode is gm1's MPD. The two fixtures that the
bench builds from core.spice now hold their bias nets at the levels of the
operating point, which benches/model_op.sp prints.

The NaN came from the impedance z at GP, fitted as
d0 + d1 s + (r0 + r1 s) / D(s). The fit read GP's capacitive roll-off above
4 MHz as a negative d1 (-1.05e-5 ohm s at tt). With the capacitance that
damp_gp leaves at GP in every class (0.03 to 0.13 pF after the bias fix,
0.28 pF before), the loop through J had a real pole near +7e8 1/s.
Backward Euler at the 2 ns step of benches/model_tb.sv does not damp it,
so the network ran away in class 1 as well as class 3. The THD run (100 ns
steps) and the tests (10 ns) stayed finite, and before damp_gp joined the
core J was never live.

z is now fitted without d1, and a negative d0 is refused. With the
class-AB pole pair that form missed z by 16 % at ss_cold and gave a
negative d0 there, so the entries that J drives (z, ko2, kout) take a pole
pair of their own (GATE_F0_\*, GATE_Q_\*), found as the class-AB pair is,
and J's two states in the model use it. GP's entry for OUT is 15 to 100
times smaller than O2's at DC. In the headphone range it missed its own
size by 17 % at ss_hot and 25 % at ss_cold but O2's by 0.4 % at most, and
OUT moves less than O2 there, so its miss is judged against O2's entry. The cells
at GP are simulated once for each state of the controls that they join,
twice a range for damp_gp. The cases gp_\* and gate_fitted_z in
tests/test_model.tcl hold the fit and the model to a known answer. With
the free fit, gate_fitted_z reads NaN.

The fitted unit at GP and J's pole pair at the four corners (headphone
range, model against the extracted core) are given below.

| corner | unit at GP, class 3 (uS, pF in series) | J's pole pair (MHz, q) | worst miss of z, ko2, kout (%) | O2's entry (%) |
|---|---|---|---|---|
| tt | 103.6, 15.8 | 4.34, 0.41 | 1.4 | 0.3 |
| ss_hot | 82.7, 17.6 | 3.45, 0.45 | 2.3 | 1.5 |
| ss_cold | 88.8, 17.3 | 4.24, 0.68 | 2.7 | 4.6 |
| ff_cold | 130.6, 14.2 | 4.96, 0.28 | 0.6 | 1.4 |

The figures below come from the model against the extracted core,
`signoff sim signoff/piccolo.toml model --corner tt,ss_hot,ss_cold,ff_cold`
without --schematic, with 100 pF in class 1 and 10 nF in class 3.

| corner | range | UGB 100 pF, model / transistors (MHz) | model_ugb error (%) | UGB 10 nF, model / transistors (MHz) | error at 10 nF (%) | model THD (dB) |
|---|---|---|---|---|---|---|
| tt | headphone | 3.166 / 2.874 | 10.2 | 0.628 / 0.593 | 5.9 | -99.2 |
| tt | line-out | 0.500 / 0.478 | 4.6 | 0.506 / 0.489 | 3.6 | |
| ss_hot | headphone | 2.040 / 1.876 | 8.7 | 0.402 / 0.378 | 6.2 | -93.1 |
| ss_hot | line-out | 0.347 / 0.334 | 4.0 | 0.337 / 0.323 | 4.2 | |
| ss_cold | headphone | 2.506 / 2.321 | 8.0 | 0.502 / 0.478 | 5.2 | -99.5 |
| ss_cold | line-out | 0.385 / 0.370 | 4.1 | 0.395 / 0.382 | 3.5 | |
| ff_cold | headphone | 4.762 / 4.243 | 12.2 | 0.928 / 0.874 | 6.1 | -102.1 |
| ff_cold | line-out | 0.728 / 0.692 | 5.3 | 0.754 / 0.720 | 4.7 | |

Against the schematic core at tt the same model misses by 3.3 % and -0.2 %
at 100 pF, so most of the error in the headphone range is wiring that the
extraction carries and the leaf-cell fixtures do not. One run at tt took
51 s of CPU on the extracted core and 44 s on the schematic core, each run
beside the bench of section 3 on its own tree, which took 36 and 38 s. The
loop decks on the extraction add about 8 s, and the tones through the
model about 4 s, because J and its states are live with damp_gp at GP.

## 5 Left out

- gm2's current limit, so O2 slews only through gm1.
- The nonlinearity is tabled with the range's own load (32 ohm, 10 kohm)
  and holds for other loads only roughly.
- The quiescent current, offset and noise are as before: not fitted.
