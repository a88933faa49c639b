# Supply rejection at 1 kHz

psrr_1k reads 57.0 dB at ss_hot against 60 dB, and 61.6 to 66.2 dB at the
other corners. Ripple on the supply of gm1 alone or gm2 alone gives about
39 dB each, and the two nearly cancel: O1 follows VDD through gm1's PMOS
mirror, and gm2's input device sits between VDD and O1. The figure is what
is left of that cancellation, divided by the loop gain of 65 dB at 1 kHz.

Attempt 1: gm2's input device at L of 2 um (W 80 um) raised psrr_1k at ss_hot
to 62.8 dB. In the whole sign-off run the same change took the phase margin
of the line-out range at 4.7 pF and of the unloaded headphone range at
ss_cold below 45 degrees, and the line-out operating point of the noise and
offset testbenches lost ctrl's state. It was reverted, and the row stays
open. Steering O1 and gm2's source from the same reference, or a cascoded
input for gm2, are the next candidates.
