inputs: {w: 8.0, s: 2.1, d: 112.0, turns: 2}
instance: "w=8e-6 s=2.1e-6 d=112e-6 nr_r=2 m=1"
frequency: 10e6
tolerance: {inductance: 0.01, resistance: 0.01, capacitance: 0.02}
