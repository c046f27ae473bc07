[[pair]]
line = "gate_line"
first = "gate_l0"
second = "gate_l1"
bound = 0.018

[[pair]]
line = "gate_line"
first = "gate_l1"
second = "gate_l0"
bound = 0.02
