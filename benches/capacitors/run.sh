#!/bin/sh
# Extracts cap_input on sky130A and runs the C deck on the extracted netlist
# and on our schematic, each in a folder of its own under OUT.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${OUT:-/tmp/baytiler-caps}
export OMP_NUM_THREADS=1
mkdir -p "$out"
cd "$root"
signoff extract signoff/qfg_ota_sky130.toml cap_input > "$out/extract.log" 2>&1
for netlist in extracted schematic; do
    dir=$out/$netlist
    mkdir -p "$dir"
    cp benches/capacitors/cap_input_c.sp "$dir/"
    cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$dir/.spiceinit"
    if [ "$netlist" = extracted ]; then
        cp build/extracted/cap_input.spice "$dir/"
    else
        cp views/sky130A/cap_input.spice "$dir/"
    fi
    (cd "$dir" && ngspice -b cap_input_c.sp > run.log 2>&1)
    grep -E '^c_' "$dir/run.log" | sed "s/^/$netlist /"
done
