# Written by make_description_cases.sh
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
series = true
top = "FGA"
bottom = "INP"
c_ff = 200

[devices.B]
top = "FGB"
bottom = "INN"
c_ff = 200
