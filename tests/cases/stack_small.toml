# Written by hand: a stack of four pMOS units in series from FG to VB on the gate VG, between the two
# units of a diode replica, on sky130A.
kit = "sky130A"
device = "pfet_01v8_lvt"
matched = false
pattern = ["RAAAAR"]
dummy_ring = 1
guard_ring = "ntap"
bulk = "VB"

[unit]
w = 0.42
l = 1.0

[devices.A]
d = "FG"
g = "VG"
s = "VB"
series = true

[devices.R]
d = "VG"
g = "VG"
s = "VB"
