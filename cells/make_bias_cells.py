#!/usr/bin/env python3
"""Writes the descriptions of the QFG bias elements and their reference chain under cells/<kit>/ from
the sizes that sizing/ota.py wrote (sizing/sizes/<kit>.toml), for every kit or the kits named."""
import argparse
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from baytiler.array import draw  # noqa: E402
from baytiler.description import parse_description  # noqa: E402
from sizing.elements import kit_gates  # noqa: E402

KITS = {"sky130A": {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt"},
        "ihp-sg13g2": {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"}}


# PATTERN
def half_row(counts, series):
    """Half a row's letters: a series device as one stack of its half, every other device as single
    units of its half. The single units of each device are spread evenly along the half, and so are the
    stacks among themselves."""
    singles = {letter: n // 2 for letter, n in counts.items() if letter not in series and n // 2}
    stacks = [letter for letter in counts if letter in series and counts[letter] // 2]
    places = [((k + 0.5) / n, letter) for letter, n in singles.items() for k in range(n)]
    places += [((k + 0.5) / len(stacks), letter) for k, letter in enumerate(stacks)]
    row = []
    for _, letter in sorted(places):
        row += [letter] * (counts[letter] // 2 if letter in series else 1)
    return row


def odd_device(counts):
    odd = [letter for letter, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise SystemExit(f"devices {', '.join(odd)} all have odd counts; one array centres one at most")
    return odd[0] if odd else None


def stacks(pattern, series):
    """The lengths of the stacks of each series device in a pattern, longest first."""
    found = {}
    for row in pattern:
        k = 0
        while k < len(row):
            n = len(row[k:]) - len(row[k:].lstrip(row[k]))
            if row[k] in series:
                found.setdefault(row[k], []).append(n)
            k += n
    return {letter: sorted(lengths, reverse=True) for letter, lengths in found.items()}


def candidates(counts, series):
    """Patterns in which every device is centred, on its sites and as drawn, and the units of each series
    device stand side by side in stacks. One row mirrored about its middle: the odd device, or else the
    largest series device whose count no other series device shares, as one stack, in the middle, and
    every other device split into two mirrored halves. Where every count is even, also two rows, the
    second the first turned through half a turn, each series device a stack of half its units in each
    row. Two rows at most, so that every diffusion lies near the guard ring (LU.b on ihp-sg13g2 asks
    20 um). A pattern in which two series devices of one count, such as the pair of an element, stand
    in stacks of other lengths is left out, so that such devices are drawn alike."""
    odd = odd_device(counts)
    shared = {n for n in (counts[letter] for letter in series) if [counts[x] for x in series].count(n) > 1}
    unique = [letter for letter in sorted(series) if counts[letter] not in shared]
    centre = odd or max(unique, key=lambda letter: counts[letter], default=None)
    middle = [centre] * (1 if odd and centre not in series else counts[centre]) if centre else []
    rest = dict(counts)
    if centre:
        rest[centre] -= len(middle)
    half = half_row(rest, series)
    found = [["".join(half + middle + half[::-1])]]
    if not odd:
        half = half_row(counts, series)
        found.insert(0, ["".join(half), "".join(half[::-1])])
    alike = []
    for pattern in found:
        lengths = stacks(pattern, series)
        if all(lengths[a] == lengths[b] for a in series for b in series if counts[a] == counts[b]):
            alike.append(pattern)
    # The two rows always draw them alike, and one row is the only candidate only where an odd device
    # takes the middle, which leaves every series device two equal halves: some candidate is kept.
    return alike


def drawn_area(text):
    """The area of a description's drawing, in nm2."""
    boundary = draw(parse_description(tomllib.loads(text), "candidate", "candidate")).boxes("boundary")[0]
    return boundary.width * boundary.height


# DESCRIPTIONS
def device_lines(letter, d, g, s, series=False):
    lines = ["", f"[devices.{letter}]", f'd = "{d}"', f'g = "{g}"', f's = "{s}"']
    return lines + (["series = true"] if series else [])


def description(kit, kind, w, l, devices, comment):
    """The description text, with the pattern of least drawn area among the candidates."""
    counts = {letter: n for letter, (n, *_) in devices.items()}
    series = {letter for letter, (*_, in_series) in devices.items() if in_series}
    if kind == "n":
        bulk, ring = "VSS", "ptap"
    else:
        bulk = "VDD" if any(s == "VDD" for _, _, _, s, _ in devices.values()) else "VB"
        ring = "ntap"
    comment = comment + ["Units in series side by side are drawn as one stack. Of one mirrored row and two rows turned",
                         "through half a turn, the generator keeps the pattern of the smaller drawing."]

    def text(pattern):
        lines = [f"# {line}" if line else "#" for line in comment]
        lines += ["# Written by cells/make_bias_cells.py from sizing/sizes; do not edit.",
                  f'kit = "{kit}"', f'device = "{KITS[kit][kind]}"', "matched = false",
                  "pattern = [" + ", ".join(f'"{row}"' for row in pattern) + "]",
                  "dummy_ring = 1", f'guard_ring = "{ring}"', f'bulk = "{bulk}"', "", "[unit]", f"w = {w:g}",
                  f"l = {l:g}"]
        for letter, (_, d, g, s, in_series) in devices.items():
            lines += device_lines(letter, d, g, s, in_series)
        return "\n".join(lines) + "\n"

    texts = [text(pattern) for pattern in candidates(counts, series)]
    return min(texts, key=drawn_area)


def element_cell(kit, gate, element, alone):
    kind, n, k = element["kind"], element["series"], element["replicas"]
    if alone:
        devices = {"A": (n, "FG", "VG", "VB", True)}
        what = [f"The bias element of {gate} alone: device A, {n} units in series from the bias end VB to the",
                "floating gate FG, its gate on VG."]
    else:
        devices = {"A": (n, "FGA", "VG", "VB", True), "B": (n, "FGB", "VG", "VB", True)}
        what = [f"The bias element of the pair {gate}: devices A and B, {n} units in series each from the bias end",
                "VB to the floating gates FGA and FGB, their gates on VG."]
    devices["R"] = (k, "VG", "VG", "VB", False)
    well = "its source and well on VB" if kind == "p" else "its source on VB and its body on VSS"
    feed = "a current sink" if kind == "p" else "a current source"
    comment = what + [f"R is the replica, {k} diode-connected units on VG, {well}, fed by {feed} of the",
                      "reference chain. The element then conducts about I_PR/(N k UT) at zero volts across it."]
    return description(kit, kind, element["w"], element["l"], devices, comment)


LETTERS = "ABCEFGHJKLMNPQRSTU"                  # D is a dummy


def chain_cells(kit, sizes, replicas):
    """The chain's nMOS and pMOS cells: each stage's diode, the output that feeds the next stage, and one
    output for every replica that hangs on the stage."""
    chain = sizes["chain"]
    stages = {name: value for name, value in chain.items() if isinstance(value, dict)}
    # A stage that no replica hangs on, and that feeds no stage one does, is left out with the output
    # that would feed it.
    needed = {element["output_stage"] for _, element in replicas}
    while True:
        more = {name for name, stage in stages.items() if stage.get("feeds") in needed} - needed
        if not more:
            break
        needed |= more
    stages = {name: dict(stage) for name, stage in stages.items() if name in needed}
    for stage in stages.values():
        if stage.get("feeds") not in stages:
            stage.pop("feeds", None)
    nets = {name: f"{name}D" for name in stages}              # a stage's diode node
    first = next(name for name in stages if name not in {s.get("feeds") for s in stages.values()})
    nets[first] = "IREF"
    cells = {"n": {}, "p": {}}
    outputs = {"n": [], "p": []}
    letters = {"n": iter(LETTERS), "p": iter(LETTERS)}
    for name, stage in stages.items():
        kind = stage["kind"]
        rail = "VSS" if kind == "n" else "VDD"
        letter = next(letters[kind])
        cells[kind][letter] = (stage["diode"], nets[name], nets[name], rail, False)
        outputs[kind].append(f"{letter}, the diode of stage {name}")
        if "feeds" in stage:
            letter = next(letters[kind])
            cells[kind][letter] = (stage["series"], nets[stage["feeds"]], nets[name], rail, True)
            outputs[kind].append(f"{letter}, {stage['series']} in series into stage {stage['feeds']}")
    for gate, element in replicas:
        stage = element["output_stage"]
        kind = stages[stage]["kind"]
        rail = "VSS" if kind == "n" else "VDD"
        letter = next(letters[kind])
        cells[kind][letter] = (element["output_series"], f"S{gate[2:]}", nets[stage], rail, True)
        outputs[kind].append(f"{letter}, {element['output_series']} in series to the replica of {gate}")
    texts = {}
    for kind, devices in cells.items():
        if not devices:
            continue
        name = "pr_ref_n" if kind == "n" else "pr_ref_p"
        comment = [f"The {'nMOS' if kind == 'n' else 'pMOS'} half of the reference chain of the QFG bias elements.",
                   "Each stage's diode takes the current of the stage before it (IREF, a copy of IBIAS, into the",
                   "first), and outputs of units in series copy it down. Its node is named after the stage."]
        comment += [f"  {line}" for line in outputs[kind]]
        texts[name] = description(kit, kind, chain["w"], chain["l"], devices, comment)
    return texts


def gates_of(gates):
    """(gate, alone) for every array: the pairs once, a gate drawn alone once for each of its nets."""
    for gate, spec in gates.items():
        for name in spec.get("alone", []):
            yield gate, name
        if "alone" not in spec:
            yield gate, None


def write(kit, plan, sizes_folder, out):
    with open(sizes_folder / f"{kit}.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    texts = {}
    gates = kit_gates(plan, kit)
    for gate, spec in gates.items():
        texts[spec.get("cell", f"pr_{spec['role']}")] = element_cell(kit, gate, sizes["element"][gate], "alone" in spec)
    replicas = [(name or gate, sizes["element"][gate]) for gate, name in gates_of(gates)]
    texts.update(chain_cells(kit, sizes, replicas))
    (out / kit).mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / kit / f"{name}.toml").write_text(text)
    return sorted(texts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default=ROOT / "sizing" / "sizes", type=pathlib.Path)
    parser.add_argument("--out", default=HERE, type=pathlib.Path)
    parser.add_argument("kits", nargs="*", default=list(KITS))
    args = parser.parse_args(argv)
    with open(ROOT / "sizing" / "plan.toml", "rb") as handle:
        plan = tomllib.load(handle)
    for kit in args.kits:
        print(kit, " ".join(write(kit, plan, args.sizes, args.out)))


if __name__ == "__main__":
    main()
