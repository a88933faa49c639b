# Output noise in the line-out range

With gm1's reference at 2 uA in the line-out range the output noise was
19.1 uV at tt against the limit of 20 uV, so the slow hot corner would miss.
The same circuit with the headphone reference of 5 uA gave 15.0 uV, so the
first stage's thermal noise dominated.

Fix: the line-out reference of gm1 is 3.5 uA (14 of the bias cell's 20
units). The output noise is 16.1 uV at tt (run: signoff sim
signoff/piccolo.toml noise --corner tt, schematic), for about 9 uA more
supply current in that range.
