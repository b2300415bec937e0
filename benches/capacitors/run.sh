#!/bin/sh
# Extracts both capacitor arrays on both kits and runs their C decks (ngspice AC
# at 1 MHz, typical capacitor section) on the extracted netlist and on our
# schematic, each in a folder of its own under OUT. Needs the cells built (make).
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${OUT:-/tmp/baytiler-caps}
export OMP_NUM_THREADS=1
mkdir -p "$out"
cd "$root"
for kit in sky130A ihp-sg13g2; do
    case $kit in
        sky130A) config=signoff/qfg_ota_sky130.toml
                 models=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
                 init=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit ;;
        *)       config=signoff/qfg_ota_ihp.toml
                 models=".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
                 init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit ;;
    esac
    for cell in cap_input cap_output; do
        signoff extract "$config" "$cell" > "$out/extract-$kit-$cell.log" 2>&1
        for netlist in extracted schematic; do
            dir=$out/$kit/$cell/$netlist
            mkdir -p "$dir"
            sed "1a $models" "benches/capacitors/${cell}_c.sp" > "$dir/${cell}_c.sp"
            cp "$init" "$dir/.spiceinit"
            if [ "$netlist" = extracted ]; then
                cp "build/extracted/$cell.spice" "$dir/"
            else
                cp "views/$kit/$cell.spice" "$dir/"
            fi
            (cd "$dir" && PDK=$kit ngspice -b "${cell}_c.sp" > run.log 2>&1)
            if grep -q -i -E '^error|^c_[a-z0-9_]* = *$' "$dir/run.log" || ! grep -q '^c_' "$dir/run.log"; then
                echo "run.sh: $dir/run.log has an error or an empty figure" >&2
                exit 1
            fi
            grep -E '^c_' "$dir/run.log" | sed "s/^/$kit $cell $netlist /"
        done
    done
done
