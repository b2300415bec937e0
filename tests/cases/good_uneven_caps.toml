# Written by hand: a MIM array whose rows hold different nets, so the channels
# below them differ in tracks. Rows 3 and 4 are rows 2 and 1 turned through half
# a turn, so every device is centred by its sites; the drawing must keep that.
kit = "sky130A"
device = "cap_mim_m3_1"
matched = false
pattern = ["ABAB", "HABH", "HBAH", "BABA"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 5.0
l = 5.0

[devices.A]
top = "FGA"
bottom = "INP"
c_ff = 300

[devices.B]
top = "FGB"
bottom = "INN"
c_ff = 300

[devices.H]
top = "CMS"
bottom = "OUTP"
c_ff = 200
