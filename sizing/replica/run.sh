#!/bin/sh
# The VB1 replica alone: rep_m1 on tail_res from the committed views of one
# kit, fed 1.5 uA, at every corner of the locked limits. Prints VB1 and NR.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${1:-ihp-sg13g2}
out=/tmp/baytiler-replica/$kit

. "$root/sizing/kit_env.sh"

rm -rf "$out"
mkdir -p "$out"
cp "$spiceinit" "$out/.spiceinit"
echo "corner vb1_v nr_v" > "$out/results.txt"

# CORNERS
# name, process, temperature, as in signoff/*.limits.toml
for corner in "tt tt 27" "ss_cold ss -40" "ss_hot ss 85" "ff_hot ff 85" "ff_cold ff -40" \
              "sf_cold sf -40" "fs_cold fs -40"; do
    set -- $corner
    cat > "$out/$1.sp" <<DECK
VB1 replica alone at $1
.lib $library $(section "$2")
.temp $3
.include $root/views/$kit/rep_m1.spice
.include $root/views/$kit/tail_res.spice
ifeed 0 vb1 1.5u
xrep vb1 nr 0 rep_m1
xtail nr vb1 0 tail_res
.control
set num_threads=1
op
echo "$1 \$&v(vb1) \$&v(nr)"
.endc
.end
DECK
    (cd "$out" && PDK=$kit ngspice -b "$1.sp" > "$1.log" 2>&1)
    grep "^$1 " "$out/$1.log" >> "$out/results.txt"
done
cat "$out/results.txt"
