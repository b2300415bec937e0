#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
benches=$root/benches/primitives
out=/tmp/baytiler-prim
cells="mirror_n mirror_p bulk_pair"
kits="sky130A ihp-sg13g2"
: "${PDK_ROOT:=/opt/pdk}"
OMP_NUM_THREADS=1
export PDK_ROOT OMP_NUM_THREADS

# EXTRACTION
# Both configurations write the same build/extracted paths, so each kit's
# netlists are copied out before the other kit is extracted.
cd "$root"
for kit in $kits; do
    case $kit in
        sky130A) config=signoff/qfg_ota_sky130.toml ;;
        ihp-sg13g2) config=signoff/qfg_ota_ihp.toml ;;
    esac
    signoff extract "$config" $cells
    mkdir -p "$out/$kit/extracted"
    for cell in $cells; do
        cp "build/extracted/$cell.spice" "$out/$kit/extracted/$cell.spice"
    done
done

# RUN FOLDERS
prepare() {
    kit=$1 deck=$2 view=$3
    dir=$out/$kit/${deck}_$view
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$benches/$deck.sp" "$dir/"
    if [ "$view" = extracted ]; then
        cp "$out/$kit/extracted/$deck.spice" "$dir/"
    else
        cp "$root/views/$kit/$deck.spice" "$dir/"
    fi
    case $kit in
        sky130A)
            cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$dir/.spiceinit"
            echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" > "$dir/models.spice"
            ;;
        ihp-sg13g2)
            cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
            echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" > "$dir/models.spice"
            ;;
    esac
}

simulate() {
    (
        cd "$1"
        status=0
        PDK=$2 ngspice -b "$3.sp" > run.log 2>&1 || status=$?
        echo "$status" > status
    )
}

# SIMULATION, THREE AT A TIME
running=0
for kit in $kits; do
    for deck in $cells; do
        for view in extracted schematic; do
            prepare "$kit" "$deck" "$view"
            simulate "$out/$kit/${deck}_$view" "$kit" "$deck" &
            running=$((running + 1))
            if [ "$running" -ge 3 ]; then
                wait
                running=0
            fi
        done
    done
done
wait

# RESULTS
failed=0
: > "$out/results.txt"
for kit in $kits; do
    for deck in $cells; do
        for view in extracted schematic; do
            dir=$out/$kit/${deck}_$view
            if [ "$(cat "$dir/status")" != 0 ] || grep -qi 'error' "$dir/run.log"; then
                echo "FAIL $kit ${deck}_$view (see $dir/run.log)"
                failed=1
            fi
            grep -E '^[a-z0-9_]+ *= ' "$dir/run.log" | sed -E "s/ +=  */ = /; s|^|$kit ${deck}_$view |" >> "$out/results.txt"
        done
    done
done
echo "results in $out/results.txt"
exit "$failed"
