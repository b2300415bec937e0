# Written by hand: a pair of chains of four nMOS units on sky130A, each a stack of two in each row, the
# second row the first turned through half a turn, so that the net between the two stacks of a chain
# is routed on a track.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = true
pattern = ["AABB", "BBAA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.42
l = 1.0

[devices.A]
d = "DA"
g = "G"
s = "VSS"
series = true

[devices.B]
d = "DB"
g = "G"
s = "VSS"
series = true
