# Written by hand: a stack of four nMOS units on ihp-sg13g2 at a gate pitch of 465 nm, 5 nm under the
# least distance of two gate contacts (two met1 stubs 180 nm apart, M1.b), so that every second gate
# has its contact and the poly bar joins the others.
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
matched = false
pattern = ["AAAA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.3
l = 0.285

[devices.A]
d = "D"
g = "G"
s = "VSS"
series = true
