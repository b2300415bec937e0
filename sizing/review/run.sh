#!/bin/sh
set -eu
cd "$(dirname "$0")"
export OMP_NUM_THREADS=1
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export OUT="${OUT:-/tmp/baytiler-review}"

# CORNERS
corner() {
    case $1 in
        tt)      echo "tt 0.80 27" ;;
        tt_85)   echo "tt 0.80 85" ;;
        ss_cold) echo "ss 0.76 -40" ;;
        ff_hot)  echo "ff 0.84 85" ;;
        sf_cold) echo "sf 0.76 -40" ;;
        *) echo "unknown corner $1" >&2; exit 1 ;;
    esac
}

# ONE RUN
# The deck is copied with its model section, temperature and supply replaced,
# and run in a folder of its own outside the repository, beside a copy of the
# kit's .spiceinit.
run_one() {
    kit=$1 deck=$2 name=$3
    set -- $(corner "$name")
    process=$1 vdd=$2 temperature=$3
    run=$OUT/${kit}_${deck}_${name}
    mkdir -p "$run"
    sed -E -e "s/^(\.lib .* )(mos_)?(tt|ss|ff|sf|fs)$/\1\2$process/" \
        -e "s/^\.temp .*/.temp $temperature/" \
        -e "s/^\.param vdd = .*/.param vdd = $vdd/" \
        "$kit/$deck.spice" > "$run/deck.spice"
    if [ "$kit" = ihp ]; then
        export PDK=ihp-sg13g2
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
    else
        cp "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" "$run/.spiceinit"
    fi
    (cd "$run" && ngspice -b deck.spice > run.log 2>&1)
    grep -E '^[a-z0-9_]+ = ' "$run/run.log" > "$run.txt"
}

if [ "${1:-}" = one ]; then
    shift
    run_one "$@"
    exit
fi

# ALL RUNS, AT MOST THREE AT ONCE
mkdir -p "$OUT"
{
    for c in tt ss_cold ff_hot; do echo sky130 case1_output_diode $c; done
    for c in tt tt_85; do echo sky130 case2_bulk_pair_well $c; done
    echo sky130 case3_output_corner tt
    for c in tt ss_cold sf_cold; do echo sky130 case4_vb1_replica $c; done
    for c in tt ss_cold ff_hot; do echo ihp case1_output_diode $c; done
    for c in tt tt_85; do echo ihp case2_bulk_pair_well $c; done
    for c in tt ss_cold sf_cold; do echo ihp case4_vb1_replica $c; done
} | xargs -P 3 -L 1 sh ./run.sh one

for f in "$OUT"/*.txt; do
    echo "== $(basename "$f" .txt)"
    cat "$f"
done
