# Written by make_block_cases.sh
ports = ["INA", "INB", "TAIL", "VDD", "VSS"]

