#!/usr/bin/env python3
import concurrent.futures
import functools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = pathlib.Path(os.environ.get("OUT", "/tmp/baytiler-bias-element"))
WORKERS = 5  # ngspice processes at once, one thread each

CORNERS = (("tt", -40), ("tt", 27), ("tt", 85), ("ss", -40), ("ss", 27), ("ss", 85),
           ("ff", -40), ("ff", 27), ("ff", 85), ("sf", -40), ("fs", -40))
SUPPLY = {"tt": 0.80, "ss": 0.76, "sf": 0.76, "fs": 0.76, "ff": 0.84}
QFG_ROLES = ("m1", "m3", "m7", "m9")


def half_decades(low, high):
    values = [float(f"{m}e{e}") for e in range(-18, 0) for m in (1, 3)]
    return tuple(v for v in values if low * 0.999 < v < high * 1.001)


ELEMENT_CURRENTS = half_decades(1e-15, 3e-9)
ELEMENT_SERIES = (1, 2, 4, 8)
BIAS_ENDS = {"n": (0.0, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7), "p": (0.5,)}
STEP = 1e-3  # FG above VB in the second operating point

MIRROR_CURRENTS = half_decades(1e-15, 1e-6)
MIRROR_SERIES = (1, 2, 4, 8, 16)
DRAINS = (0.1, 0.3)  # output drain from its rail

GATE_W = 10.0
GATE_VOLTAGES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)  # |VGS|
GATE_DRAIN = 0.3  # |VDS|

# KITS
# Model names, units and the source-drain length come from the kit tables
# that the netlister reads, so every unit here carries the diffusions of the
# views.
KITS = {
    "sky130": {
        "name": "sky130A",
        "spiceinit": PDK_ROOT / "sky130A/libs.tech/ngspice/spinit",
        "section": "{}",
        "env": {},
        "devices": {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt"},
        "unit_w": 0.42,
        "lengths": (10, 20),
    },
    "ihp": {
        "name": "ihp-sg13g2",
        "spiceinit": PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "section": "mos_{}",
        "env": {"PDK": "ihp-sg13g2"},
        "devices": {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"},
        "unit_w": 0.3,
        "lengths": (10, 20, 40),
    },
}

CONVERGENCE = re.compile(r"simulation\(s\) aborted|could not be simulated|Too many iterations")
LOG_ERROR = re.compile(r"(?i)fatal|no such vector|could not find|unknown (model|subckt)|error on line|Transient op")


class RunFailed(Exception):
    pass


RUNS = []  # (table, folder, seconds) of every ngspice run


@functools.cache
def kit_table(kit):
    with open(REPO / "baytiler" / "kits" / f"{KITS[kit]['name']}.toml", "rb") as source:
        return tomllib.load(source)


@functools.cache
def gate_lengths(kit):
    with open(HERE.parent / "plan.toml", "rb") as source:
        roles = tomllib.load(source)["kits"][KITS[kit]["name"]]["roles"]
    return tuple(sorted({roles[role]["l"] for role in QFG_ROLES}))


def sd_length(kit):
    return kit_table(kit)["rules"]["sd_length"] / 1000


# NETLISTS
# One line a unit in the form of the netlister, with its own drain and
# source diffusions of the unit W by the kit's source-drain length.
def unit(kit, kind, name, nets, w, l):
    table = kit_table(kit)
    model = table["devices"][KITS[kit]["devices"][kind]]["model"]
    length, area_unit = table["spice_length_unit"], table["spice_area_unit"]
    sd = sd_length(kit)
    a, p = f"{w * sd:.6g}{area_unit}", f"{2 * (w + sd):.6g}{length}"
    return f"{name} {nets} {model} w={w:g}{length} l={l:g}{length} ad={a} as={a} pd={p} ps={p}"


def element_name(key):
    index, n = key
    return f"i{index:02d}n{n}"


def mirror_name(key):
    index, n = key
    return f"i{index:02d}n{n:02d}"


def gate_name(kind, length):
    return f"{kind}{round(length * 100):03d}"


# One circuit: a diode unit on g fed by its ideal current, then N units in series on g from the
# reference node to the top node. The pMOS diode sinks its current to the reference node and the
# nMOS one draws it from there; both sources are ideal, so the far end does not matter.
def stacked(kit, kind, length, c, current, count, body, names, probe, top):
    w = KITS[kit]["unit_w"]
    diode, stack = names
    nodes = ["0"] + [f"m{k}_{c}" for k in range(1, count)] + [f"{top}_{c}"]
    lines = [f"* I_UNIT = {current:g} A, N = {count}",
             f"ir_{c} 0 g_{c} {current:g}" if kind == "n" else f"ir_{c} g_{c} 0 {current:g}",
             unit(kit, kind, f"{diode}_{c}", f"g_{c} g_{c} 0 {body}", w, length), probe]
    return lines + [unit(kit, kind, f"{stack}{k + 1}_{c}", f"{nodes[k + 1]} g_{c} {nodes[k]} {body}", w, length)
                    for k in range(count)]


def element_circuits(kit, kind, length, keys):
    body = "vss" if kind == "n" else "0"
    lines = []
    for key in keys:
        c = element_name(key)
        lines += stacked(kit, kind, length, c, ELEMENT_CURRENTS[key[0]], key[1], body, ("xr", "xe"),
                         f"vf_{c} fgref fg_{c} 0", "fg")
    return lines


def mirror_circuits(kit, kind, length, keys):
    lines = []
    for key in keys:
        c = mirror_name(key)
        probe = f"vo_{c} dn o_{c} 0" if kind == "n" else f"vo_{c} o_{c} dp 0"
        lines += stacked(kit, kind, length, c, MIRROR_CURRENTS[key[0]], key[1], "0", ("xd", "xo"), probe, "o")
    return lines


def gate_circuits(kit):
    lines = []
    for kind in ("n", "p"):
        for length in gate_lengths(kit):
            c = gate_name(kind, length)
            lines.append(f"vg_{c} g{kind} gx_{c} 0")
            lines.append(unit(kit, kind, f"x_{c}", f"d{kind} gx_{c} 0 0", GATE_W, length))
    return lines


# ONE RUN
# The deck is copied with its title, model section, temperature and
# parameters replaced and run in a folder of its own beside a copy of the
# kit's .spiceinit and the typed-out circuits.
def deck_text(job):
    table, kit, kind, length, corner, temp, vb = job
    deck = {"elements": "element", "mirrors": "mirror", "gates": "gate"}[table]
    lines = (HERE / kit / f"{deck}.spice").read_text().splitlines()
    lines[0] = f"Generated by sizing/bias_element/run.py from {kit}/{deck}.spice: {lines[0]}"
    text = "\n".join(lines) + "\n"
    section = KITS[kit]["section"].format(corner)
    replacements = [
        (r"(?m)^\.lib /opt/pdk/(\S+) \S+$", lambda found: f".lib {PDK_ROOT}/{found.group(1)} {section}"),
        (r"(?m)^\.temp .*$", lambda _: f".temp {temp}"),
    ]
    if table == "elements":
        replacements += [(r"(?m)^\.param vb = .*$", lambda _: f".param vb = {vb}"),
                         (r"(?m)^alter vstep dc = .*$", lambda _: f"alter vstep dc = {STEP:g}")]
    if table == "mirrors":
        replacements += [(r"(?m)^\.param drain = .*$", lambda _: f".param drain = {DRAINS[0]}"),
                         (r"(?m)^alter vdrain dc = .*$", lambda _: f"alter vdrain dc = {DRAINS[1]}")]
    if table == "gates":
        replacements += [(r"(?m)^\.param drain = .*$", lambda _: f".param drain = {GATE_DRAIN}"),
                         (r"(?m)^dc vgate .*$",
                          lambda _: f"dc vgate {GATE_VOLTAGES[0]} {GATE_VOLTAGES[-1]} {GATE_VOLTAGES[1] - GATE_VOLTAGES[0]:.3g}")]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise RunFailed(f"{kit}/{deck}.spice: {count} lines match {pattern}")
    return text


def folder(job, part):
    table, kit, kind, length, corner, temp, vb = job
    name = KITS[kit]["name"]
    if table == "gates":
        return OUT / table / f"{name}_{corner}_{temp}"
    tail = f"_vb{vb}" if table == "elements" else ""
    return OUT / table / f"{name}_{kind}_l{length}_{corner}_{temp}{tail}{part}"


def run_deck(job, circuits, part, outputs):
    table, kit = job[:2]
    run = folder(job, part)
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.spice").write_text(deck_text(job))
    (run / "circuits.spice").write_text("\n".join(circuits) + "\n")
    shutil.copy(KITS[kit]["spiceinit"], run / ".spiceinit")
    for output in outputs:
        (run / output).unlink(missing_ok=True)

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), **KITS[kit]["env"])
    start = time.monotonic()
    with open(run / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, env=env,
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    RUNS.append((table, run, time.monotonic() - start))
    text = (run / "run.log").read_text()
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise RunFailed(f"{run}: ngspice reported '{errors[0]}'")
    plots = {output: read_raw(run / output) if (run / output).exists() else None for output in outputs}
    if any(plot is None for plot in plots.values()) and not CONVERGENCE.search(text):
        raise RunFailed(f"{run}: an output is missing and the log names no failed operating point")
    return plots


# ASCII RAWFILE
# Each point is its index followed by one value a variable, one a line.
def read_raw(path):
    lines = path.read_text().splitlines()
    head = {}
    k = 0
    while not lines[k].startswith("Variables:"):
        key, _, value = lines[k].partition(":")
        head[key] = value.strip()
        k += 1
    count, points = int(head["No. Variables"]), int(head["No. Points"])
    names = [lines[k + 1 + j].split()[1] for j in range(count)]
    tokens = " ".join(lines[k + count + 2:]).split()
    if lines[k + count + 1].strip() != "Values:" or len(tokens) != points * (count + 1):
        raise RunFailed(f"{path} is not a whole ASCII rawfile")
    columns = {name: [] for name in names}
    for p in range(points):
        chunk = tokens[p * (count + 1):(p + 1) * (count + 1)]
        for name, value in zip(names, chunk[1:]):
            columns[name].append(float(value))
    return columns


# SPLITTING
# An operating point that fails takes every circuit of its deck with it. The
# deck is then run again a current at a time, and a failing current a circuit
# at a time, so that only the circuits that fail on their own are recorded
# as not converged.
def solve(job, keys, part=""):
    table = job[0]
    make, name, outputs = {
        "elements": (element_circuits, element_name, ("zero.raw", "step.raw")),
        "mirrors": (mirror_circuits, mirror_name, ("low.raw", "high.raw")),
    }[table]
    plots = run_deck(job, make(job[1], job[2], job[3], keys), part, outputs)
    if all(plot is not None for plot in plots.values()) or len(keys) == 1:
        return {key: plots for key in keys}

    currents = sorted({key[0] for key in keys})
    if len(currents) > 1:
        groups = [[key for key in keys if key[0] == index] for index in currents]
        parts = [f"_i{index:02d}" for index in currents]
    else:
        groups = [[key] for key in keys]
        parts = [f"_{name(key)}" for key in keys]
    found = {}
    for group, tail in zip(groups, parts):
        found.update(solve(job, group, part + tail))
    return found


# TABLE ROWS
def number(x, digits=5):
    return "nan" if x is None or math.isnan(x) else f"{x:.{digits}e}"


def element_rows(job):
    _, kit, kind, length, corner, temp, vb = job
    keys = [(index, n) for index in range(len(ELEMENT_CURRENTS)) for n in ELEMENT_SERIES]
    found = solve(job, keys)
    rows = []
    for key in keys:
        c = element_name(key)
        zero, step = found[key]["zero.raw"], found[key]["step.raw"]
        v_gate = zero[f"v(g_{c})"][0] if zero else math.nan
        offset = zero[f"i(vf_{c})"][0] if zero else math.nan
        g = (step[f"i(vf_{c})"][0] - offset) / STEP if zero and step else math.nan
        rows.append([KITS[kit]["name"], kind, KITS[kit]["devices"][kind], f"{KITS[kit]['unit_w']:g}", f"{length:g}",
                     corner, str(temp), f"{vb:g}", f"{ELEMENT_CURRENTS[key[0]]:g}", str(key[1]),
                     number(v_gate, 7), number(g), number(offset), "1" if zero and step else "0"])
    return job, rows


def mirror_rows(job):
    _, kit, kind, length, corner, temp, _ = job
    keys = [(index, n) for index in range(len(MIRROR_CURRENTS)) for n in MIRROR_SERIES]
    found = solve(job, keys)
    rows = []
    for key in keys:
        c = mirror_name(key)
        for drain, output in zip(DRAINS, ("low.raw", "high.raw")):
            plot = found[key][output]
            v_gate = plot[f"v(g_{c})"][0] if plot else math.nan
            current = plot[f"i(vo_{c})"][0] if plot else math.nan
            rows.append([KITS[kit]["name"], kind, KITS[kit]["devices"][kind], f"{KITS[kit]['unit_w']:g}",
                         f"{length:g}", corner, str(temp), f"{SUPPLY[corner]:.2f}", f"{MIRROR_CURRENTS[key[0]]:g}",
                         str(key[1]), f"{drain:g}", number(v_gate, 7), number(current), "1" if plot else "0"])
    return job, rows


def gate_rows(job):
    _, kit, _, _, corner, temp, _ = job
    plot = run_deck(job, gate_circuits(kit), "", ("sweep.raw",))["sweep.raw"]
    if plot and [round(v, 6) for v in plot["v(v-sweep)"]] != list(GATE_VOLTAGES):
        raise RunFailed(f"{folder(job, '')}: gate points {plot['v(v-sweep)']}, expected {GATE_VOLTAGES}")
    rows = []
    for kind in ("n", "p"):
        for length in gate_lengths(kit):
            currents = plot[f"i(vg_{gate_name(kind, length)})"] if plot else [math.nan] * len(GATE_VOLTAGES)
            for vgs, current in zip(GATE_VOLTAGES, currents):
                rows.append([KITS[kit]["name"], kind, KITS[kit]["devices"][kind], f"{GATE_W:g}", f"{length:g}",
                             corner, str(temp), f"{vgs:g}", f"{GATE_DRAIN:g}", number(current),
                             number(current / (GATE_W * length)), "1" if plot else "0"])
    return job, rows


# TABLES
HEADERS = {
    "elements": "kit,kind,device,w_um,l_um,process,temp_c,vb_v,i_unit_a,n_series,v_gate_v,g_s,i_offset_a,converged",
    "mirrors": "kit,kind,device,w_um,l_um,process,temp_c,vdd_v,i_unit_a,n_series,v_drain_v,v_gate_v,i_out_a,converged",
    "gates": "kit,kind,device,w_um,l_um,process,temp_c,vgs_v,vds_v,i_gate_a,i_gate_a_um2,converged",
}


def notes():
    diffusions = ", ".join(f"{KITS[kit]['name']} {sd_length(kit):g} um" for kit in KITS)
    return {
        "elements": f"one-unit replica at i_unit, N units in series from VB to FG, g_s from FG at VB and VB + {STEP * 1e3:g} mV, "
                    f"i_offset_a into the element at 0 V, v_gate_v replica gate minus VB, source-drain length {diffusions}, "
                    f"gmin = 1e-30; nan only where converged is 0",
        "mirrors": f"one-unit diode at i_unit, N units in series, v_drain_v and v_gate_v from the rail (VSS for n, VDD for p), "
                   f"i_out_a the output current in its own direction, source-drain length {diffusions}, gmin = 1e-30; "
                   f"nan only where converged is 0",
        "gates": f"W = {GATE_W:g} um, source on bulk, |VDS| = {GATE_DRAIN:g} V, i_gate_a out of the gate node into the device, "
                 f"i_gate_a_um2 that over W L, lengths of roles {', '.join(QFG_ROLES)} in sizing/plan.toml; "
                 f"nan only where converged is 0",
    }


def jobs(table):
    if table == "gates":
        return [(table, kit, None, None, c, t, None) for kit in KITS for c, t in CORNERS]
    return [(table, kit, kind, length, c, t, vb) for kit in KITS for kind in ("p", "n") for length in KITS[kit]["lengths"]
            for c, t in CORNERS for vb in (BIAS_ENDS[kind] if table == "elements" else (None,))]


# READINGS
# The figures that the sizing needs first, from the tables as written. Each
# names the run folder (under OUT) that gave it.
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def read_table(table):
    lines = (HERE / f"{table}.csv").read_text().splitlines()
    head = lines[1].split(",")
    rows = []
    for line in lines[2:]:
        row = dict(zip(head, line.split(",")))
        for key in row:
            if key.endswith(("_um", "_c", "_v", "_a", "_s", "_a_um2")):
                row[key] = float(row[key])
        rows.append(row)
    return rows


def sci(x):
    return "nan" if math.isnan(x) else re.sub(r"e\+?(-?)0*(\d)", r"e\1\2", f"{x:.3g}")


def markdown(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows] + [""]


def element_run(kit, kind, length, corner, temp, vb):
    return f"elements/{kit}_{kind}_l{length:g}_{corner}_{temp:g}_vb{vb:g}"


def report():
    elements, mirrors, gates = read_table("elements"), read_table("mirrors"), read_table("gates")
    lines = []

    def pick(rows, **match):
        return [r for r in rows if all(r[k] == v for k, v in match.items())]

    def one(rows, **match):
        found = pick(rows, **match)
        if len(found) != 1:
            raise RunFailed(f"{len(found)} rows match {match}")
        return found[0]

    # CONVERGENCE
    lines.append("### Rows not converged")
    lines.append("")
    table = []
    for name, rows in (("elements", elements), ("mirrors", mirrors), ("gates", gates)):
        failed = [r for r in rows if r["converged"] == "0"]
        places = sorted({(r["kit"], r["kind"], r["l_um"], r["process"], r["temp_c"]) for r in failed})
        for place in places:
            here = [r for r in failed if (r["kit"], r["kind"], r["l_um"], r["process"], r["temp_c"]) == place]
            top = max(r["i_unit_a"] for r in here) if name != "gates" else math.nan
            table.append([name, place[0], place[1], f"{place[2]:g}", f"{place[3]} {place[4]:g}", str(len(here)),
                          sci(top)])
        table.append([name, "all", "", "", "", f"{len(failed)} of {len(rows)}", ""])
    lines += markdown(["table", "kit", "kind", "L (um)", "corner", "rows", "largest i_unit (A)"], table)

    # HAND VALUE
    lines.append("### Element g at V = 0 against I_unit/UT, N = 1, tt 27 C")
    lines.append("")
    ut = thermal_voltage(27)
    table = []
    for kit in sorted({r["kit"] for r in elements}):
        for kind in ("p", "n"):
            vb = 0.5 if kind == "p" else 0.2
            for length in sorted({r["l_um"] for r in pick(elements, kit=kit, kind=kind)}):
                rows = pick(elements, kit=kit, kind=kind, l_um=length, process="tt", temp_c=27, vb_v=vb, n_series="1")
                ratio = {r["i_unit_a"]: r["g_s"] * ut / r["i_unit_a"] for r in rows}
                inside = [i for i, x in sorted(ratio.items()) if abs(x - 1) <= 0.05]
                band = f"{sci(inside[0])} to {sci(inside[-1])}" if inside else "none"
                table.append([kit, kind, f"{length:g}", f"{vb:g}"] + [f"{ratio[i]:.3f}" for i in (1e-13, 1e-12, 1e-11, 1e-10, 1e-9)]
                             + [band, element_run(kit, kind, length, "tt", 27, vb)])
    lines += markdown(["kit", "kind", "L (um)", "VB (V)", "1e-13 A", "1e-12 A", "1e-11 A", "1e-10 A", "1e-9 A",
                       "within 5 % (A)", "run"], table)

    # CEILING
    lines.append("### Ceiling at ff 85 C, g with I_unit = 1e-15 A")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in elements}):
        for kind in ("p", "n"):
            for vb in ((0.5,) if kind == "p" else (0.05, 0.2, 0.6)):
                for length in sorted({r["l_um"] for r in pick(elements, kit=kit, kind=kind)}):
                    found = [one(elements, kit=kit, kind=kind, l_um=length, process="ff", temp_c=85, vb_v=vb,
                                 i_unit_a=1e-15, n_series=str(n)) for n in ELEMENT_SERIES]
                    table.append([kit, kind, f"{length:g}", f"{vb:g}"] + [sci(r["g_s"]) for r in found]
                                 + [sci(found[0]["v_gate_v"]), element_run(kit, kind, length, "ff", 85, vb)])
    lines += markdown(["kit", "kind", "L (um)", "VB (V)"] + [f"N = {n} (S)" for n in ELEMENT_SERIES]
                      + ["v_gate, N = 1 (V)", "run"], table)

    # OFFSET
    lines.append("### i_offset of the nMOS kind at 85 C, I_unit = 1e-12 A, N = 1 (A)")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in elements}):
        for length in sorted({r["l_um"] for r in pick(elements, kit=kit, kind="n")}):
            for corner in ("ss", "tt", "ff"):
                found = [one(elements, kit=kit, kind="n", l_um=length, process=corner, temp_c=85, vb_v=vb,
                             i_unit_a=1e-12, n_series="1") for vb in BIAS_ENDS["n"]]
                table.append([kit, f"{length:g}", corner] + [sci(r["i_offset_a"]) for r in found]
                             + [element_run(kit, "n", length, corner, 85, BIAS_ENDS["n"][0]).replace(f"_vb{BIAS_ENDS['n'][0]:g}", "_vb*")])
    lines += markdown(["kit", "L (um)", "section"] + [f"VB {vb:g} V" for vb in BIAS_ENDS["n"]] + ["runs"], table)

    lines.append("### Replica gate of the nMOS kind at 85 C, L = 20 um, N = 1, v_gate (mV) against I_unit")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in elements}):
        for corner in ("tt", "ff"):
            for vb in (0.05, 0.2, 0.6):
                found = [one(elements, kit=kit, kind="n", l_um=20, process=corner, temp_c=85, vb_v=vb,
                             i_unit_a=i, n_series="1") for i in (1e-15, 1e-14, 1e-13, 1e-12, 1e-11)]
                table.append([kit, corner, f"{vb:g}"] + [f"{1e3 * r['v_gate_v']:.1f}" for r in found]
                             + [element_run(kit, "n", 20, corner, 85, vb)])
    lines += markdown(["kit", "section", "VB (V)", "1e-15 A", "1e-14 A", "1e-13 A", "1e-12 A", "1e-11 A", "run"], table)

    # MIRRORS
    lines.append("### Mirror ratio error N i_out / I_unit - 1 at the smallest and largest I_unit, drain 0.3 V from the rail")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in mirrors}):
        for kind in ("n", "p"):
            for length in sorted({r["l_um"] for r in pick(mirrors, kit=kit, kind=kind)}):
                for current in (MIRROR_CURRENTS[0], MIRROR_CURRENTS[-1]):
                    for n in (1, 16):
                        rows = [r for r in pick(mirrors, kit=kit, kind=kind, l_um=length, i_unit_a=current,
                                                n_series=str(n), v_drain_v=0.3) if r["converged"] == "1"]
                        error = {(r["process"], r["temp_c"]): n * r["i_out_a"] / current - 1 for r in rows}
                        low, high = min(error, key=error.get), max(error, key=error.get)
                        table.append([kit, kind, f"{length:g}", sci(current), str(n), sci(error.get(("tt", 27), math.nan)),
                                      f"{sci(error[low])} ({low[0]} {low[1]:g})", f"{sci(error[high])} ({high[0]} {high[1]:g})",
                                      str(len(error)), f"mirrors/{kit}_{kind}_l{length:g}_*"])
    lines += markdown(["kit", "kind", "L (um)", "I_unit (A)", "N", "tt 27 C", "lowest", "highest", "corners", "runs"], table)

    lines.append("### Mirror window: I_unit with |ratio error| at most 10 % and the diode 0.1 V inside the supply at all 11 corners")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in mirrors}):
        for kind in ("n", "p"):
            for length in sorted({r["l_um"] for r in pick(mirrors, kit=kit, kind=kind)}):
                for drain in DRAINS:
                    cells = []
                    for n in MIRROR_SERIES:
                        good = []
                        for current in MIRROR_CURRENTS:
                            rows = pick(mirrors, kit=kit, kind=kind, l_um=length, i_unit_a=current, n_series=str(n),
                                        v_drain_v=drain)
                            if len(rows) == len(CORNERS) and all(
                                    r["converged"] == "1" and abs(n * r["i_out_a"] / current - 1) <= 0.1
                                    and abs(r["v_gate_v"]) <= SUPPLY[r["process"]] - 0.1 for r in rows):
                                good.append(current)
                        cells.append(f"{sci(good[0])} to {sci(good[-1])}" if good else "none")
                    table.append([kit, kind, f"{length:g}", f"{drain:g}"] + cells + [f"mirrors/{kit}_{kind}_l{length:g}_*"])
    lines += markdown(["kit", "kind", "L (um)", "drain (V)"] + [f"N = {n} (A)" for n in MIRROR_SERIES] + ["runs"], table)

    # GATES
    lines.append("### Gate current per um2 (A/um2), |VDS| = 0.3 V")
    lines.append("")
    table = []
    for kit in sorted({r["kit"] for r in gates}):
        for kind in ("n", "p"):
            for length in sorted({r["l_um"] for r in pick(gates, kit=kit, kind=kind)}):
                for corner, temp in (("tt", 27), ("ff", 85), ("ss", -40)):
                    found = [one(gates, kit=kit, kind=kind, l_um=length, process=corner, temp_c=temp, vgs_v=v)
                             for v in GATE_VOLTAGES]
                    table.append([kit, kind, f"{length:g}", f"{corner} {temp}"] + [sci(r["i_gate_a_um2"]) for r in found]
                                 + [f"gates/{kit}_{corner}_{temp}"])
    lines += markdown(["kit", "kind", "L (um)", "corner"] + [f"|VGS| {v:g} V" for v in GATE_VOLTAGES] + ["run"], table)
    return "\n".join(lines)


def main():
    if sys.argv[1:] == ["report"]:
        print(report())
        return
    tables = sys.argv[1:] or ["elements", "mirrors", "gates"]
    OUT.mkdir(parents=True, exist_ok=True)
    work = {"elements": element_rows, "mirrors": mirror_rows, "gates": gate_rows}
    every = [(table, job) for table in tables for job in jobs(table)]
    every.sort(key=lambda item: item[1][1] != "sky130")  # the slow model loads first

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(lambda item: work[item[0]](item[1]), every))
    seconds = time.monotonic() - start

    for table in tables:
        order = {job: k for k, job in enumerate(jobs(table))}
        rows = [row for job, found in sorted((d for d in done if d[0][0] == table), key=lambda d: order[d[0]])
                for row in found]
        with open(HERE / f"{table}.csv", "w") as out:
            out.write(f"# generated by sizing/bias_element/run.py, {notes()[table]}\n")
            out.write(HEADERS[table] + "\n")
            out.writelines(",".join(row) + "\n" for row in rows)
        failed = sum(row[-1] == "0" for row in rows)
        runs = [run for run in RUNS if run[0] == table]
        print(f"{table}: {len(rows)} rows, {failed} not converged, {len(jobs(table))} decks, "
              f"{len(runs) - len(jobs(table))} runs of split decks, {sum(r[2] for r in runs):.0f} s of ngspice")
    print(f"{len(RUNS)} ngspice runs under {OUT} in {seconds:.0f} s")
    if set(tables) == set(HEADERS):
        text = report()
        (OUT / "summary.md").write_text(text + "\n")
        print(text)


if __name__ == "__main__":
    sys.exit(main())
