* title line
.param cload = 100p
.include lib/host.spice
.include /abs/path/x.spice
r1 a 0 1k
.control
ac dec 10 1 1k
