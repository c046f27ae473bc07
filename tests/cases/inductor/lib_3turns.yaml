inputs: {w: 5.0, s: 2.1, d: 90.0, turns: 3}
instance: "w=5e-6 s=2.1e-6 d=90e-6 nr_r=3 m=1"
frequency: 10e6
tolerance: {inductance: 0.01, resistance: 0.01, capacitance: 0.02}
