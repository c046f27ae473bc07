# Line bench cases

`capacitor.txt`, `garbled.txt` and `truncated.txt` are written by `write_cases.py` in this folder, in the layout of ngspice's `wrdata` for a 1 pF capacitor on the line bench's grid. The second holds one value that is not a number and the third stops five points short. `section.spice` and `gate_line_ports.spice` are written by hand.
