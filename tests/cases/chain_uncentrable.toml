# A chain stage: a diode of 3 units and an output of 2 in series, in one row that centres neither
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
matched = false
pattern = ["AABBA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.3
l = 10.0

[devices.A]
d = "IREF"
g = "IREF"
s = "VSS"

[devices.B]
d = "OUT"
g = "IREF"
s = "VSS"
series = true
