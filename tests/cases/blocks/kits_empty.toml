# Written by make_block_cases.sh
ports = ["INA", "INB", "TAIL", "VDD", "VSS"]

[[instance]]
name = "in"
cell = "input_pair"
nets = { DA = "OA", GA = "INA", S = "TAIL", DB = "OB", GB = "INB", VSS = "VSS" }

[[instance]]
name = "ld"
cell = "load_pair"
kits = []
nets = { VO1 = "OA", VO2 = "OB", VDD = "VDD" }
