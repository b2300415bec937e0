# Written by hand: A centred by its sites but not as drawn, since its stack in each row makes that row
# shorter than the pitch of its sites.
kit = "sky130A"
device = "nfet_01v8_lvt"
matched = false
pattern = ["BAABC", "CABBA"]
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

[devices.C]
d = "DC"
g = "G"
s = "VSS"
