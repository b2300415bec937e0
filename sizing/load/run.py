#!/usr/bin/env python3
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = pathlib.Path(os.environ.get("OUT", "/tmp/baytiler-load"))

BOUND_V = 0.56  # VSG5 + 0.2 V at or below 0.76 V
CURRENTS_UA = (1.0, 2.0, 3.6, 6.0)
COLD = ("ss_cold", "sf_cold")

# CORNERS
CORNERS = {
    "tt": ("tt", 0.80, 27),
    "ss_cold": ("ss", 0.76, -40),
    "sf_cold": ("sf", 0.76, -40),
}

# KITS
KITS = {
    "sky130": {
        "name": "sky130A",
        "spiceinit": PDK_ROOT / "sky130A/libs.tech/ngspice/spinit",
        "finger_um": 8.0,
        "lengths": ("035", "050", "100"),
        "max_width_um": 200.0,
        "chosen": ("035", 8),  # L tag and fingers of the drawn M5
    },
    "ihp": {
        "name": "ihp-sg13g2",
        "spiceinit": PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "finger_um": 5.0,
        "lengths": ("013", "030", "050", "100"),
        "max_width_um": 100.0,
        "chosen": ("050", 4),  # L tag and fingers of the drawn M5
    },
}

UNITS = 4  # units a device


def length_um(tag):
    return int(tag) / 100


# ONE RUN
# The deck is copied with its model section, temperature and supply replaced
# and run in a folder of its own beside a copy of the kit's .spiceinit.
def run_one(kit, deck, corner):
    process, vdd, temperature = CORNERS[corner]
    run = OUT / f"{kit}_{deck}_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    text = (HERE / kit / f"{deck}.spice").read_text()
    text = re.sub(r"(?m)^(\.lib .* )(mos_)?(tt|ss|ff|sf|fs)$", rf"\g<1>\g<2>{process}", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    text = re.sub(r"(?m)^\.param vdd = .*$", f".param vdd = {vdd:.2f}", text)
    (run / "deck.spice").write_text(text)
    shutil.copy(KITS[kit]["spiceinit"], run / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT))
    if kit == "ihp":
        env["PDK"] = "ihp-sg13g2"
    with open(run / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, env=env,
                       stdout=log, stderr=subprocess.STDOUT, check=True)
    return run


# SWEEP TABLES
# wrdata writes the sweep value before every vector, so the vectors sit in
# the odd columns: VSG, then diode current and shifted-drain current per L.
def read_sweep(run, lengths):
    rows = [list(map(float, line.split())) for line in (run / "sweep.txt").read_text().splitlines() if line.strip()]
    vsg = [row[1] for row in rows]
    curves = {}
    for k, tag in enumerate(lengths):
        diode = [row[3 + 4 * k] for row in rows]
        shifted = [row[5 + 4 * k] for row in rows]
        curves[tag] = (vsg, diode, shifted)
    return curves


def vsg_at(curve, current):
    vsg, diode, _ = curve
    target = math.log(current)
    for k in range(1, len(vsg)):
        if diode[k] >= current:
            a, b = math.log(diode[k - 1]), math.log(diode[k])
            return vsg[k - 1] + (target - a) / (b - a) * (vsg[k] - vsg[k - 1])
    return math.nan


def current_at(curve, voltage):
    vsg, diode, _ = curve
    for k in range(1, len(vsg)):
        if vsg[k] >= voltage:
            a, b = math.log(diode[k - 1]), math.log(diode[k])
            return math.exp(a + (voltage - vsg[k - 1]) / (vsg[k] - vsg[k - 1]) * (b - a))
    return math.nan


# Small-signal figures at a finger current: the diode slope is gm + gds, and
# gds comes from the copy whose drain sits 10 mV lower.
def small_signal(curve, current):
    vsg, diode, shifted = curve
    for k in range(1, len(vsg) - 1):
        if diode[k] >= current:
            slope = (diode[k + 1] - diode[k - 1]) / (vsg[k + 1] - vsg[k - 1])
            gds = (shifted[k] - diode[k]) / 0.010
            return slope - gds, gds, diode[k]
    return math.nan, math.nan, math.nan


def gm_over_id(curve, current):
    gm, _, drain = small_signal(curve, current)
    return gm / drain


def gm_over_gds(curve, current):
    gm, gds, _ = small_signal(curve, current)
    return gm / gds


def fingers_for(kit):
    finger = KITS[kit]["finger_um"]
    top = int(KITS[kit]["max_width_um"] // (finger * UNITS))
    return [UNITS * k for k in range(1, top + 1)]


def report(kit, sweeps):
    spec = KITS[kit]
    finger = spec["finger_um"]
    lines = []

    # VSG GRID
    lines.append(f"### {spec['name']}, VSG in mV at tt / ss_cold / sf_cold (deck {kit}/sweep.spice)")
    lines.append("")
    lines.append("| L (um) | W (um) | " + " | ".join(f"{i:g} uA" for i in CURRENTS_UA) + " |")
    lines.append("|---|---|" + "---|" * len(CURRENTS_UA))
    for tag in spec["lengths"]:
        for n in fingers_for(kit):
            cells = []
            for i in CURRENTS_UA:
                values = [1e3 * vsg_at(sweeps[c][tag], i * 1e-6 / n) for c in CORNERS]
                mark = "" if max(values[1:]) <= 1e3 * BOUND_V else " x"
                cells.append(" / ".join(f"{v:.0f}" for v in values) + mark)
            lines.append(f"| {length_um(tag):g} | {n * finger:g} | " + " | ".join(cells) + " |")
    lines.append("")

    # CURRENT AT THE BOUND
    lines.append(f"### {spec['name']}, per-finger current at VSG = {1e3 * BOUND_V:.0f} mV and largest I5 (deck {kit}/sweep.spice)")
    lines.append("")
    lines.append("| L (um) | tt (nA) | ss_cold (nA) | sf_cold (nA) | W for 1 uA | W for 6 uA | I5 at W = " f"{fingers_for(kit)[-1] * finger:g} um |")
    lines.append("|---|---|---|---|---|---|---|")
    best = {}
    for tag in spec["lengths"]:
        at_bound = {c: current_at(sweeps[c][tag], BOUND_V) for c in CORNERS}
        worst = min(at_bound[c] for c in COLD)
        top = fingers_for(kit)[-1]
        best[tag] = worst
        lines.append(
            f"| {length_um(tag):g} | {1e9 * at_bound['tt']:.0f} | {1e9 * at_bound['ss_cold']:.0f} | "
            f"{1e9 * at_bound['sf_cold']:.0f} | {1e-6 / worst * finger:.1f} um | "
            f"{6e-6 / worst * finger:.0f} um | {1e6 * worst * top:.2f} uA |")
    lines.append("")

    # LEAST AREA PER CURRENT
    lines.append(f"### {spec['name']}, least drawable M5 meeting the bound at ss_cold and sf_cold (deck {kit}/sweep.spice)")
    lines.append("")
    lines.append("| I5 | L (um) | W (um) | unit W/L (um), fingers | W*L (um2) | VSG ss / sf (mV) | gm/ID tt / ss / sf (1/V) |")
    lines.append("|---|---|---|---|---|---|---|")
    for i in CURRENTS_UA:
        choices = []
        for tag in spec["lengths"]:
            for n in fingers_for(kit):
                if i * 1e-6 / n <= best[tag]:
                    choices.append((n * finger * length_um(tag), tag, n))
                    break
        if not choices:
            lines.append(f"| {i:g} uA | none within {spec['max_width_um']:g} um | | | | | |")
            continue
        area, tag, n = min(choices)
        per = i * 1e-6 / n
        vsg = [1e3 * vsg_at(sweeps[c][tag], per) for c in COLD]
        gmid = [gm_over_id(sweeps[c][tag], per) for c in CORNERS]
        lines.append(
            f"| {i:g} uA | {length_um(tag):g} | {n * finger:g} | {n // UNITS * finger:g} / {length_um(tag):g}, "
            f"{n // UNITS} x {finger:g} | {area:.0f} | {vsg[0]:.0f} / {vsg[1]:.0f} | "
            + " / ".join(f"{g:.1f}" for g in gmid) + " |")
    lines.append("")

    # CHOSEN DEVICE
    tag, n = spec["chosen"]
    lines.append(f"### {spec['name']}, chosen M5 of {n * finger:g} um / {length_um(tag):g} um (deck {kit}/sweep.spice)")
    lines.append("")
    lines.append("| I5 | VSG tt / ss / sf (mV) | gm/ID tt / ss / sf (1/V) | gm tt (uS) |")
    lines.append("|---|---|---|---|")
    for i in CURRENTS_UA:
        per = i * 1e-6 / n
        vsg = [1e3 * vsg_at(sweeps[c][tag], per) for c in CORNERS]
        gmid = [gm_over_id(sweeps[c][tag], per) for c in CORNERS]
        lines.append(f"| {i:g} uA | " + " / ".join(f"{v:.0f}" for v in vsg) + " | "
                     + " / ".join(f"{g:.1f}" for g in gmid) + f" | {gmid[0] * i:.0f} |")
    plateau = [gm_over_id(sweeps[c][tag], 1e-9) for c in CORNERS]
    lines.append("| weak-inversion plateau (1 nA a finger) | | " + " / ".join(f"{g:.1f}" for g in plateau) + " | |")
    lines.append("")

    # A DEVICE OF ANOTHER L ON THE SAME VSG
    # M9 takes its gate from VO1, so its current follows M5 only at equal L.
    lines.append(f"### {spec['name']}, current of a finger of another L at the chosen M5's VSG for 6 uA, over the current of a chosen finger (deck {kit}/sweep.spice)")
    lines.append("")
    lines.append("| L (um) | tt | ss_cold | sf_cold | gm/gds at this finger current, tt / ss / sf |")
    lines.append("|---|---|---|---|---|")
    per = 6e-6 / n
    for other in spec["lengths"]:
        ratios = [current_at(sweeps[c][other], vsg_at(sweeps[c][tag], per)) / per for c in CORNERS]
        gains = [gm_over_gds(sweeps[c][other], per) for c in CORNERS]
        lines.append(f"| {length_um(other):g} | " + " | ".join(f"{r:.3g}" for r in ratios) + " | "
                     + " / ".join(f"{g:.0f}" for g in gains) + " |")
    lines.append("")
    return "\n".join(lines)


# CHECK DECKS
def print_check(run):
    for line in (run / "run.log").read_text().splitlines():
        if re.match(r"^[a-z0-9_]+ = ", line):
            print(f"{run.name}: {line}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(kit, "sweep", c) for kit in KITS for c in CORNERS]
    jobs += [(kit, "check", c) for kit in KITS for c in CORNERS if (HERE / kit / "check.spice").exists()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: run_one(*job), jobs)))

    text = []
    for kit in KITS:
        sweeps = {c: read_sweep(runs[(kit, "sweep", c)], KITS[kit]["lengths"]) for c in CORNERS}
        text.append(report(kit, sweeps))
    (OUT / "summary.md").write_text("\n".join(text))
    print("\n".join(text))

    for job, run in runs.items():
        if job[1] == "check":
            print_check(run)


if __name__ == "__main__":
    sys.exit(main())
