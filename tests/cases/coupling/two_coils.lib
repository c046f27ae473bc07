* inductor2 split into two series inductors, which one K cannot couple as a whole
.subckt inductor2 la lb sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 cshunt=1
R1 la mid 1
L1 mid half 0.5n
L2 half lb 0.5n
C1 la sub 10f
C2 lb sub 10f
.ends inductor2
