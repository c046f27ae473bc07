# the tie in the PCell's cut count must come out the same in ngspice
inputs: {w: 5.82, s: 2.1, d: 120.0, turns: 2}
instance: "w=5.82e-6 s=2.1e-6 d=120e-6 nr_r=2 m=1"
frequency: 10e6
tolerance: {inductance: 0.01, resistance: 0.01, capacitance: 0.02}
