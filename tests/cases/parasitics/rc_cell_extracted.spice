* rc_cell with wiring: 100 fF on in, 50 fF on out, 20 fF from in to out and 30 fF on mid. With the other
* ports at AC ground, in reads 120 fF more plus what the 30 fF on mid adds through r1 (1.93 fF at 1 GHz),
* out 70 fF plus the same 1.93 fF, and mid, with every other net at AC ground, 30 fF
.subckt rc_cell in out vss
r1 in mid 1k
r2 mid out 1k
c1 mid vss 200f
cw0 in vss 100f
cw1 out vss 50f
cw2 in out 20f
cw3 mid vss 30f
.ends
