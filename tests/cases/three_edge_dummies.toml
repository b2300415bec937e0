# Dummies drawn by hand on the left, right and top edges only.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = true
pattern = ["DDDDDD", "DABBAD", "DBAABD"]
dummy_ring = 0
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 2.0
l = 1.0

[devices.A]
d = "DA"
g = "GA"
s = "S"

[devices.B]
d = "DB"
g = "GB"
s = "S"
