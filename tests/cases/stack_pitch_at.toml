# Written by hand: a stack of four nMOS units on sky130A at a gate pitch of 500 nm, the least
# distance of two gate contacts (two li pads 170 nm apart, li.3), so that every gate has its contact.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = false
pattern = ["AAAA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.42
l = 0.29

[devices.A]
d = "D"
g = "G"
s = "VSS"
series = true
