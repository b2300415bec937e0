# Written by hand: a diode R of two parallel units and outputs A and B of two units in series, on ihp-sg13g2.
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
matched = false
pattern = ["ARB", "BRA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 2.0
l = 2.0

[devices.R]
d = "IREF"
g = "IREF"
s = "VSS"

[devices.A]
series = true
d = "OUTA"
g = "IREF"
s = "VSS"

[devices.B]
series = true
d = "OUTB"
g = "IREF"
s = "VSS"
