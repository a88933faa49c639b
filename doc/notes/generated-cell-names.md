# Generated device cells that share a name

Once the class-AB control was drawn, the core failed DRC at two devices that
had passed before (damp's MTN0 and gm3's MCN) and LVS shorted SEG0 to VSS.
Magic's device generator names each cell after a 30-bit hash of its
parameter values, and a later device whose parameters hash to the same name
is drawn into the existing cell. MTN0 (24/0.5 um) and MCN (40/0.5 um in four
fingers) collided, so both instances showed both devices on top of each
other.

Fix: layout/wires.tcl renames every generated cell after its own instance
right after the generator draws it, so no cell is ever reused. The core then
passed DRC and LVS again (signoff run signoff/core.toml --only drc,lvs).
