* line: a made-up extraction with one more capacitor than its schematic
.subckt line a b vss
L1 a b 1n
C1 a vss 10f
C2 b vss 12f
.ends
