# Written by hand: a 1:1:4 ratio with a diode, for the centroid and dummy checks.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = false
pattern = ["CCABCC", "CCBACC"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 2.0
l = 2.0

[devices.A]
d = "IREF"
g = "IREF"
s = "VSS"

[devices.B]
d = "OUT1"
g = "IREF"
s = "VSS"

[devices.C]
d = "OUT4"
g = "IREF"
s = "VSS"
