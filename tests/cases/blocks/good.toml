# Written by hand: a load pair on an input pair, the base of the block cases.
ports = ["INA", "INB", "TAIL", "VDD", "VSS"]

[[instance]]
name = "in"
cell = "input_pair"
nets = { DA = "OA", GA = "INA", S = "TAIL", DB = "OB", GB = "INB", VSS = "VSS" }

[[instance]]
name = "ld"
cell = "load_pair"
nets = { VO1 = "OA", VO2 = "OB", VDD = "VDD" }
