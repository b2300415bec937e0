# Written by hand: good.toml with its load pair given once for each kit, the
# ihp-sg13g2 instance with its outputs crossed, so that each kit's netlist
# shows which instance it took.
ports = ["INA", "INB", "TAIL", "VDD", "VSS"]

[[instance]]
name = "in"
cell = "input_pair"
nets = { DA = "OA", GA = "INA", S = "TAIL", DB = "OB", GB = "INB", VSS = "VSS" }

[[instance]]
name = "ld"
cell = "load_pair"
kits = ["sky130A"]
nets = { VO1 = "OA", VO2 = "OB", VDD = "VDD" }

[[instance]]
name = "ld"
cell = "load_pair"
kits = ["ihp-sg13g2"]
nets = { VO1 = "OB", VO2 = "OA", VDD = "VDD" }
