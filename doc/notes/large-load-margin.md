# Phase margin at 10 nF

With Cc1 at 2.9 pF the loop crossed near 5 MHz with a 10 nF load and the
headphone range with no resistive load (the project's own row) reached 33 to
37 degrees at tt. The inner loop of gm2 and gm3 was close to its own
resonance there: 53 fF more at O2, which the unselected damping settings
present, took the margin from 51 to 35 degrees. The line-out range then fell
to 43 degrees at 10 nF once its gm1 current was raised for noise.

Fix: Cc1 is 4.4 pF, which brings the headphone crossover near 2 MHz, and the
line-out range adds 2 pF of Miller capacitance through a switch on the O1
side. At tt every load from 1 pF to 10 nF now has 75 degrees or more
(run: signoff sim signoff/piccolo.toml loop --corner tt, schematic).

Note that every damping setting lowered the margin at its own decade in this
circuit, because the floating class-AB pair already damps the inner loop
through the gate capacitance of the PMOS array. The settings follow the
sqrt(10) law from 3.2 uS at class 3 (headphone), and the margin with the
settings reversed (class 0's at 10 nF) is 5 degrees, which the planted fault
uses.
