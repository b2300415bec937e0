# Written by hand: a MIM pair, the base of the capacitor cases.
kit = "sky130A"
device = "cap_mim_m3_1"
matched = true
pattern = ["ABBA", "BAAB"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 5.0
l = 5.0

[devices.A]
top = "FGA"
bottom = "INP"
c_ff = 200

[devices.B]
top = "FGB"
bottom = "INN"
c_ff = 200
