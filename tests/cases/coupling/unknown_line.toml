[[pair]]
line = "drain_line"
first = "gate_l0"
second = "gate_l1"
bound = 0.018
