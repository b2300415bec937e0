# Written by hand: a pair with a well per device, for the layout checks.
kit = "sky130A"
device = "pfet_01v8_lvt"
matched = true
wells = "per_device"
pattern = ["ABBA", "BAAB"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 2.0
l = 1.0

[devices.A]
d = "DA"
g = "VG"
s = "S"
b = "WA"

[devices.B]
d = "DB"
g = "VG"
s = "S"
b = "WB"
