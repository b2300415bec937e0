# Written by hand: stack_small cut short in its pattern.
kit = "sky130A"
device = "pfet_01v8_lvt"
pattern = ["RAAAAR"
