# Negative capacitance at O2 in the model

The first model took classab with gm3 as one transconductance with fixed
node capacitances, read from the two-port at 10 kHz and 1 MHz. At ff_cold
the class-AB control's own loop turns the imaginary part of the input
admittance at O2 negative near 1 MHz, so the fit gave -1.2 pF at O2 in the
headphone range (-0.66 pF in the line-out range). The total capacitance at
O2 came out negative, the model's network was unstable, OUT sat at a limit
and the model bench stopped with no figure. The same slip would have let
the Miller-to-VSS fault stop the bench instead of failing the row.

Fix: the output stage is now a two-port whose four entries share one pole
pair for the path through the class-AB control, fitted by least squares
over 10 kHz to 10 MHz at five points a decade (README, section 6.1). The
fit stays within 12.2% at every corner and range, and O2 holds 0.54 to
1.02 pF. benches/lib/model_fit.tcl refuses a fit that misses by more than
15% or gives a capacitance, DC conductance or transconductance of the wrong
sign, and the bench then stops with that message.
