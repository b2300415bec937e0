# Written by hand: a stack of four nMOS units on ihp-sg13g2 at a gate pitch of 470 nm, the least
# distance of two gate contacts (two met1 stubs 180 nm apart, M1.b), so that every gate has its contact.
kit = "ihp-sg13g2"
device = "sg13_lv_nmos"
matched = false
pattern = ["AAAA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 0.3
l = 0.29

[devices.A]
d = "D"
g = "G"
s = "VSS"
series = true
