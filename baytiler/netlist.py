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
    mos = device.kind in ("nmos", "pmos")
    if mos:
        # Each unit has a source and a drain diffusion, as Magic extracts them. Without them the
        # models take a fixed junction, which is far from ours at a floating gate. The end of a run
        # is a contacted diffusion of its own. Inside a stack the diffusion between two gates has no
        # contact, and each of the two units takes half its area and half its perimeter.
        sd, inner = kit.rule("sd_length") / 1000, kit.rule("gate_space") / 1000
        own = (f"{w * sd:.6g}{kit.spice_area_unit}", f"{2 * (w + sd):.6g}{unit}")
        shared = (f"{w * inner / 2:.6g}{kit.spice_area_unit}", f"{w + inner:.6g}{unit}")
    for letter, row, column, _ in drawing.units:
        t = description.unit_terminals(letter, row, column)
        junctions = ""
        if mos:
            start, count = description.stack_of(row, column)
            # in a stack each unit has its drain on the left; a run of one is its own at both ends
            drain = own if column == start else shared
            source = own if column == start + count - 1 else shared
            junctions = f" ad={drain[0]} as={source[0]} pd={drain[1]} ps={source[1]}"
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
