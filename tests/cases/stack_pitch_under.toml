# Written by hand: a stack of four nMOS units on sky130A at a gate pitch of 495 nm, 5 nm under the
# least distance of two gate contacts (two li pads 170 nm apart, li.3), so that every second gate has
# its contact and the poly bar joins the others.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = false
pattern = ["AAAA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.42
l = 0.285

[devices.A]
d = "D"
g = "G"
s = "VSS"
series = true
