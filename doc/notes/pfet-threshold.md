# Plain pfet_01v8 threshold at long channel

The first cut of every PMOS mirror used pfet_01v8 at L of 0.5 um and more. In
SKY130 that device has |Vth| near 0.9 to 1.0 V at such lengths, while the
minimum length of 0.15 um sits near 0.55 V. A 20/0.5 um device drew 0.2 uA at
a gate drive of 0.8 V, so the floating class-AB pair carried almost nothing on
its PMOS side and the regulating amplifier's output railed at 0 V.

Fix: every mirror and bias PMOS is pfet_01v8_lvt (minimum L 0.35 um), the
class-AB pair's PMOS included, with its well on its own source. The output
array and its sense replica stay pfet_01v8 at 0.15 um.
