#!/bin/sh
# Writes the bad-description cases, each a one-line edit of good_pair.toml.
set -eu
cd "$(dirname "$0")"

good='kit = "sky130A"
device = "nfet_01v8_lvt"
matched = true
pattern = ["ABBA", "BAAB"]
dummy_ring = 1
guard_ring = "ptap"
bulk = "VSS"

[unit]
w = 2.0
l = 1.0

[devices.A]
d = "DA"
g = "GA"
s = "S"

[devices.B]
d = "DB"
g = "GB"
s = "S"'

write_case() {
    name=$1
    shift
    { echo "# Written by make_description_cases.sh"; printf '%s\n' "$good" | sed "$@"; } > "$name.toml"
}

write_case good_pair -e ''
write_case bad_kit -e 's/kit = "sky130A"/kit = "nokit"/'
write_case missing_l -e '/^l = 1.0$/d'
write_case unknown_device -e 's/nfet_01v8_lvt/nfet_03v3_nvt/'
write_case pfet_short -e 's/nfet_01v8_lvt/pfet_01v8_lvt/' -e 's/ptap/ntap/' -e 's/^l = 1.0$/l = 0.34/'
write_case pfet_least -e 's/nfet_01v8_lvt/pfet_01v8_lvt/' -e 's/ptap/ntap/' -e 's/^l = 1.0$/l = 0.35/'
write_case unequal_rows -e 's/\["ABBA", "BAAB"\]/["ABBA", "BAA"]/'
write_case unequal_counts -e 's/\["ABBA", "BAAB"\]/["ABBA", "BAAA"]/'
write_case ratio_unmatched -e 's/matched = true/matched = false/' -e 's/\["ABBA", "BAAB"\]/["BBABB", "BBABB"]/'
write_case ratio_uncentrable -e 's/matched = true/matched = false/' -e 's/\["ABBA", "BAAB"\]/["ABBB", "BBBB"]/'
write_case off_centre -e 's/\["ABBA", "BAAB"\]/["AABB", "AABB"]/'
write_case nmos_per_device_well -e 's/^bulk = "VSS"$/bulk = "VSS"\nwells = "per_device"/'
write_case off_grid_w -e 's/^w = 2.0$/w = 2.003/'
write_case off_grid_l -e 's/^l = 1.0$/l = 1.002/'
write_case on_grid_l -e 's/^l = 1.0$/l = 1.005/'
write_case unknown_letter -e 's/\["ABBA", "BAAB"\]/["ABBA", "BACB"]/'
write_case wrong_ring -e 's/guard_ring = "ptap"/guard_ring = "ntap"/'
write_case ihp_device_on_sky130 -e 's/nfet_01v8_lvt/sg13_lv_nmos/'
write_case sky130_device_on_ihp -e 's/kit = "sky130A"/kit = "ihp-sg13g2"/'
write_case unknown_field -e 's/^bulk = "VSS"$/bulk = "VSS"\nrotation = 90/'
# SERIES, device A's units chained drain to source
series='/^\[devices.A\]$/a series = true'
write_case series_chain -e "$series"
write_case series_not_bool -e '/^\[devices.A\]$/a series = "yes"'
write_case series_one_unit -e 's/matched = true/matched = false/' -e 's/\["ABBA", "BAAB"\]/["BAB"]/' -e "$series"
write_case series_per_device -e 's/nfet_01v8_lvt/pfet_01v8_lvt/' -e 's/^bulk = "VSS"$/bulk = "VSS"\nwells = "per_device"/' \
    -e 's/^s = "S"$/s = "S"\nb = "VDD"/' -e "$series"
write_case series_net_taken -e 's/^d = "DB"$/d = "A_1"/' -e "$series"
write_case series_uncentrable -e 's/\["ABBA", "BAAB"\]/["AAB", "ABB"]/' -e "$series"
# CAPACITORS, edits of good_caps.toml
caps=$(tail -n +2 good_caps.toml)
write_cap_case() {
    name=$1
    shift
    { echo "# Written by make_description_cases.sh"; printf '%s\n' "$caps" | sed "$@"; } > "$name.toml"
}
write_cap_case cap_fraction -e '0,/^c_ff = 200$/s//c_ff = 210/'
write_cap_case cap_count -e '0,/^c_ff = 200$/s//c_ff = 150/'
write_cap_case cap_on_ihp -e 's/kit = "sky130A"/kit = "ihp-sg13g2"/'
write_cap_case cmim_on_sky130 -e 's/cap_mim_m3_1/cap_cmim/'
write_cap_case series_on_cap -e '/^\[devices.A\]$/a series = true'
write_case value_on_mos -e 's/^s = "S"$/s = "S"\nc_ff = 100/'

{ echo "# Written by make_description_cases.sh"; printf 'kit = "sky130A"\ndevice = "nfet_01v8_lvt\npattern = [ABBA\n'; } > garbled.toml
