# Written by make_block_cases.sh
ports = ["A"
[[instance]]
