# Written by make_description_cases.sh
kit = "sky130A"
device = "nfet_01v8_lvt
pattern = [ABBA
