[[pair]
line = "gate_line"
