# Line parasitics cases

The folders `pex/leads`, `netlist` and `gds` hold the three lines as the build wrote them for the design of pass 5 of the sizing loop, and together they form a build folder for `cartis.line_parasitics`. Each extraction with leads is written by `cartis.extract`, each schematic netlist by xschem from the line's schematic, and each leads file by the line's layout script beside its GDS.

The `toy` folder holds a two-spiral `output_line` written by hand. Its schematic (`netlist.spice`) and its extraction (`pex.spice`) say so in their first lines. In `leads.csv` row N gives the net of lead N. The leads of `out_0` form a star around the node `m6_hub#`, and `out_1` and `rfout` each have one lead from a spiral's pin to the port.
