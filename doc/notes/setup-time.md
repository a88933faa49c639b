# Set-up time of a deck with the extracted core and ctrl

After the core was drawn, a loop run on the extracted core took about 32 s
of CPU time, of which ngspice spent about 2 s solving: the clocked settle's
deck and the small-signal deck each took 22 to 25 s to set up. The set-up
time grows with the square of the kit transistors in a deck: 250, 500 and
1000 plain nfet_01v8 instances took 1.3, 2.7 and 11.3 s. The kit's models
sit inside their device subcircuits with instance parameters, so every
instance carries its own copies of the model bins, which ngspice searches by
name. ctrl's standard cells hold 546 transistors and the extracted core 541,
and every small-signal deck held both.

Fix: ctrl is settled alone. benches/held.tcl runs the clocked transient with
piccolo_amp cut to ctrl (the deck's own elements stay), checks SEG and RNG
at its end against the requested class and range, and then runs the deck
with ctrl replaced by ctrl_held: a source at each output's settled level,
taken from VDD for a high output and from VSS for a low one, as a CMOS
output sits on its rail. The analog cells then solve their own operating
point without nodesets. iq and thd, whose ctrl is idle during the
measurement, run the same way.

Runs, signoff sim at tt on the extracted core (this machine, 8 cores):

| bench | before | after |
|---|---|---|
| loop, one run at 10 nF, headphone | 22.5 + 25.1 s of ngspice | 6.3 + 7.6 s |
| loop, the 64 tt runs | about 30 s of CPU a run | 554 s of CPU in all, 8.7 s a run |
| iq, 32 runs with the mismatch samples | 898 s of CPU | 371 s |
| thd | 107 s | 46 s |
| offset, the 60 tt samples (schematic) | 682 s of CPU | 409 s |

The figures did not move: pm 56.33598 and 56.33594 deg, gm 7.0953 and
7.0951 dB at 10 nF headphone; psrr 64.332, 38.396 and 5.126 dB before and
after; noise, saturation, classab_pm and iq at tt equal to the printed
digits. Held from VSS alone, the high outputs lost their supply ripple and
psrr moved by 0.02 dB, which the rail-referenced hold removed.

The mismatch samples are drawn in the order of the deck's devices, so with
ctrl's transistors gone from the held deck the analog devices take other
draws from the same seeds: the offset at tt went from -8.03/+7.79 mV to
-6.10/+7.70 mV (mean -/+ 3 sigma of 30 samples, both ranges), within the
13% scatter of a 30-sample estimate that the offset note gives.
