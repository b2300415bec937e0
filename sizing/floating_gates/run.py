#!/usr/bin/env python3
"""The OTA's floating gates on ihp-sg13g2 against the bias ends of their
pseudo-resistors, at every corner of the locked limits: the op bench's circuit
on the committed schematic view, run by ngspice under OUT, one thread a run.
Prints a table of the offsets, the gate and capacitor currents where the
operating point is found directly, and the output stage's current."""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = pathlib.Path(os.environ.get("OUT", "/tmp/baytiler-floating-gates"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

# CORNERS
# Read from the locked limits: section, supply, temperature, MIM section
# (cap_typ where a corner names no cap).
def _corners():
    with open(REPO / "signoff/qfg_ota_ihp.limits.toml", "rb") as f:
        limits = tomllib.load(f)
    return {c["name"]: (c["process"], c["vdd"], c["temp"], "cap_" + c.get("cap", "typ"))
            for c in limits["corner"]}


CORNERS = _corners()

# Each floating gate with the bias end of its pseudo-resistor.
PAIRS = (("fg1", "vb1"), ("fg3", "vb3"), ("fg7", "vb7"), ("fg9", "vb9p"))

# 0 V sources split FG1 and FG9 into their gate, capacitor and pseudo-resistor
# sides, so that the currents into each side can be read. They change ngspice's
# path to the operating point, so the voltages come from a run without them,
# and the currents are given only where the probed run needs no fallback.
PROBES = {
    "Xin VO1 FG1 ": ("FG1", "g1", "FG1G"),
    "Xcin FG1 ": ("FG1", "c1", "FG1C"),
    "Xpr1 FG1 ": ("FG1", "r1", "FG1R"),
    "Xop OUTP FG9 ": ("FG9", "g9", "FG9G"),
    "Xcout ": ("FG9", "c9", "FG9C"),
    "Xpr9p FG9 VDD FG9 ": ("FG9", "r9", "FG9R"),
}

# Sources in the supply pins of out_p and out_n read the output stage's current.
# Every run has them.
SUPPLIES = {
    "Xop ": ("VDD", "op", "VDDOP"),
    "Xon ": ("VSS", "on", "VSSON"),
}


def netlist(probed):
    lines = []
    probes = PROBES if probed else {}
    for line in (REPO / "views/ihp-sg13g2/qfg_ota.spice").read_text().splitlines():
        for table in (probes, SUPPLIES):
            for start, (net, source, side) in table.items():
                if line.startswith(start):
                    words = line.split()
                    line = " ".join([words[0]] + [side if w == net else w for w in words[1:]])
                    lines.append(f"V{source} {net} {side} 0" if net != "VSS" else f"V{source} {side} {net} 0")
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(corner, probed):
    section, vdd, temp, cap = CORNERS[corner]
    nodes = [node for pair in PAIRS for node in pair]
    prints = [f'echo "{node} $&v(xdut.{node})"' for node in nodes]
    if probed:
        prints += [f'echo "i_{source} $&i(v.xdut.v{source})"' for _, source, _ in PROBES.values()]
    prints += [f'echo "i_{source} $&i(v.xdut.v{source})"' for _, source, _ in SUPPLIES.values()]
    prints += ['echo "outp $&v(outp)"', 'echo "outn $&v(outn)"']
    return "\n".join([
        f"OTA floating gates at {corner}, the op bench's circuit",
        f".lib {MODELS}/cornerMOSlv.lib mos_{section}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".include qfg_ota.spice",
        ".option gmin=1e-18 abstol=1e-15",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 {vdd/2}",
        "ib vdd ibias 3u",
        "vinp inp 0 {vdd/2}",
        "vinn inn 0 {vdd/2}",
        "xdut inp inn outp outn outp outn vcm ibias vdd 0 qfg_ota",
        "cl1 outp 0 2p",
        "cl2 outn 0 2p",
        ".nodeset v(xdut.fg1)=0.6 v(xdut.fg2)=0.6 v(xdut.fg3)=0.4 v(xdut.fg4)=0.4 v(xdut.fg7)=0.5 v(xdut.fg8)=0.5",
        "+ v(xdut.fg9)=0.3 v(xdut.fg10)=0.3 v(outp)={vdd/2} v(outn)={vdd/2}",
        ".control",
        "set num_threads=1",
        "op",
        *prints,
        ".endc",
        ".end",
    ]) + "\n"


def run(corner, probed):
    folder = OUT / corner / ("probed" if probed else "plain")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "qfg_ota.spice").write_text(netlist(probed))
    (folder / "op.sp").write_text(deck(corner, probed))
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    values = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) ([-+\d.eE]+)$", log)}
    values["fallback"] = "Transient op started" in log
    return values


def main():
    print("| corner | operating point | " + " | ".join(f"{f} - {v} (mV)" for f, v in PAIRS)
          + " | into M1's gates (pA) | into FG1's capacitors (pA) | out of M9's gates (pA) | OUTP (V) |"
          + " M9 and M10 (uA) | M7 and M8 (uA) |")
    print("|---" * (len(PAIRS) + 8) + "|")
    for corner in CORNERS:
        v = run(corner, probed=False)
        shifts = " | ".join(f"{1000 * (v[f] - v[b]):+.0f}" for f, b in PAIRS)
        found = "transient fallback" if v["fallback"] else "direct"
        probe = run(corner, probed=True)
        if probe["fallback"]:
            currents = "fallback | fallback | fallback"
        else:
            currents = f"{probe['i_g1'] * 1e12:.3g} | {probe['i_c1'] * 1e12:.3g} | {-probe['i_g9'] * 1e12:.3g}"
        print(f"| {corner} | {found} | {shifts} | {currents} | {v['outp']:.3f} | {v['i_op'] * 1e6:.2f} | "
              f"{v['i_on'] * 1e6:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
