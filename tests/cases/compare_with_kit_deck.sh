#!/bin/sh
# Runs the kit's own ihp-sg13g2 DRC deck on a few rule cases and prints which of
# LU.b, M1.e and TM2.bR it reports, beside what our checks say. Not part of make
# test, because each deck run takes about half a minute.
set -u
here=$(cd "$(dirname "$0")" && pwd)
out=${OUT:-/tmp/baytiler-kit-deck}
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
mkdir -p "$out"
python3 "$here/make_rule_cases.py" "$out/cases"
for case in lu_within lu_beyond lu_all_beyond m1e_space_under_wide_first m1e_space_at_wide_first \
            m1e_run_at_wide_last tm2_space_under_wide_first; do
    python3 "$deck" --path="$out/cases/$case.gds" --run_dir="$out/$case" --no_density --mp=1 > "$out/$case.log" 2>&1
    reported=$(cat "$out/$case"/*.lyrdb | grep -oE "<category>'(LU.b|M1.e|TM2.bR)'</category>" | sed -E "s/.*'(.*)'.*/\1/" | sort -u | tr '\n' ' ')
    ours=$(cd "$here/../.." && python3 -m baytiler check "$out/cases/$case.gds" --kit ihp-sg13g2 \
           --only latchup --only wide_metal | grep -v "cannot run" | cut -d' ' -f1,2 | tr '\n' ' ' || true)
    echo "$case: kit deck reports [${reported}] ours: $ours"
done
