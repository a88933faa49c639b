# Gain margin of the drawn core at 10 nF

The first extraction of the drawn core was simulated with the first circuit's
gm1 and gm2. With 10 nF in the headphone range and RL open, the loop went
from 76 degrees of phase margin on the schematic with estimated wiring to
-26 degrees at tt: the under-damped inner pair above crossover, which left
5 dB of gain margin on the schematic, peaked 0.8 dB above 0 dB near 5 MHz
once the layout's capacitance was added (signoff sim signoff/piccolo.toml
loop --corner tt, extracted core). The 32 ohm load's own damping kept the pm
row at 76.6 degrees there, so only the unloaded case showed it.

With gm2 at 1.6 times its former transconductance and the class-AB control
of the note on that control, the CI run of this tree gives pm of 49.0 degrees
or more at every load and corner on the extracted core (the least at 10 nF in
line-out and with RL open), and the gain margin at 10 nF is 5.5 to 8.9 dB
against 10 dB on the project's own rows. The schematic with estimated wiring
gave 8.6 to 11 dB with the same gm1 and gm2. The long metal-2 tracks of the
first layout, which run every net to a spine field, add capacitance at O2
and GP. Compensation that follows the load class, damping at GP and a
compact layout of the output stage's gate nets are the candidates left (see
the note on the gain margin at 10 nF for the attempts).
