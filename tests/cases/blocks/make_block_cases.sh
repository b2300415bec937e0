#!/bin/sh
# Writes the bad block cases, each a one-line edit of good.toml.
set -eu
cd "$(dirname "$0")"
write_case() {
    name=$1
    shift
    { echo "# Written by make_block_cases.sh"; tail -n +2 good.toml | sed "$@"; } > "$name.toml"
}
write_case unknown_cell -e 's/cell = "load_pair"/cell = "nocell"/'
write_case unwired_port -e 's/, VSS = "VSS" }/ }/'
write_case unknown_port -e 's/VDD = "VDD" }/VDD = "VDD", VBB = "VSS" }/'
write_case unused_port -e 's/ports = \["INA"/ports = ["SPARE", "INA"/'
write_case one_pin_net -e 's/VO2 = "OB"/VO2 = "OC"/'
write_case twice_named -e 's/name = "ld"/name = "in"/'
write_case bad_net -e 's/VO1 = "OA"/VO1 = "O A"/'
write_case no_instances -e '/^\[\[instance\]\]/,$d'
{ echo "# Written by make_block_cases.sh"; printf 'ports = ["A"\n[[instance]]\n'; } > garbled.toml
write_case kits_nokit -e 's/^cell = "load_pair"/cell = "load_pair"\nkits = ["nokit"]/'
write_case kits_empty -e 's/^cell = "load_pair"/cell = "load_pair"\nkits = []/'
write_case kits_twice -e 's/^cell = "load_pair"/cell = "load_pair"\nkits = ["sky130A", "sky130A"]/'
write_case kits_name_twice -e 's/^name = "ld"/name = "in"/' -e 's/^cell = "load_pair"/cell = "load_pair"\nkits = ["sky130A"]/'
