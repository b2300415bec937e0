"""A block: instances of primitive cells and their nets, netlisted from its description."""
import json
from dataclasses import dataclass
from pathlib import Path

from .errors import BaytilerError, read_toml
from .kit import kit_names, load_kit

TOP_FIELDS = {"ports", "instance"}
INSTANCE_FIELDS = {"name", "cell", "nets"}
OPTIONAL_FIELDS = {"kits"}      # the kits that build the instance; every kit when absent


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict                  # cell port -> block net
    kits: list = None           # the kits that build it; None: every kit


@dataclass
class Block:
    name: str
    source: str
    ports: list
    instances: list


def _fail(source, field, message):
    raise BaytilerError(source, field, message)


def _net(source, field, value):
    if not isinstance(value, str) or not value.isidentifier():
        _fail(source, field, f"{value!r} is not a net name")
    return value


def read_block(path):
    """An instance with kits = [...] belongs to those kits only, so that one description serves
    kits whose cells differ in their ports. Its name may then stand once for each kit."""
    path = Path(path)
    source = path.name
    table = read_toml(path)
    unknown = sorted(set(table) - TOP_FIELDS)
    if unknown:
        _fail(source, unknown[0], f"unknown field; accepted: {', '.join(sorted(TOP_FIELDS))}")
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports:
        _fail(source, "ports", "give the block's ports as a list of net names")
    ports = [_net(source, "ports", port) for port in ports]
    if len(set(ports)) != len(ports):
        _fail(source, "ports", "a port is listed twice")
    known = kit_names()
    instances, names = [], set()
    for k, entry in enumerate(table.get("instance", [])):
        field = f"instance[{k}]"
        accepted = INSTANCE_FIELDS | OPTIONAL_FIELDS
        extra = sorted(set(entry) - accepted)
        if extra:
            _fail(source, f"{field}.{extra[0]}", f"unknown field; accepted: {', '.join(sorted(accepted))}")
        for key in sorted(INSTANCE_FIELDS):
            if key not in entry:
                _fail(source, f"{field}.{key}", "missing")
        kits = entry.get("kits")
        if kits is not None:
            if not isinstance(kits, list) or not kits or not all(isinstance(kit, str) for kit in kits):
                _fail(source, f"{field}.kits", "give the kits as a list of kit names")
            for kit in kits:
                if kit not in known:
                    _fail(source, f"{field}.kits", f"'{kit}' is not a kit; accepted: {', '.join(known)}")
            if len(set(kits)) != len(kits):
                _fail(source, f"{field}.kits", "a kit is listed twice")
        name = _net(source, f"{field}.name", entry["name"])
        for kit in kits or known:
            if (name, kit) in names:
                _fail(source, f"{field}.name", f"'{name}' names two instances")
            names.add((name, kit))
        if not isinstance(entry["nets"], dict):
            _fail(source, f"{field}.nets", "must be a table of cell port = block net")
        nets = {port: _net(source, f"{field}.nets.{port}", net) for port, net in entry["nets"].items()}
        instances.append(Instance(name, entry["cell"], nets, kits))
    if not instances:
        _fail(source, "instance", "a block needs at least one instance")
    return Block(path.stem, source, ports, instances)


def cell_ports(block, instance, cells, kit):
    """The ports of an instance's cell from its pin view, in subcircuit order."""
    pins = Path(cells) / kit.name / f"{instance.cell}.json"
    if not pins.exists():
        _fail(block.source, f"instance {instance.name}.cell", f"'{instance.cell}' is not a built cell of {kit.name}")
    return json.loads(pins.read_text())["ports"]


def instances_of(block, kit_name):
    """The instances that the kit builds."""
    return [instance for instance in block.instances if instance.kits is None or kit_name in instance.kits]


def check_nets(block, cells, kit):
    """Every cell port is wired exactly once, every port of the block is used, and no inner net
    stops at a single pin."""
    uses = {}
    for instance in instances_of(block, kit.name):
        ports = cell_ports(block, instance, cells, kit)
        missing = [port for port in ports if port not in instance.nets]
        if missing:
            _fail(block.source, f"instance {instance.name}.nets", f"port {missing[0]} of {instance.cell} is not wired; "
                                                                  f"its ports: {', '.join(ports)}")
        unknown = [port for port in instance.nets if port not in ports]
        if unknown:
            _fail(block.source, f"instance {instance.name}.nets.{unknown[0]}",
                  f"{instance.cell} has no such port; its ports: {', '.join(ports)}")
        for net in instance.nets.values():
            uses[net] = uses.get(net, 0) + 1
    unused = [port for port in block.ports if port not in uses]
    if unused:
        _fail(block.source, "ports", f"port {unused[0]} reaches no instance")
    single = sorted(net for net, count in uses.items() if count == 1 and net not in block.ports)
    if single:
        _fail(block.source, "instance", f"net {single[0]} reaches one pin only")


def write_block(block, cells, kit, path):
    check_nets(block, cells, kit)
    lines = [f"* {block.name}: written by baytiler from {block.source} for {kit.name}, "
             f"with the subcircuits of its cells", ""]
    for cell in dict.fromkeys(instance.cell for instance in instances_of(block, kit.name)):
        lines.append((Path(cells) / kit.name / f"{cell}.spice").read_text().rstrip("\n"))
        lines.append("")
    lines.append(f".subckt {block.name} {' '.join(block.ports)}")
    for instance in instances_of(block, kit.name):
        ports = cell_ports(block, instance, cells, kit)
        lines.append(f"X{instance.name} {' '.join(instance.nets[port] for port in ports)} {instance.cell}")
    lines.append(f".ends {block.name}")
    path.write_text("\n".join(lines) + "\n")


def build_block(description, kit_name, cells, out):
    block = read_block(description)
    kit = load_kit(kit_name, "--kit")
    folder = Path(out) / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    write_block(block, cells, kit, folder / f"{block.name}.spice")
    return folder / f"{block.name}.spice"
