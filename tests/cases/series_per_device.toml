# Written by make_description_cases.sh
kit = "sky130A"
device = "pfet_01v8_lvt"
matched = true
pattern = ["ABBA", "BAAB"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"
wells = "per_device"

[unit]
w = 2.0
l = 1.0

[devices.A]
series = true
d = "DA"
g = "GA"
s = "S"
b = "VDD"

[devices.B]
d = "DB"
g = "GB"
s = "S"
b = "VDD"
