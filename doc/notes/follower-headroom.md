# Headroom of the follower of O2

The follower that holds the plates of unselected damping settings (O2F in
damp) is a five-transistor OTA with nfet_01v8_lvt inputs, fed from O2. Its
first sizing had a 2/1 um input pair and a tail of 0.84/4 um at 0.62 uA. At
ff_cold the saturation row failed on the tail, MBT: -47 mV of Vds - Vdsat on
the schematic (signoff sim signoff/piccolo.toml saturation, 10 pF, line-out).

## Cause

O2 rests lowest at ff_cold, 0.57 V, because the output NMOS array needs the
least gate voltage there. The inputs needed 0.47 V of Vgs, which left the
tail's drain at 0.10 V, and the long tail device sat in moderate inversion
with a Vdsat of 0.14 V.

## Fix

The inputs became 8/1 um and the bias diode and tail 2/1 um at 0.31 uA, so
that all three run in weak inversion. At ff_cold, with O2 at rest, the
inputs need 0.41 V of Vgs and the tail keeps a Vds of 0.16 V over a Vdsat of
51 mV (plain ngspice on the saturation run's deck, for the two node values).
The saturation row gives 99 mV for MBT at ff_cold and 195 mV at ss_cold
(signoff sim), and 100 mV or more at every crossing corner (make crossings).

The follower's output sits 13 mV above O2 at ff_cold, mostly from the
different drain voltages of the two input devices. That leaves 14 fC on
CD1 at a change, against the 0.4 pC that the first switches let through.
