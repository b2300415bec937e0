# Written by hand: stack_small with its floating gate named D_R0C2, the first inner net of the dummy
# stack below its stack.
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
d = "D_R0C2"
g = "VG"
s = "VB"
series = true

[devices.R]
d = "VG"
g = "VG"
s = "VB"
