# Supply rejection at 1 kHz and 20 kHz

gm2's input device has its source on VDD and its gate on O1, so supply ripple
leaves OUT alone only if O1 follows VDD. The loop moves O1 by driving current
into it from gm1. Two terms remain, referred to gm1's input:

- the ripple times the conductance from O1 to VSS, through gm1's nmos
  cascode side, divided by gm1;
- the ripple times jw Cc1, because Cc1 runs from O1 to the quiet OUT,
  divided by gm1.

With the noise gain of 2, the second term puts the supply rejection equal to
the loop gain, gm1 / (4 pi f Cc1), whatever else is done.

## 1 Attempts

Attempt 1: gm2's input device at L of 2 um (W 80 um) raised psrr_1k at ss_hot
to 62.8 dB. In the whole sign-off run the same change took the phase margin
of the line-out range at 4.7 pF and of the unloaded headphone range at
ss_cold below 45 degrees, and the line-out operating point of the noise and
offset testbenches lost ctrl's state. It was reverted.

Attempt 2: gm1 re-biased so that its cascodes and sinks are saturated
(see the note on the headroom of gm1). Ripple on gm1's supply alone or on gm2's alone had given
about 39 dB each, nearly cancelling, because the cascode XMM4 in triode tied
O1 to VDD and the sinks in triode loaded it to VSS. With both cascodes
working, the first term falls below the second, and the rejection is the loop
gain. This was kept.

The table below gives the rows before and after attempt 2, headphone range
with 32 ohm and 100 pF (`signoff sim signoff/piccolo.toml psrr --schematic`,
schematic), with the loop gain at 1 kHz and 20 kHz beside them (the same
load, from a deck under signoff's ngspice settings with ctrl's outputs held
at their levels).

| corner | psrr_1k before (dB) | psrr_1k after (dB) | loop gain at 1 kHz (dB) | psrr_20k before (dB) | psrr_20k after (dB) | loop gain at 20 kHz (dB) |
|---|---|---|---|---|---|---|
| tt | 61.7 | 65.1 | 65.9 | 39.4 | 39.1 | 39.9 |
| ss_hot | 57.0 | 62.3 | 62.6 | 36.3 | 36.3 | 36.6 |
| ss_cold | 61.6 | 63.1 | 63.4 | 37.0 | 37.1 | 37.4 |
| ff_cold | 66.2 | 67.6 | 69.3 | 42.6 | 42.0 | 43.3 |

## 2 What is left

Both rows now meet the specification (60 dB and 35 dB) at every corner.
psrr_20k stays at the loop gain, 36.3 dB at ss_hot, so more rejection needs a
higher gm1 / Cc1. Cc1 is held by the gain margin at 10 nF (see the note on the gain margin at 10 nF),
and every class shares it, so the 100 pF case of these rows pays for the
10 nF one. A larger Cc for class 3 alone, or a Miller current taken into gm1's
cascode node so that O1 can follow VDD without charging Cc1, would lift both
rows; each is a change to the compensation scheme.
