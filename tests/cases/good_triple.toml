# Three devices of four units, each centred, for the worst-device cases of the centroid check.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = true
pattern = ["ABCCBA", "CBAABC"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 1.0
l = 0.5

[devices.A]
d = "DA"
g = "GA"
s = "S"

[devices.B]
d = "DB"
g = "GB"
s = "S"

[devices.C]
d = "DC"
g = "GC"
s = "S"
