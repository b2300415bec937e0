#!/usr/bin/env python3
"""The OTA's floating gates against the bias ends of their QFG bias elements, at every locked corner."""
import concurrent.futures
import dataclasses
import math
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
RESULTS = HERE / "results.md"
COMMAND = "python3 sizing/floating_gates/run.py"

# KITS
# Signoff configuration and ngspice start file of each kit.
KITS = {
    "sky130A": ("signoff/qfg_ota_sky130.toml", "sky130A/libs.tech/ngspice/spinit"),
    "ihp-sg13g2": ("signoff/qfg_ota_ihp.toml", "ihp-sg13g2/libs.tech/ngspice/.spiceinit"),
}

# The element instances of each kit's block. On sky130A Xprc holds FG11, the
# shared gate of MC7/MC8, on VB7 (revision R5).
ELEMENTS = {
    "sky130A": ("Xpr1", "Xpr3", "Xpr7", "Xpr9p", "Xpr9n", "Xprc"),
    "ihp-sg13g2": ("Xpr1", "Xpr3", "Xpr7", "Xpr9p", "Xpr9n"),
}
# The devices behind the supply pins of out_p and out_n
OUTPUT_DEVICES = {
    "sky130A": ("M9 and M10", "M7, M8, MC7 and MC8"),
    "ihp-sg13g2": ("M9 and M10", "M7 and M8"),
}
LIMIT_MV = 10.0
RUNS_AT_ONCE = 4

# Each source runs from the net to the pin, so its current flows into the pin.
# Every run reads the output stage's supply pins.
SUPPLIES = (("Xop", "VDD", "outp_vdd"), ("Xon", "VSS", "outn_vss"))

# FG1 and FG9 are split into their gate, capacitor and element sides, and the
# gate sides are read. The sources change ngspice's path to the operating point,
# so the voltages come from a run without them, and the currents are given only
# where the probed run needs no transient fallback.
PROBES = (("Xin", "FG1", "gate1"), ("Xcin", "FG1", "cap1"), ("Xpr1", "FG1", "element1"),
          ("Xop", "FG9", "gate9"), ("Xcout", "FG9", "cap9"), ("Xpr9p", "FG9", "element9"))
GATE_CURRENTS = ("gate1", "gate9")


class MeasureError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    instance: str
    kind: str               # "p" or "n"
    gates: tuple
    vg: str
    vb: str

    def room(self, values):
        # The bench ties VSS to ground.
        gate = values[self.vg.lower()]
        return gate if self.kind == "p" else values["vdd"] - gate


@dataclasses.dataclass
class Corner:
    name: str
    path: str
    values: dict
    currents: dict | None   # None where the probed run fell back to transient op


# CONFIGURATION
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error


def configuration(kit):
    path = REPO / KITS[kit][0]
    config = load_toml(path)
    try:
        options = config["spice"]["options"]
        limits = load_toml(REPO / config["include"])
        corners = {c["name"]: c for c in limits["corner"]}
        view = next(c["schematic"] for c in config["cell"] if c["name"] == "qfg_ota")
        cells = config["library"]["schematic"]
    except (KeyError, StopIteration) as error:
        raise MeasureError(f"{path}: no {error} for the OTA's spice options, corners or views") from error
    return options, corners, REPO / view, cells


# VIEWS
def subcircuits(text):
    """Ports and instance lines of every subcircuit in a view."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], {})
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1][words[0]] = words[1:]
    return cells


def kind_of(path):
    text = read(path)
    kinds = set()
    for line in text.splitlines():
        if line[:1] in ("X", "x", "M", "m"):
            if re.search(r"nfet|nmos", line):
                kinds.add("n")
            if re.search(r"pfet|pmos", line):
                kinds.add("p")
    if len(kinds) != 1:
        raise MeasureError(f"{path}: expected devices of one kind, found {sorted(kinds) or 'none'}")
    return kinds.pop()


def elements(kit):
    _, _, view, cells = configuration(kit)
    subcircuit = subcircuits(read(view))
    if "qfg_ota" not in subcircuit:
        raise MeasureError(f"{view}: no subcircuit qfg_ota")
    found = []
    for instance in ELEMENTS[kit]:
        words = subcircuit["qfg_ota"][1].get(instance)
        if not words or words[-1] not in subcircuit:
            raise MeasureError(f"{view}: no element {instance} in qfg_ota")
        cell = words[-1]
        nets = dict(zip(subcircuit[cell][0], words[:-1]))
        gates = tuple(net for port, net in nets.items() if port.startswith("FG"))
        if not gates or "VG" not in nets or "VB" not in nets:
            raise MeasureError(f"{view}: {instance} ({cell}) lacks an FG, VG or VB port")
        kind = kind_of(REPO / cells.format(cell=cell))
        found.append(Element(instance, kind, gates, nets["VG"], nets["VB"]))
    return found


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error


# NETLIST
def netlist(view, probed):
    """The view with 0 V sources cut into pins of the qfg_ota instances."""
    lines = read(view).splitlines()
    heads = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", "qfg_ota"]]
    if not heads:
        raise MeasureError(f"{view}: no subcircuit qfg_ota")
    for instance, net, name in SUPPLIES + (PROBES if probed else ()):
        number = heads[0]
        while lines[number].split()[:1] != [".ends"]:
            words = lines[number].split()
            if words[:1] == [instance] and net in words[1:-1]:
                break
            number += 1
        else:
            raise MeasureError(f"{view}: no pin on {net} at {instance} in qfg_ota")
        side = f"{net}_{name}"
        words[1:-1] = [side if word == net else word for word in words[1:-1]]
        lines[number] = " ".join(words)
        lines.insert(number, f"V{name} {net} {side} 0")
    return "\n".join(lines) + "\n"


# DECK
def bench_circuit():
    """The op bench's sources, loads and OTA instance, without its title, comments and control."""
    path = REPO / "benches/qfg_ota/op.sp"
    circuit = []
    for line in read(path).splitlines()[1:]:
        if line.lower().startswith(".control"):
            break
        if line.split()[:1] and line.split()[0].lower() in (".nodeset", ".ic", ".option", ".options"):
            raise MeasureError(f"{path}: {line.split()[0]} in the bench, which this study leaves out")
        if line.strip() and not line.startswith("*"):
            circuit.append(line)
    if not any(line.lower().startswith("xdut ") for line in circuit):
        raise MeasureError(f"{path}: no xdut line")
    return circuit


def sky130_models(corner):
    # The library's sections hold nominal resistors and capacitors only, so the
    # section is written out with the corner's res and cap files, as signoff's
    # decks do.
    base = PDK_ROOT / "sky130A/libs.tech/combined"
    process = corner["process"]
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    rescap = f"res_{corner.get('res', 'typical')}__cap_{corner.get('cap', 'typical')}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    switches = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                              "process_mc_factor=1", "mismatch_factor=1")]
    return switches + [f".include {base / file}" for file in files]


def ihp_models(corner):
    base = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    # The diode library has no sf and fs sections, so those corners take dio_tt.
    diode = process if process in ("ss", "ff") else "tt"
    return [f".lib {base}/cornerMOSlv.lib mos_{process}",
            f".lib {base}/cornerMOShv.lib mos_{process}",
            f".lib {base}/cornerRES.lib res_{corner.get('res', 'typ')}",
            f".lib {base}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".lib {base}/cornerHBT.lib hbt_typ",
            f".lib {base}/cornerDIO.lib dio_{diode}",
            f".include {base}/sg13g2_bondpad.lib"]


MODELS = {"sky130A": sky130_models, "ihp-sg13g2": ihp_models}


def prints(found, probed):
    """Name and ngspice expression of every value a run writes to its log."""
    if probed:
        return [(f"i_{name}", f"i(v.xdut.v{name})") for name in GATE_CURRENTS]
    nets = set()
    for element in found:
        nets.update(net.lower() for net in element.gates + (element.vg, element.vb))
    values = [(net, f"v(xdut.{net})") for net in sorted(nets)]
    values += [(net, f"v({net})") for net in ("vdd", "outp", "outn")]
    return values + [(f"i_{name}", f"i(v.xdut.v{name})") for _, _, name in SUPPLIES]


def deck(kit, name, corner, options, found, probed):
    settings = "".join(f", {key} {corner[key]}" for key in ("res", "cap") if key in corner)
    return "\n".join([
        f"OTA floating gates at {name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C{settings}",
        *MODELS[kit](corner),
        f".option {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".include qfg_ota.spice",
        *bench_circuit(),
        ".control",
        "set num_threads=1",
        "op",
        *[f'echo "value {value} $&{expression}"' for value, expression in prints(found, probed)],
        ".endc",
        ".end",
    ]) + "\n"


# RUNS
def run(kit, name, corner, options, view, found, probed):
    folder = pathlib.Path(f"/tmp/baytiler-floating-gates-{kit}") / name / ("probed" if probed else "plain")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(PDK_ROOT / KITS[kit][1], folder / ".spiceinit")
    (folder / "qfg_ota.spice").write_text(netlist(view, probed))
    (folder / "op.sp").write_text(deck(kit, name, corner, options, found, probed))
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit, PDK_ROOT=str(PDK_ROOT))
    # ngspice's own iteration counts bound the run, not a clock
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{folder}: ngspice did not start ({error})") from error
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{folder / 'op.log'}: ngspice exited with {result.returncode}")
    return log


# LOG
def parse_log(text, names, where):
    """The value lines of a log. A garbled line or a missing name fails."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("value "):
            continue
        words = line.split()
        try:
            number = float(words[2]) if len(words) == 3 else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"{where}: garbled value line {line!r}")
        values[words[1]] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{where}: no value of {', '.join(missing)}")
    return values


def op_path(text, where):
    if "Transient op started" in text:
        if "Transient op finished successfully" not in text:
            raise MeasureError(f"{where}: transient op started and did not finish")
        return "transient fallback"
    if "Source stepping completed" in text:
        return "source stepping"
    if re.search(r"gmin stepping completed", text, re.IGNORECASE):
        return "gmin stepping"
    return "direct"


def read_corner(name, plain, probed, found):
    values = parse_log(plain, [value for value, _ in prints(found, False)], f"{name}, plain run")
    currents = None
    if op_path(probed, f"{name}, probed run") != "transient fallback":
        currents = parse_log(probed, [value for value, _ in prints(found, True)], f"{name}, probed run")
    return Corner(name, op_path(plain, f"{name}, plain run"), values, currents)


# TABLES
def offsets(corner, found):
    return [(f"{gate} - {element.vb}", 1000 * (corner.values[gate.lower()] - corner.values[element.vb.lower()]))
            for element in found for gate in element.gates]


def millivolts(value):
    return f"{value:+.1f}" if abs(value) < 10 else f"{value:+.0f}"


def largest(corners, found):
    """The largest |FG - VB| over every gate and corner, the first of equals."""
    best = None
    for corner in corners:
        for label, value in offsets(corner, found):
            if best is None or abs(value) > abs(best[0]):
                best = (value, label, corner.name)
    return best


def within(corners, found):
    return all(abs(value) <= LIMIT_MV for corner in corners for _, value in offsets(corner, found))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def report(kit, options, corners, found):
    labels = [label for label, _ in offsets(corners[0], found)]
    bias_ends = list(dict.fromkeys(element.vb for element in found))
    kinds = {"p": "VG - VSS for the pMOS kind", "n": "VDD - VG for the nMOS kind"}
    rooms = " and ".join(f"{kinds[kind]} ({', '.join(e.instance for e in found if e.kind == kind)})"
                         for kind in "pn" if any(e.kind == kind for e in found))
    value, label, where = largest(corners, found)
    lines = [f"## {kit}", "",
             f"Made by `{COMMAND} {kit}` in the repository root, with `{options}` from {KITS[kit][0]}.", "",
             "Each floating gate against the bias end of its element (mV):", ""]
    lines += table(["corner", "operating point"] + labels,
                   [[c.name, c.path] + [millivolts(v) for _, v in offsets(c, found)] for c in corners])
    lines += ["", f"Bias ends and each element's room (V). Room is {rooms}.", ""]
    lines += table(["corner", "operating point"] + bias_ends + [f"{e.instance} room" for e in found],
                   [[c.name, c.path] + [f"{c.values[vb.lower()]:.3f}" for vb in bias_ends]
                    + [f"{e.room(c.values):.3f}" for e in found] for c in corners])
    lines += ["", "Outputs, output stage current and gate currents. The gate currents come from a second run with "
              "0 V sources on FG1 and FG9, and are left out where that run fell back to transient op.", ""]
    rows = []
    for c in corners:
        # Subtracting from 0.0 turns a zero current into +0, not -0.
        gate = (["fallback", "fallback"] if c.currents is None
                else [f"{c.currents['i_gate1'] * 1e12:.3g}", f"{(0.0 - c.currents['i_gate9']) * 1e12:.3g}"])
        rows.append([c.name, c.path, f"{c.values['outp']:.3f}", f"{c.values['outn']:.3f}",
                     f"{c.values['i_outp_vdd'] * 1e6:.2f}", f"{(0.0 - c.values['i_outn_vss']) * 1e6:.2f}"] + gate)
    upper, lower = OUTPUT_DEVICES[kit]
    lines += table(["corner", "operating point", "OUTP (V)", "OUTN (V)", f"{upper} (uA)", f"{lower} (uA)",
                    "into M1's gates (pA)", "out of M9's gates (pA)"], rows)
    path = next(c.path for c in corners if c.name == where)
    lines += ["", f"The largest offset is {value:+.1f} mV, at {label} at {where} ({path}).",
              f"Every gate is within {LIMIT_MV:.0f} mV." if within(corners, found)
              else f"Not every gate is within {LIMIT_MV:.0f} mV.", ""]
    return "\n".join(lines)


def replace_section(text, kit, section):
    """The results file with this kit's section replaced, or added at its end."""
    parts = re.split(r"(?m)^(?=## )", text)
    ours = [i for i, part in enumerate(parts) if part.startswith(f"## {kit}\n")]
    if not ours:
        return text.rstrip("\n") + "\n\n" + section
    parts[ours[0]] = section + ("\n" if ours[0] < len(parts) - 1 else "")
    return "".join(parts)


# MAIN
def main(argv):
    if len(argv) != 2 or argv[1] not in KITS:
        print(f"usage: {COMMAND} KIT, KIT one of {', '.join(KITS)}", file=sys.stderr)
        return 2
    kit = argv[1]
    try:
        options, corner_limits, view, _ = configuration(kit)
        found = elements(kit)
        with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
            futures = {(name, probed): pool.submit(run, kit, name, corner, options, view, found, probed)
                       for name, corner in corner_limits.items() for probed in (False, True)}
        logs, errors = {}, []
        for job, future in futures.items():
            try:
                logs[job] = future.result()
            except MeasureError as error:
                errors.append(str(error))
        if errors:
            raise MeasureError("\n".join(errors))
        corners = [read_corner(name, logs[name, False], logs[name, True], found) for name in corner_limits]
        section = report(kit, options, corners, found)
    except MeasureError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(section)
    text = RESULTS.read_text() if RESULTS.exists() else "# The floating gates against their bias ends\n"
    RESULTS.write_text(replace_section(text, kit, section))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
