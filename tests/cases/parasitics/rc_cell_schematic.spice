* rc_cell as drawn: two 1 kohm arms with 200 fF on the middle node
.subckt rc_cell in out vss
r1 in mid 1k
r2 mid out 1k
c1 mid vss 200f
.ends
