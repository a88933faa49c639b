# Plain pfet_01v8 threshold at long channel

The first cut of every PMOS mirror used pfet_01v8 at L of 0.5 um and more. In
SKY130 that device has |Vth| near 0.9 to 1.0 V at such lengths, while the
minimum length of 0.15 um sits near 0.55 V. A 20/0.5 um device drew 0.2 uA at
a gate drive of 0.8 V, so the floating class-AB pair carried almost nothing on
its PMOS side and the regulating amplifier's output railed at 0 V.

Fix: every mirror and bias PMOS is pfet_01v8_lvt (minimum L 0.35 um), the
class-AB pair's PMOS included, with its well on its own source. The output
array and its sense replica stay pfet_01v8 at 0.15 um.

A related trap: pfet_01v8 at W = 0.42 um and L = 20 um (the bias cell's
start-up pull-up) falls in a model bin whose Pclm turns negative at ss and
85 C. Plain ngspice stops there with a fatal parameter check, while the
sign-off runs set ng_nomodcheck and go on with the bad value. The pull-up is
now W = 0.5 um, which takes a clean bin at every corner and carries about
the same current (0.35 to 0.48 uA).
