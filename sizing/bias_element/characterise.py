#!/usr/bin/env python3
import concurrent.futures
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
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from sizing import elements as bias  # noqa: E402
from sizing import ota  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = pathlib.Path(os.environ.get("OUT", "/tmp/baytiler-bias-char"))
EXTRACTED = pathlib.Path(os.environ.get("EXTRACTED", OUT / "extracted"))
CSV = HERE / "characterisation.csv"
WORKERS = 4  # ngspice processes at once, one thread each
TIMEOUT_S = 1800  # a run still going then is killed and reported as failed

SECTIONS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
WIRED = (("tt", 27), ("ff", 85))  # sweeps also run on the netlist with its wires
CELLS = {"pr_m1": "FG1", "pr_m3": "FG3", "pr_m7": "FG7", "pr_m9": "FG9"}
CHAIN_CELLS = ("pr_ref_n", "pr_ref_p")
OUTPUT_GATES = {"S1": "FG1", "S3": "FG3", "S7": "FG7", "S9": "FG9", "S10": "FG9"}  # FG10 has FG9's element
VDD = 0.76  # rail of the nMOS kind's replica source in the sweeps
IREF = 0.75e-6
DRAIN = 0.3  # chain output from its rail
WINDOW = 5  # sweep steps either side for r
AGREE = 0.2  # sweep r at 0 V against 1/g_ac
HAND_BOUND = 0.25

KITS = {
    "sky130": {
        "name": "sky130A",
        "spiceinit": PDK_ROOT / "sky130A/libs.tech/ngspice/spinit",
        "section": "{}",
        "env": {},
        "config": "qfg_ota_sky130",
    },
    "ihp": {
        "name": "ihp-sg13g2",
        "spiceinit": PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "section": "mos_{}",
        "env": {"PDK": "ihp-sg13g2"},
        "config": "qfg_ota_ihp",
    },
}

LOG_ERROR = re.compile(r"(?i)fatal|no such vector|could not find|unknown (model|subckt)|error on line|Transient op")
INNER = re.compile(r"[a-z]_\d+")  # nets between units in series


class RunFailed(Exception):
    pass


RUNS = {}  # folder -> [seconds, error] of every ngspice run


# DESIGN
# The element of each gate and its bias end come from the sizing code and the
# sizes it wrote, read at the time of the run.
def design():
    with open(REPO / "sizing" / "plan.toml", "rb") as source:
        plan = tomllib.load(source)
    pseudo_res = ota.read_pseudo_res(REPO / "sizing" / "pseudo_res" / "pseudo_res.csv")
    tables = (bias.ElementTable(HERE / "elements.csv"), bias.MirrorTable(HERE / "mirrors.csv"),
              bias.GateTable(HERE / "gates.csv"))
    found = {}
    for kit, spec in KITS.items():
        sizer = ota.Sizer(spec["name"], plan, ota.load_tables(REPO / "sizing" / "gmid" / f"{spec['name']}.csv"),
                          pseudo_res)
        share, *_ = sizer.run()
        elements = bias.Elements(sizer, share * sizer.i1, plan, *tables)
        with open(REPO / "sizing" / "sizes" / f"{spec['name']}.toml", "rb") as source:
            sizes = tomllib.load(source)
        gates = {g.name: g for g in elements.gates}
        with open(REPO / "signoff" / f"{spec['config']}.limits.toml", "rb") as source:
            corners = {c["name"]: (c["process"], c["vdd"], c["temp"]) for c in tomllib.load(source)["corner"]}
        found[kit] = {
            "elements": elements,
            "sizes": sizes["element"],
            "vb": {gate: elements.gate_point(gates[gate], "tt")[0] for gate in CELLS.values()},
            "corners": corners,
        }
    return found


# NETLISTS
def ports_of(text):
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    return line.split()[1], line.split()[2:]


def extracted(kit, cell):
    return EXTRACTED / KITS[kit]["name"] / f"{cell}.spice"


# Each wire of the extracted netlist is merged into its net and the wire
# capacitors are left out, as in sizing/pseudo_res. Magic names a wire's
# pieces after its net, before a double underscore. The resistors that tie
# the capacitors' untied substrate to node 0 go with them.
def merged(text):
    name, ports = ports_of(text)
    lines = []
    for line in text.splitlines():
        letter = line[:1].upper()
        if letter == "R":
            ends = {net.split("__")[0] for net in line.split()[1:3]}
            if len(ends) != 1 and ends != {"untied_substrate", "0"}:
                raise RunFailed(f"{name}: wire joins {' and '.join(sorted(ends))}: {line}")
            continue
        if letter == "C":
            continue
        if letter == "X":
            fields = line.split()
            fields[1:5] = [net.split("__")[0] for net in fields[1:5]]
            unknown = [net for net in fields[1:5] if net not in ports and not INNER.fullmatch(net)]
            if unknown:
                raise RunFailed(f"{name}: device on net {unknown[0]}, neither a port nor between units: {line}")
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def devices(text):
    found = []
    for line in merged(text).splitlines():
        if line[:1].upper() == "X":
            fields = line.split()
            length = next(float(re.sub(r"[a-z]+$", "", f[2:])) for f in fields if f.startswith("l="))
            found.append((fields[1:5], fields[5], length))
    return found


# The drawn element must be the one that sizes/<kit>.toml names: kind, L, N
# and k, read from the extracted devices.
def check_element(kit, cell, element):
    text = extracted(kit, cell).read_text()
    _, ports = ports_of(text)
    units = [(nets, model, l) for nets, model, l in devices(text) if nets[1] == "VG"]
    replica = [u for u in units if u[0][0] == "VG" or u[0][2] == "VG"]
    chains = 2 if "FGB" in ports else 1
    kinds = {"p" if re.search(r"pfet|pmos", model) else "n" for _, model, _ in units}
    drawn = {"kind": kinds, "l": {l for _, _, l in units},
             "replicas": len(replica), "series": (len(units) - len(replica)) / chains}
    wanted = {"kind": {element["kind"]}, "l": {float(element["l"])}, "replicas": element["replicas"],
              "series": element["series"]}
    if drawn != wanted:
        raise RunFailed(f"{extracted(kit, cell)}: drawn {drawn}, sizes ask {wanted}; extract again")


def fresh(kit, cell):
    gds = REPO / "build" / KITS[kit]["name"] / f"{cell}.gds"
    netlist = extracted(kit, cell)
    if not netlist.exists():
        raise RunFailed(f"{netlist} missing (signoff extract ... {cell} --to {EXTRACTED / KITS[kit]['name']})")
    if gds.stat().st_mtime > netlist.stat().st_mtime:
        raise RunFailed(f"{gds} is newer than {netlist}; extract again")


def port_net(port):
    return "fga" if port == "FG" else port.lower()


def element_text(kit, cell, netlist):
    text = extracted(kit, cell).read_text()
    name, ports = ports_of(text)
    body = merged(text) if netlist == "merged" else text
    return body + f"xel {' '.join(port_net(p) for p in ports)} {name}\n"


# Both cells go in with an instance each. Outputs of the nMOS cell sink the
# current of a pMOS-kind replica and sit DRAIN above VSS, those of the pMOS
# cell source that of an nMOS-kind replica and sit DRAIN below VDD.
def chain_text(kit):
    lines = []
    outputs = {}
    for cell in CHAIN_CELLS:
        text = extracted(kit, cell).read_text()
        name, ports = ports_of(text)
        lines.append(merged(text).rstrip("\n"))
        lines.append(f"x{cell} {' '.join('0' if p == 'VSS' else p.lower() for p in ports)} {name}")
        for port in ports:
            if port.startswith("S"):
                outputs[port] = "sink" if cell == "pr_ref_n" else "source"
    lines.append("* OUTPUTS")
    for port, role in outputs.items():
        level = "{drain}" if role == "sink" else "{vdd - drain}"
        lines.append(f"v{port.lower()} {port.lower()} 0 {level}")
    return "\n".join(lines) + "\n", outputs


# ONE RUN
# The deck is copied with its title, model section, temperature and
# parameters replaced and run in a folder of its own beside a copy of the
# kit's .spiceinit and the typed-out netlist.
def deck_text(kit, deck, section, temp, params):
    lines = (HERE / kit / f"{deck}.spice").read_text().splitlines()
    lines[0] = f"Generated by sizing/bias_element/characterise.py from {kit}/{deck}.spice: {lines[0]}"
    text = "\n".join(lines) + "\n"
    replacements = [(r"(?m)^\.lib /opt/pdk/(\S+) \S+$",
                     lambda found: f".lib {PDK_ROOT}/{found.group(1)} {KITS[kit]['section'].format(section)}"),
                    (r"(?m)^\.temp .*$", lambda _: f".temp {temp}")]
    replacements += [(rf"(?m)^\.param {name} = .*$", lambda _, n=name, v=value: f".param {n} = {v:.6g}")
                     for name, value in params.items()]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise RunFailed(f"{kit}/{deck}.spice: {count} lines match {pattern}")
    return text


# With `report`, a run folder whose deck and netlist are unchanged is read
# again without running ngspice, and keeps the seconds that runs.txt gave it.
def reporting():
    return sys.argv[1:] == ["report"]


def recorded_times():
    return {line.split()[0]: float(line.split()[1]) for line in (OUT / "runs.txt").read_text().splitlines()}


def reused(run, text, include, include_text):
    if not reporting():
        return None
    same = (run / "run.log").exists() and all(
        (run / name).exists() and (run / name).read_text() == body
        for name, body in (("deck.spice", text), (include, include_text)))
    times = recorded_times()
    if not same or relative(run) not in times:
        raise RunFailed(f"{run}: deck or netlist changed since the run; run again without report")
    return times[relative(run)]


def run_deck(run, kit, text, include, include_text, outputs):
    seconds = reused(run, text, include, include_text)
    if seconds is not None:
        log_text = (run / "run.log").read_text()
        error = check_log(run, log_text, outputs)
        RUNS[run] = [seconds, error]
        return log_text, error
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.spice").write_text(text)
    (run / include).write_text(include_text)
    shutil.copy(KITS[kit]["spiceinit"], run / ".spiceinit")
    for output in outputs:
        (run / output).unlink(missing_ok=True)

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), **KITS[kit]["env"])
    start = time.monotonic()
    error = None
    with open(run / "run.log", "w") as log:
        try:
            subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run, env=env, stdin=subprocess.DEVNULL,
                           stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            error = f"killed after {TIMEOUT_S} s"
    log_text = (run / "run.log").read_text()
    error = error or check_log(run, log_text, outputs)
    RUNS[run] = [time.monotonic() - start, error]
    return log_text, error


def check_log(run, log_text, outputs):
    errors = [line.strip() for line in log_text.splitlines() if LOG_ERROR.search(line)]
    missing = [output for output in outputs if not (run / output).exists()]
    if errors:
        return f"ngspice reported '{errors[0]}'"
    if missing:
        return f"no {missing[0]}, no point converged"
    return None


def values(log_text):
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def sweep_folder(kit, cell, netlist, section, temp):
    return OUT / "sweep" / f"{KITS[kit]['name']}_{cell}_{netlist}_{section}_{temp}"


def chain_folder(kit, corner):
    return OUT / "chain" / f"{KITS[kit]['name']}_{corner}"


def run_sweep(job, found):
    kit, cell, netlist, section, temp = job
    gate = CELLS[cell]
    element = found[kit]["sizes"][gate]
    current = float(element["i_pr_tt_a"])
    params = {"vb": found[kit]["vb"][gate], "vdd": VDD,
              "isink": current if element["kind"] == "p" else 0.0,
              "isource": current if element["kind"] == "n" else 0.0}
    run = sweep_folder(*job)
    text = deck_text(kit, "char_sweep", section, temp, params)
    log_text, error = run_deck(run, kit, text, "element.spice", element_text(kit, cell, netlist), ("sweep.txt",))
    result = {"run": run, "error": error, "params": params}
    if error is None:
        found_values = values(log_text)
        if "g_ac" not in found_values:
            result["error"] = "the AC analysis did not converge"
        else:
            result["sweep"], result["missing"] = read_sweep(run)
            result["g_ac"] = found_values["g_ac"]
            if len(result["missing"]) != log_text.count("failed point"):
                result["error"] = f"{len(result['missing'])} points missing, the log names {log_text.count('failed point')}"
        RUNS[run][1] = result["error"]
    return job, result


def run_chain(job, found):
    kit, corner = job
    process, vdd, temp = found[kit]["corners"][corner]
    include, outputs = chain_text(kit)
    run = chain_folder(*job)
    text = deck_text(kit, "char_chain", process, temp, {"vdd": vdd, "iref": IREF, "drain": DRAIN})
    log_text, error = run_deck(run, kit, text, "chain.spice", include, ())
    result = {"run": run, "error": error, "outputs": outputs, "vdd": vdd}
    if error is None:
        found_values = values(log_text)
        currents = {}
        for port, role in outputs.items():
            branch = found_values.get(f"v{port.lower()}#branch")
            if branch is None or math.isnan(branch):
                result["error"] = "no operating point in four ways"
                break
            currents[port] = -branch if role == "sink" else branch
        RUNS[run][1] = result["error"]
        result["currents"] = currents
        result["nodes"] = {n: found_values.get(n, math.nan) for n in ("iref", "bd", "cd", "dd")}
    return job, result


# SWEEP RESULTS
# A row a point: the scale, V(FGA) - V(VB), the current into FGA and VG - VB.
# The first point of each block of steps repeats the last of the one before.
# Points that did not converge are missing, and a figure that needs one of
# them is nan.
def read_sweep(run):
    points = {}
    for line in (run / "sweep.txt").read_text().splitlines():
        if line.strip():
            _, v, i, gate = map(float, line.split())
            points.setdefault(round(v * 1e3), (v, i, gate))
    grid = range(-300, 301)  # mV
    if set(points) - set(grid):
        raise RunFailed(f"{run}: sweep points off the 1 mV grid")
    rows = [points[k] for k in grid if k in points]
    missing = [k for k in grid if k not in points]
    return ([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]), missing


def index(sweep, v):
    volts = sweep[0]
    k = min(range(len(volts)), key=lambda j: abs(volts[j] - v))
    return k if abs(volts[k] - v) < 5e-4 else None


# r is the inverse of the least-squares slope over WINDOW steps either side,
# as in sizing/pseudo_res.
def slope_at(sweep, v):
    volts, amps = sweep[:2]
    span = [j for j in range(len(volts)) if abs(volts[j] - v) < (WINDOW + 0.5) * 1e-3]
    if len(span) != 2 * WINDOW + 1:
        return math.nan
    dv = [volts[j] - v for j in span]
    return sum(x * amps[j] for x, j in zip(dv, span)) / sum(x * x for x in dv)


def small(sweep, v):
    slope = slope_at(sweep, round(v, 3))
    return 1 / slope if slope > 0 else math.nan


def large(sweep, v):
    k = index(sweep, v)
    if k is None:
        return math.nan
    return v / sweep[1][k] if sweep[1][k] else math.inf


def at(sweep, column, v):
    k = index(sweep, v)
    return math.nan if k is None else sweep[column][k]


# The floating gate settles where the current into the cell is zero.
def rest_point(sweep):
    volts, amps = sweep[:2]
    for k in range(len(volts) - 1):
        if amps[k] <= 0 < amps[k + 1] and volts[k + 1] - volts[k] < 1.5e-3:
            v = volts[k] - amps[k] * (volts[k + 1] - volts[k]) / (amps[k + 1] - amps[k])
            return v, small(sweep, v)
    return math.nan, math.nan


# A sweep is below resolution where it reads an exact zero away from 0 V, as
# in sizing/pseudo_res, or where its r at 0 V is more than AGREE from the
# inverse of the AC conductance at the same point.
def resolution(result):
    volts, amps = result["sweep"][:2]
    if any(i == 0 for v, i in zip(volts, amps) if abs(v) > 5e-4):
        return "exact zero away from 0 V"
    r = small(result["sweep"], 0)
    if math.isnan(r):
        return "slope at 0 V not positive"
    if abs(r * result["g_ac"] - 1) > AGREE:
        return f"r at 0 V is {r * result['g_ac']:.2f} times 1/g_ac"
    return ""


# FIGURES OF THE SIZING CODE
# The figures that sizing/sizes/budgets.md prints for a gate, computed again by the sizing code for the
# element as drawn, at full precision.
def sizing_figures(found, kit, gate, corner):
    elements = found[kit]["elements"]
    element = found[kit]["sizes"][gate]
    candidate = bias.Candidate(element["kind"], float(element["l"]), element["series"], element["replicas"],
                               element["output_series"])
    floating = next(g for g in elements.gates if g.name == gate)
    figures = elements.figures(floating, candidate, corner)
    if figures is None:
        raise RunFailed(f"the sizing code has no figures for {gate} of {KITS[kit]['name']} at {corner}")
    return figures


def mirror_drain(found, kit, gate, corner):
    """The drain at which the sizing code read the chain output: the replica gate from the output's rail
    (its headroom), held within the mirror table's drains of 0.1 to 0.3 V."""
    kind = found[kit]["sizes"][gate]["kind"]
    return min(max(sizing_figures(found, kit, gate, corner).headroom(kind), 0.1), 0.3)


# REPORT
def sci(x):
    if isinstance(x, str):
        return x
    if abs(x) < 1e-60:
        return "0"
    return "nan" if math.isnan(x) else re.sub(r"e\+?(-?)0*(\d)", r"e\1\2", f"{x:.3g}")


def markdown(head, rows):
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows] + [""]


def relative(run):
    return str(run.relative_to(OUT))


def analyse(found, sweeps, chains):
    rows = []  # kit, cell, gate, kind, section, temp, vdd, netlist, figure, value, unit, status, run
    lines = []

    def add(kit, cell, gate, section, temp, vdd, netlist, figure, value, unit, status, run):
        kind = found[kit]["sizes"][gate]["kind"] if gate in found[kit]["sizes"] else ""
        rows.append([KITS[kit]["name"], cell, gate, kind, section, str(temp), f"{vdd:g}", netlist, figure,
                     "nan" if isinstance(value, float) and math.isnan(value) else f"{value:.5g}", unit, status,
                     relative(run)])

    status = {}
    for key, result in sweeps.items():
        if result["error"]:
            status[key] = "failed: " + result["error"]
        else:
            why = resolution(result)
            missing = " ".join(f"{k:+d}" for k in result["missing"])  # no commas in a csv field
            status[key] = f"below resolution: {why}" if why else f"points at {missing} mV failed" if missing else "ok"

    # R AND r
    lines += ["### R and r of device A, merged netlist (deck `<kit>/char_sweep.spice`)", ""]
    table = []
    for kit in KITS:
        for cell, gate in CELLS.items():
            for section in SECTIONS:
                for temp in TEMPS:
                    key = (kit, cell, "merged", section, temp)
                    result = sweeps[key]
                    state = status[key]
                    base = (kit, cell, gate, section, temp, VDD, "merged")
                    if state.startswith("failed"):
                        for figure, unit in (("R_at_-0.1V", "ohm"), ("R_at_+0.1V", "ohm"), ("r_at_0V", "ohm"),
                                             ("I_at_0V", "A")):
                            add(*base, figure, math.nan, unit, state, result["run"])
                        table.append([KITS[kit]["name"], cell, section, str(temp)] + ["failed"] * 7
                                     + [relative(result["run"])])
                        continue
                    sweep = result["sweep"]
                    good = not state.startswith("below")
                    figures = {"R_at_-0.1V": large(sweep, -0.1), "R_at_+0.1V": large(sweep, 0.1),
                               "r_at_0V": small(sweep, 0), "I_at_0V": at(sweep, 1, 0),
                               "g_ac_at_0V": result["g_ac"], "v_gate_at_0V": at(sweep, 2, 0)}
                    figures["rest_point_V"], figures["r_at_rest_point"] = rest_point(sweep)
                    units = {"I_at_0V": "A", "g_ac_at_0V": "S", "v_gate_at_0V": "V", "rest_point_V": "V"}
                    for figure, value in figures.items():
                        shown = value if good or figure in ("g_ac_at_0V", "v_gate_at_0V") else math.nan
                        add(*base, figure, shown, units.get(figure, "ohm"), state, result["run"])
                    cells = [sci(figures[f]) if good else "unresolved"
                             for f in ("R_at_-0.1V", "R_at_+0.1V", "r_at_0V", "I_at_0V")]
                    rest = (f"{1e3 * figures['rest_point_V']:+.1f}", sci(figures["r_at_rest_point"])) \
                        if good else ("", "")
                    table.append([KITS[kit]["name"], cell, section, str(temp)] + cells
                                 + [f"{small(sweep, 0) * result['g_ac']:.3f}",
                                    f"{1e3 * figures['v_gate_at_0V']:+.1f}", *rest, relative(result["run"])])
    lines += markdown(["kit", "cell", "section", "temp (C)", "R at -0.1 V (ohm)", "R at +0.1 V (ohm)", "r at 0 V (ohm)",
                       "I at 0 V (A)", "r g_ac", "VG - VB (mV)", "rest point (mV)", "r there (ohm)", "run"], table)

    failed = [(key, s) for key, s in status.items() if s != "ok"]
    lines += ["### Sweeps not ok", ""]
    lines += markdown(["run", "status"], [[relative(sweeps[key]["run"]), s] for key, s in failed]) if failed \
        else ["none", ""]

    # WIRES
    lines += ["### With wires over merged", ""]
    table = []
    for kit in KITS:
        for cell, gate in CELLS.items():
            for section, temp in WIRED:
                a, b = (kit, cell, "merged", section, temp), (kit, cell, "wired", section, temp)
                if status[a].startswith(("failed", "below")) or status[b].startswith(("failed", "below")):
                    table.append([KITS[kit]["name"], cell, section, str(temp), status[b], "", "", ""])
                    continue
                sa, sb = sweeps[a]["sweep"], sweeps[b]["sweep"]
                ratios = [large(sb, -0.1) / large(sa, -0.1), large(sb, 0.1) / large(sa, 0.1), small(sb, 0) / small(sa, 0)]
                for figure, ratio in zip(("R_at_-0.1V", "R_at_+0.1V", "r_at_0V"), ratios):
                    add(kit, cell, gate, section, temp, VDD, "wired", f"{figure}_wired_over_merged", ratio, "",
                        status[b], sweeps[b]["run"])
                table.append([KITS[kit]["name"], cell, section, str(temp)] + [f"{r:.4f}" for r in ratios]
                             + [relative(sweeps[b]["run"])])
    lines += markdown(["kit", "cell", "section", "temp (C)", "R at -0.1 V", "R at +0.1 V", "r at 0 V", "run"], table)

    # HAND FIGURE
    ut = bias.thermal_voltage(27)
    lines += ["### r at 0 V against N k UT / I_PR, tt, 27 C", ""]
    table = []
    for kit in KITS:
        elements = found[kit]["elements"]
        for cell, gate in CELLS.items():
            element = found[kit]["sizes"][gate]
            n, k, current = element["series"], element["replicas"], float(element["i_pr_tt_a"])
            key = (kit, cell, "merged", "tt", 27)
            run = sweeps[key]["run"]
            hand = n * k * ut / current
            r = small(sweeps[key]["sweep"], 0) if not status[key].startswith(("failed", "below")) else math.nan
            unit = elements.elements.lookup(KITS[kit]["name"], element["kind"], float(element["l"]), "tt", 27,
                                            found[kit]["vb"][gate], current / k, 1)
            law = unit[1] * ut * k / current if unit else math.nan
            base = (kit, cell, gate, "tt", 27, VDD, "merged")
            add(*base, "r_hand", hand, "ohm", status[key], run)
            add(*base, "r_over_r_hand", r / hand, "", status[key], run)
            add(*base, "unit_g_UT_over_I_unit", law, "", "table", run)
            verdict = "unresolved" if math.isnan(r) else "yes" if abs(r / hand - 1) <= HAND_BOUND else "no"
            table.append([KITS[kit]["name"], cell, element["kind"], str(n), str(k), sci(current), sci(current / k),
                          sci(hand), sci(r), f"{r / hand:.3f}", verdict, f"{law:.3f}", relative(run)])
    lines += markdown(["kit", "cell", "kind", "N", "k", "I_PR (A)", "I_PR/k (A)", "N k UT/I_PR (ohm)", "r at 0 V (ohm)",
                       "ratio", f"within {HAND_BOUND:.0%}", "unit g UT/(I_PR/k), elements.csv N = 1", "run"], table)

    # SIZING CODE
    lines += ["### 1/r at 0 V against G at tt of the sizing code", ""]
    table = []
    for kit in KITS:
        for cell, gate in CELLS.items():
            key = (kit, cell, "merged", "tt", 27)
            run = sweeps[key]["run"]
            r = small(sweeps[key]["sweep"], 0) if not status[key].startswith(("failed", "below")) else math.nan
            figures = sizing_figures(found, kit, gate, "tt")
            g, vb, i_pr = figures.g, figures.vb, figures.i_pr
            base = (kit, cell, gate, "tt", 27, VDD, "merged")
            add(*base, "G_sizing_tt", g, "S", "sizing code", run)
            add(*base, "inv_r_over_G_sizing", 1 / r / g, "", status[key], run)
            table.append([KITS[kit]["name"], cell, f"{vb:.3f}", f"{found[kit]['vb'][gate]:.4f}", sci(i_pr),
                          sci(float(found[kit]["sizes"][gate]["i_pr_tt_a"])), sci(g), sci(1 / r), f"{1 / r / g:.3f}", f"{sweeps[key]['g_ac'] / g:.3f}", relative(run)])
    lines += markdown(["kit", "cell", "sizing VB (V)", "run VB (V)", "sizing I_PR (A)", "run I_PR (A)", "sizing G (S)",
                       "1/r at 0 V (S)", "ratio", "g_ac / G", "run"], table)

    # CHAIN
    lines += ["### Chain outputs at the corners of the limits, outputs 0.3 V from their rail", ""]
    table = []
    for kit in KITS:
        for corner, (process, vdd, temp) in found[kit]["corners"].items():
            result = chains[(kit, corner)]
            for port, role in result["outputs"].items():
                gate = OUTPUT_GATES[port]
                i_pr = sizing_figures(found, kit, gate, corner).i_pr
                base = (kit, "pr_ref_n+pr_ref_p", gate, process, temp, vdd, "merged")
                if result["error"]:
                    add(*base, f"I_{port}", math.nan, "A", "failed: " + result["error"], result["run"])
                    table.append([KITS[kit]["name"], corner, port, gate, role, "failed", sci(i_pr), "", "",
                                  relative(result["run"])])
                    continue
                current = result["currents"][port]
                add(*base, f"I_{port}", current, "A", "ok", result["run"])
                add(*base, f"I_PR_sizing_{port}", i_pr, "A", "sizing code", result["run"])
                add(*base, f"I_{port}_over_I_PR_sizing", current / i_pr, "", "ok", result["run"])
                table.append([KITS[kit]["name"], corner, port, gate, role, sci(current), sci(i_pr),
                              f"{current / i_pr:.3f}", f"{mirror_drain(found, kit, gate, corner):.2f}",
                              relative(result["run"])])
    lines += markdown(["kit", "corner", "output", "gate", "feeds", "I (A)", "sizing I_PR (A)", "ratio",
                       "sizing drain (V)", "run"], table)

    lines += ["### Chain nodes (V from VSS)", ""]
    table = []
    for (kit, corner), result in chains.items():
        if not result["error"]:
            table.append([KITS[kit]["name"], corner, f"{result['vdd']:.2f}"]
                         + ["" if math.isnan(result["nodes"][n]) else f"{result['nodes'][n]:.3f}"
                            for n in ("iref", "bd", "cd", "dd")])
    lines += markdown(["kit", "corner", "VDD", "IREF", "BD", "CD", "DD"], table)
    return rows, "\n".join(lines)


def write_csv(rows):
    with open(CSV, "w") as out:
        out.write(f"# generated by sizing/bias_element/characterise.py from the extracted netlists under {EXTRACTED}; "
                  f"device A swept with FGB on VB and the replica on an ideal i_pr_tt_a, run folders under {OUT}; "
                  f"nan where a run failed or is below resolution (status says which)\n")
        out.write("kit,cell,gate,kind,section,temp_c,vdd_v,netlist,figure,value,unit,status,run\n")
        out.writelines(",".join(row) + "\n" for row in rows)


def main():
    cells = list(CELLS) + list(CHAIN_CELLS)
    found = design()
    try:
        for kit in KITS:
            for cell in cells:
                fresh(kit, cell)
            for cell, gate in CELLS.items():
                check_element(kit, cell, found[kit]["sizes"][gate])
    except RunFailed as error:
        sys.exit(str(error))
    OUT.mkdir(parents=True, exist_ok=True)

    sweep_jobs = [(kit, cell, "merged", s, t) for kit in KITS for cell in CELLS for s in SECTIONS for t in TEMPS]
    sweep_jobs += [(kit, cell, "wired", s, t) for kit in KITS for cell in CELLS for s, t in WIRED]
    chain_jobs = [(kit, corner) for kit in KITS for corner in found[kit]["corners"]]
    start = time.monotonic()
    workers = 1 if reporting() else WORKERS
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        chain_runs = [pool.submit(run_chain, job, found) for job in chain_jobs]
        sweep_runs = [pool.submit(run_sweep, job, found) for job in sweep_jobs]
        chains = dict(f.result() for f in chain_runs)
        sweeps = dict(f.result() for f in sweep_runs)
    seconds = recorded_times()["wall"] if reporting() else time.monotonic() - start

    rows, text = analyse(found, sweeps, chains)
    write_csv(rows)
    failed = [(run, error) for run, (_, error) in sorted(RUNS.items()) if error]
    longest = max(RUNS, key=lambda run: RUNS[run][0])
    summary = [f"{len(RUNS)} ngspice runs under {OUT} in {seconds:.0f} s on {WORKERS} workers, "
               f"{sum(s for s, _ in RUNS.values()):.0f} s of ngspice summed, longest {RUNS[longest][0]:.1f} s "
               f"({relative(longest)}), {len(failed)} failed"]
    summary += [f"failed: {relative(run)}: {error}" for run, error in failed]
    summary += [f"points that did not converge: {relative(result['run'])}: "
                + ", ".join(f"{k:+d} mV" for k in result["missing"])
                for result in sweeps.values() if result.get("missing")]
    text = "\n".join(summary) + "\n\n" + text
    (OUT / "summary.md").write_text(text + "\n")
    with open(OUT / "runs.txt", "w") as out:
        out.writelines(f"{relative(run)} {s:.2f} {error or 'ok'}\n" for run, (s, error) in sorted(RUNS.items()))
        out.write(f"wall {seconds:.0f}\n")
    print(text)


if __name__ == "__main__":
    sys.exit(main())
