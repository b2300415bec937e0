#!/bin/sh
# Runs fg_ac.sp on our schematic views of cap_input, input_pair and pseudo_res
# at the typical corner, 27 and 85 C, on both kits, each in a folder of its own
# under OUT. On ihp-sg13g2 abstol is 1e-15 A, because the operating point of
# the PSP devices does not converge at 1e-18 A and the transient fallback
# leaves the floating gates where the ramp put them.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${OUT:-/tmp/baytiler-qfg}
export OMP_NUM_THREADS=1
cd "$root"
for kit in sky130A ihp-sg13g2; do
    case $kit in
        sky130A) models=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\\
.option abstol=1e-18"
                 init=$PDK_ROOT/sky130A/libs.tech/ngspice/spinit ;;
        *)       models=".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\\
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\\
.option abstol=1e-15"
                 init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit ;;
    esac
    for temp in 27 85; do
        dir=$out/$kit/$temp
        mkdir -p "$dir"
        sed "1a $models\\
.temp $temp" benches/qfg/fg_ac.sp > "$dir/fg_ac.sp"
        cp "$init" "$dir/.spiceinit"
        for cell in cap_input input_pair pseudo_res; do
            cp "views/$kit/$cell.spice" "$dir/"
        done
        (cd "$dir" && PDK=$kit ngspice -b fg_ac.sp > run.log 2>&1)
        if grep -q -i -E '^error|= *$|failed' "$dir/run.log" || [ "$(grep -c -E '^(att|f_hp_hz|v_fg1) = ' "$dir/run.log")" != 3 ]; then
            echo "run.sh: $dir/run.log has an error or a missing figure" >&2
            exit 1
        fi
        grep -E '^(att|f_hp_hz|v_fg1) = ' "$dir/run.log" | sed "s/^/$kit $temp C /"
    done
done
