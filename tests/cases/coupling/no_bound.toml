[[pair]]
line = "gate_line"
first = "gate_l0"
second = "gate_l1"
