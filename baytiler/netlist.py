import json

from .description import DUMMY


def unit_name(letter, row, column):
    return f"X{'DUMMY' if letter == DUMMY else letter}_R{row}C{column}"


def write_spice(description, drawing, path):
    kit, device = description.kit, description.device
    w, l = description.w / 1000, description.l / 1000
    ports = description.ports()
    unit = kit.spice_length_unit
    lines = [f"* {description.name}: written by baytiler from {description.source}, not from the drawn shapes",
             f".subckt {description.name} {' '.join(ports)}"]
    junctions = ""
    if device.kind in ("nmos", "pmos"):
        # Each unit has a source and a drain diffusion of its own, as Magic extracts them. Without
        # them the models take a fixed junction, which is far from ours at a floating gate.
        sd = kit.rule("sd_length") / 1000
        area, perimeter = w * sd, 2 * (w + sd)
        a, p = f"{area:.6g}{kit.spice_area_unit}", f"{perimeter:.6g}{unit}"
        junctions = f" ad={a} as={a} pd={p} ps={p}"
    for letter, row, column, _ in drawing.units:
        t = description.unit_terminals(letter, row, column)
        lines.append(f"{unit_name(letter, row, column)} {' '.join(t.nets())} "
                     f"{device.model} w={w:g}{unit} l={l:g}{unit}{junctions}")
    lines.append(f".ends {description.name}")
    path.write_text("\n".join(lines) + "\n")


def write_pins(description, drawing, path):
    um = description.kit.dbu_um
    boundary = drawing.boxes("boundary")[0]
    data = {
        "cell": description.name,
        "kit": description.kit.name,
        "generator": "baytiler",
        "ports": description.ports(),
        "size_um": [round(boundary.width * um, 3), round(boundary.height * um, 3)],
        "pins": [{"net": net, "layer": metal,
                  "box_um": [round(v * um, 3) for v in (box.left, box.bottom, box.right, box.top)]}
                 for metal, box, net in sorted(drawing.pins, key=lambda pin: description.ports().index(pin[2]))],
        "units": {letter: count for letter, count in sorted(description.unit_counts().items())},
        "dummies": sum(1 for letter, *_ in drawing.units if letter == DUMMY),
        "stub_um": {letter: round(length * um, 3) for letter, length in sorted(drawing.stubs.items()) if letter != DUMMY},
    }
    path.write_text(json.dumps(data, indent=2) + "\n")
