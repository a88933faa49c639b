# Net names of the drawn core

When the follower of O2 was added to damp, LVS of the core failed twice with
one net too few in the layout (signoff run signoff/core.toml --only drc,lvs).
The layout had merged the follower's bias net with classab's, and then with
gm1's.

## Cause

layout/core.tcl draws every block into one flat cell and joins terminals by
net name, so a net name is global across the core. The follower's nets were
first named NB, NT and NX, and NB is classab's bias net. The second try was
FB, FT and FX, and FB is an inner node of gm1's folding branch. The
schematic keeps the names apart, because each block is its own subcircuit
there.

## Fix

The follower's nets are FOLB, FOLT and FOLX, in damp.sch and in
layout/core.tcl, and no other block uses those names. LVS then matched. A new
net in the layout script needs a name that no other block uses. The damping
stacks now name their inner nodes after a prefix of their own (source_stack's
inner argument), so that the return stacks, whose bottom is now O2, cannot
give two classes the same inner node.
