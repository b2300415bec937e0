import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import BaytilerError

TABLES = Path(__file__).parent / "kits"


def kit_names():
    return sorted(path.stem for path in TABLES.glob("*.toml"))


@dataclass(frozen=True)
class ContactLevel:
    cut: str
    size: int
    space: int
    landing: str
    enclosure: int
    landing_space: int


@dataclass(frozen=True)
class Via:
    cut: str
    lower: str
    upper: str
    size: int
    enclosure: int              # by both metals, on every side


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    min_w: int = 0
    min_l: int = 0
    implant: str = ""
    threshold: str = ""
    well: str = ""
    c_area: float = 0.0         # fF/um2, a capacitor's typical area density
    plate: str = ""             # a capacitor's bottom plate metal
    dielectric: str = ""        # its top plate layer over the plate
    top_cut: str = ""           # the cut from the top plate up to top_metal
    top_metal: str = ""


class Kit:
    def __init__(self, table):
        self.name = table["kit"]
        self.grid = table["grid"]
        self.dbu_um = table["dbu_um"]
        self.substrate_tap = table["substrate_tap"]
        self.well_tap = table["well_tap"]
        self.tap_implants = dict(table["tap_implants"])
        self.poly_contact_marker = table["poly_contact_marker"]
        self.spice_length_unit = table["spice_length_unit"]
        self.spice_area_unit = table["spice_area_unit"]
        self.contacts = [ContactLevel(**level) for level in table["contacts"]]
        self.layers = {name: tuple(pair) for name, pair in table["layers"].items()}
        self.labels = {name: tuple(pair) for name, pair in table["labels"].items()}
        self.pins = {name: tuple(pair) for name, pair in table["pins"].items()}
        self.rules = dict(table["rules"])
        self.devices = {name: Device(name=name, **fields) for name, fields in table["devices"].items()}
        self.extraction = table["extraction"]
        self.track_layer = table["track_layer"]
        self.metals = list(table["metals"])
        self.vias = [Via(**via) for via in table["vias"]]
        self.stub_widths = dict(table["stub_widths"])
        self.least_area = dict(table["least_area"])
        self.checks = list(table["checks"])
        self.own_rules = dict(table.get("own_rules", {}))

    def vias_between(self, start, end):
        """The via levels from metal start to metal end, in the order a stack from start meets them."""
        low, high = sorted((self.metals.index(start), self.metals.index(end)))
        levels = [via for via in self.vias if low <= self.metals.index(via.lower) < high]
        levels.sort(key=lambda via: self.metals.index(via.lower), reverse=self.metals.index(start) > self.metals.index(end))
        return levels

    def rule(self, name):
        return self.rules[name]

    def nm(self, um):
        """Microns to whole nanometres."""
        return round(um * 1000)


def load_kit(name, source="kit"):
    names = kit_names()
    if name not in names:
        raise BaytilerError(source, "kit", f"'{name}' is not a kit; accepted: {', '.join(names)}")
    with open(TABLES / f"{name}.toml", "rb") as handle:
        return Kit(tomllib.load(handle))
