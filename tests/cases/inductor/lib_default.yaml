# models/inductor2.lib in ngspice against the Python model, as xschem writes the instance
inputs: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
instance: "w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 m=1"
frequency: 10e6
tolerance: {inductance: 0.01, resistance: 0.01, capacitance: 0.02}
