#!/bin/sh
# The OTA's schematic view left to settle: the op bench's circuit at tt,
# simulated for 20 s from ngspice's own operating point, which on ihp-sg13g2
# is found only by its transient fallback. Prints the floating gates, their
# bias ends and the outputs at 0.1, 2 and 20 s.
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
kit=${1:-ihp-sg13g2}
out=/tmp/baytiler-settle/$kit

. "$root/sizing/kit_env.sh"

rm -rf "$out"
mkdir -p "$out"
cp "$spiceinit" "$out/.spiceinit"

# DECK
# The op bench's sources and loads, with SNP and SNN on the outputs.
nodes="fg1 vb1 fg3 vb3 fg7 vb7 fg9 vb9p fg10 vb9n vo1"
{
    echo "OTA settling from ngspice's operating point, tt, 0.8 V, 27 C"
    echo ".lib $library $(section tt)"
    case $kit in
        ihp-sg13g2) echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ" ;;
    esac
    echo ".temp 27"
    echo ".include $root/views/$kit/qfg_ota.spice"
    echo ".option gmin=1e-18 abstol=1e-15"
    echo "vdd vdd 0 0.8"
    echo "vcm vcm 0 0.4"
    echo "ib vdd ibias 3u"
    echo "vinp inp 0 0.4"
    echo "vinn inn 0 0.4"
    echo "xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota"
    echo "cl1 outp 0 2p"
    echo "cl2 outn 0 2p"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 10m 20 0 50m"
    for t in 0.1 2 20; do
        for node in $nodes; do
            echo "meas tran ${node}_at_$t find v(xdut.$node) at=$t"
        done
        echo "meas tran outp_at_$t find v(outp) at=$t"
        echo "meas tran outn_at_$t find v(outn) at=$t"
    done
    echo ".endc"
    echo ".end"
} > "$out/settle.sp"

(cd "$out" && PDK=$kit ngspice -b settle.sp > settle.log 2>&1)
grep -E "_at_[0-9.]+ +=" "$out/settle.log" | tee "$out/results.txt"
