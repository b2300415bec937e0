# A pair of elements in series on a replica of 3 units, in two rows that cannot centre them
kit = "sky130A"
device = "pfet_01v8_lvt"
matched = false
pattern = ["ABRBA", "BARRB"]
dummy_ring = 1
guard_ring = "ntap"
bulk = "VB"

[unit]
w = 0.42
l = 10.0

[devices.A]
d = "FGA"
g = "VG"
s = "VB"
series = true

[devices.B]
d = "FGB"
g = "VG"
s = "VB"
series = true

[devices.R]
d = "VG"
g = "VG"
s = "VB"
