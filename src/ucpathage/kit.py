# ---------------------------------------------------------------------------
# kit.py    sky130A cell netlists, model sections and Liberty conventions
# ---------------------------------------------------------------------------

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .project import read_text

KITS = {"sky130": "sky130A"}
LIBRARY = "sky130_fd_sc_hd"
REFERENCE_CORNER = "tt_025C_1v80"

# supply and ground pins of the library's cells, in the order Liberty's voltage_map lists them
SUPPLY_PINS = ("VPWR", "KAPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class KitError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float

    @property
    def is_nmos(self):
        return "nfet" in self.model


@dataclass(frozen=True)
class Other:
    name: str
    nets: tuple
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    text: str

    @property
    def transistors(self):
        return [d for d in self.devices if isinstance(d, Device)]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(token):
    """Value of a SPICE number such as 1e+06u or 420000u."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", token.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {token!r}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise KitError(f"not a SPICE number: {token!r}") from error
    return value * _SI[match.group(2)] if match.group(2) else value


def parse_subcircuits(text, source="netlist"):
    circuits = {}
    current = None
    lines = []
    for number, raw in _joined(text):
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise KitError(f"{source}:{number}: .subckt inside {current.name}")
            words = line.split()
            if len(words) < 2:
                raise KitError(f"{source}:{number}: .subckt without a name")
            current = Subcircuit(words[1], words[2:], [], "")
            lines = [raw]
        elif lower.startswith(".ends"):
            if current is None:
                raise KitError(f"{source}:{number}: .ends without .subckt")
            lines.append(raw)
            current.text = "\n".join(lines) + "\n"
            circuits[current.name] = current
            current = None
        elif current is not None:
            lines.append(raw)
            if not line or line.startswith("*"):
                continue
            if lower.startswith("x"):
                current.devices.append(_device(line, source, number))
            else:
                raise KitError(f"{source}:{number}: unexpected line in {current.name}: {line}")
    if current is not None:
        raise KitError(f"{source}: {current.name} has no .ends")
    return circuits


def _joined(text):
    """Lines with their + continuations folded in, and the number of the first."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and joined:
            joined[-1][1] += " " + raw[1:]
        else:
            joined.append([number, raw])
    return joined


def _device(line, source, number):
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    if len(positional) < 3:
        raise KitError(f"{source}:{number}: device without nets and model: {line}")
    model = positional[-1]
    if "fet" not in model:
        return Other(words[0], tuple(positional[:-1]), model)
    if len(positional) != 5 or "w" not in params or "l" not in params:
        raise KitError(f"{source}:{number}: not a four-terminal device with w and l: {line}")

    # A multiplier or a drain area would be lost in the merge of parallel devices, so refuse it.
    other = sorted(set(params) - {"w", "l"})
    if other:
        raise KitError(f"{source}:{number}: transistor parameter {', '.join(other)} is not read: {line}")
    drain, gate, source_net, bulk, _ = positional

    # w=420000u is 0.42 in the kit's scale of 1e-6, so microns
    width = spice_number(params["w"])
    length = spice_number(params["l"])
    return Device(words[0], drain, gate, source_net, bulk, model, round(width, 6), round(length, 6))


def parallel_groups(transistors, shifts=None):
    """Transistors that one instance with a multiplier can stand for, each group in netlist order.

    Members share model, W, L, gate, body, the pair of drain and source nets in either order, and
    shift. A device without a shift never joins one with a shift of zero, since only the shifted
    one has a gate source.
    """
    shifts = shifts or {}
    groups = {}
    for device in transistors:
        shift = shifts.get(device.name)
        key = (device.model, device.width_um, device.length_um, device.gate, device.bulk,
               frozenset((device.drain, device.source)), None if shift is None else float(shift))
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def netlist_text(subcircuit, shifts=None, merge=False, name=None):
    """The subcircuit as a netlist, with a series gate source on each shifted transistor.

    A shift is a threshold shift in volts in the device's own polarity, so an NMOS gate sits
    that much below its net and a PMOS gate that much above, as an ideal source puts it. With
    merge, each parallel group is one instance with the multiplier m and one gate source, and
    takes the name and the drain and source order of its first member.
    """
    shifts = shifts or {}
    unknown = sorted(set(shifts) - {device.name for device in subcircuit.transistors})
    if unknown:
        raise KitError(f"{subcircuit.name} has no transistor {', '.join(unknown)}")
    for device in subcircuit.devices:
        if not isinstance(device, Device):
            raise KitError(f"{subcircuit.name}: {device.name} is not a transistor")
    if merge:
        groups = parallel_groups(subcircuit.transistors, shifts)
    else:
        groups = [[device] for device in subcircuit.transistors]

    name = name or subcircuit.name
    lines = [f".subckt {name} {' '.join(subcircuit.ports)}"]
    for group in groups:
        device = group[0]
        gate = device.gate
        if device.name in shifts:
            gate = f"{device.name}_gate"
            shift = float(shifts[device.name])
            if device.is_nmos:
                lines.append(f"Vshift_{device.name} {device.gate} {gate} dc {shift:.9g}")
            else:
                lines.append(f"Vshift_{device.name} {gate} {device.gate} dc {shift:.9g}")
        multiplier = f" m={len(group)}" if len(group) > 1 else ""
        lines.append(f"{device.name} {device.drain} {gate} {device.source} {device.bulk} {device.model} "
                     f"w={device.width_um:g} l={device.length_um:g}{multiplier}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

@dataclass
class Kit:
    name: str = "sky130"
    root: Path = field(default=None)

    def __post_init__(self):
        if self.name not in KITS:
            raise KitError(f"unknown kit {self.name!r}; this project knows {sorted(KITS)}")
        if self.root is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise KitError("PDK_ROOT is not set")
            self.root = Path(pdk_root) / KITS[self.name]
        self.root = Path(self.root)
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")

    # kit files
    @property
    def netlist_path(self):
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    @property
    def models_path(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def liberty_path(self):
        return self.root / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{REFERENCE_CORNER}.lib"

    @property
    def lef_path(self):
        return self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    def subcircuits(self):
        return _subcircuits(str(self.netlist_path))

    def subcircuit(self, cell):
        circuits = self.subcircuits()
        if cell not in circuits:
            raise KitError(f"{cell} is not in {self.netlist_path}")
        return circuits[cell]

    def model_lines(self, process="tt"):
        return _model_lines(str(self.models_path), process)

    def header(self):
        return _header(str(self.liberty_path))

    def highest_supply(self):
        """The highest supply among the kit's Liberty corners, such as 1.95 V of ff_n40C_1v95."""
        supplies = [int(match.group(1)) + int(match.group(2)) / 100
                    for match in (re.fullmatch(rf"{LIBRARY}__[a-z]+_n?\d+C_(\d)v(\d\d)\.lib", path.name)
                                  for path in self.liberty_path.parent.glob("*.lib")) if match]
        if not supplies:
            raise KitError(f"{self.liberty_path.parent} holds no Liberty corner named like {LIBRARY}__tt_025C_1v80.lib")
        return max(supplies)

    def index_grids(self, cell):
        return _index_grids(str(self.liberty_path), cell)

    def constraint_grids(self, cell):
        return _constraint_grids(self.liberty_path, cell)

    def area(self, cell):
        return _areas(str(self.lef_path)).get(cell) or _missing(f"{cell} has no SIZE in {self.lef_path}")


def _missing(message):
    raise KitError(message)


def _read(path):
    return read_text(path, KitError, "kit file")


@functools.lru_cache(maxsize=None)
def _subcircuits(path):
    circuits = parse_subcircuits(_read(path), path)
    if not circuits:
        raise KitError(f"{path} holds no subcircuit")
    return circuits


@functools.lru_cache(maxsize=None)
def _model_lines(path, process):
    """The .param and .include lines of one process section, with absolute paths."""
    folder = Path(path).parent
    inside = False
    lines = []
    for raw in _read(path).splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1] == process:
            inside = True
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".param":
            lines.append(raw.strip())
        elif inside and keyword == ".include":
            included = folder / words[1].strip("'\"")
            if not included.is_file():
                raise KitError(f"{path}: section {process} includes missing {included}")
            lines.append(f".include {included}")
        elif inside and keyword.startswith("."):
            raise KitError(f"{path}: unexpected {keyword} in section {process}")
    else:
        raise KitError(f"{path}: no section {process}")
    if not any(line.startswith(".include") for line in lines):
        raise KitError(f"{path}: section {process} includes nothing")
    return tuple(lines)


@functools.lru_cache(maxsize=None)
def _areas(path):
    areas = {}
    macro = None
    for line in _read(path).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = round(float(words[1]) * float(words[3]), 6)
            macro = None
    return areas


# ---------------------------------------------------------------------------
# Liberty conventions
# ---------------------------------------------------------------------------

HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass
class Header:
    attributes: dict
    capacitive_load_unit: tuple
    driver_template: str
    driver_waveform: str
    driver_waveform_name: str
    delay_template_prefix: str
    driver_template_name: str = "driver_waveform_template"

    def number(self, name):
        return float(self.attributes[name])

    @property
    def time_scale(self):
        return _unit_scale(self.attributes["time_unit"], "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return float(value) * _unit_scale(f"1{unit}", "f")

    def thresholds(self):
        """Delay and slew thresholds as fractions of the swing."""
        pct = self.number
        return {
            "input_rise": pct("input_threshold_pct_rise") / 100,
            "input_fall": pct("input_threshold_pct_fall") / 100,
            "output_rise": pct("output_threshold_pct_rise") / 100,
            "output_fall": pct("output_threshold_pct_fall") / 100,
            "slew_lower_rise": pct("slew_lower_threshold_pct_rise") / 100,
            "slew_upper_rise": pct("slew_upper_threshold_pct_rise") / 100,
            "slew_lower_fall": pct("slew_lower_threshold_pct_fall") / 100,
            "slew_upper_fall": pct("slew_upper_threshold_pct_fall") / 100,
            "derate": pct("slew_derate_from_library"),
        }


def _unit_scale(text, base):
    match = re.fullmatch(r"\s*1\s*([fpnum]?)" + base + r"\s*", text.strip('"').lower())
    if not match:
        raise KitError(f"unit {text!r} is not a power of ten of {base}")
    return {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(1)]


def _strip(value):
    return str(value).strip().strip('"')


def _group_text(text, start):
    """The text of the group whose header begins at start, up to its closing brace."""
    opening = text.find("{", start)
    if opening < 0:
        raise KitError("a group header has no opening brace")
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise KitError("a group is cut short before its closing brace")


@functools.lru_cache(maxsize=None)
def _liberty_parts(path):
    """Library header and cell groups, cut apart before parsing to keep it fast."""
    text = _read(path)
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise KitError(f"{path} has no cell group")
    cells = {}
    for match in re.finditer(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", text, re.M):
        cells[match.group(1)] = match.start()
    return text[:first.start()] + "\n}\n", cells, text


def parse_header(text, source="liberty"):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{source}: liberty-parser cannot read the header: {error}") from error
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise KitError(f"{source}: header attribute {name} is missing")
        attributes[name] = _strip(value)
    units = [a for a in library.attributes if a.name == "capacitive_load_unit"]
    if not units:
        raise KitError(f"{source}: header attribute capacitive_load_unit is missing")
    capacitive = tuple(_strip(v) for v in units[0].value)
    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise KitError(f"{source}: no normalized_driver_waveform group")
    waveform = waveforms[0]
    name = waveform.get("driver_waveform_name")
    if name is None:
        raise KitError(f"{source}: normalized_driver_waveform has no driver_waveform_name")
    template_name = _strip(waveform.args[0])
    templates = [g for g in library.get_groups("lu_table_template") if _strip(g.args[0]) == template_name]
    if not templates:
        raise KitError(f"{source}: no lu_table_template {template_name}")
    delay_templates = [_strip(g.args[0]) for g in library.get_groups("lu_table_template")
                       if re.fullmatch(r"del_\d+_\d+_\d+", _strip(g.args[0]))]
    if not delay_templates:
        raise KitError(f"{source}: no delay template named like del_1_7_7")
    prefix = delay_templates[0].rsplit("_", 2)[0]
    return Header(attributes, capacitive, str(templates[0]), str(waveform), _strip(name), prefix, template_name)


@functools.lru_cache(maxsize=None)
def _header(path):
    header_text, _, _ = _liberty_parts(path)
    return parse_header(header_text, path)


def _numbers(group, name):
    try:
        return [float(x) for x in group.get_array(name).flatten()]
    except Exception as error:
        raise KitError(f"{name} is not a list of numbers: {error}") from error


@functools.lru_cache(maxsize=None)
def _cell_group(path, cell):
    """One cell's group of the kit's Liberty, parsed alone."""
    _, cells, text = _liberty_parts(path)
    if cell not in cells:
        raise KitError(f"{cell} is not in {path}")
    try:
        return parse_liberty("library (x) {\n" + _group_text(text, cells[cell]) + "\n}\n").get_groups("cell")[0]
    except KitError as error:
        raise KitError(f"{path}: {cell}: {error}") from error
    except Exception as error:
        raise KitError(f"{path}: liberty-parser cannot read {cell}: {error}") from error


@functools.lru_cache(maxsize=None)
def _index_grids(path, cell):
    """(related_pin, pin) -> (index_1, index_2) of the kit's cell_rise tables of one cell."""
    group = _cell_group(path, cell)
    grids = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
            if not tables:
                continue
            table = tables[0]
            key = (_strip(timing["related_pin"]), _strip(pin.args[0]))
            grids[key] = (_numbers(table, "index_1"), _numbers(table, "index_2"))
    if not grids:
        raise KitError(f"{path}: {cell} has no delay table")
    return grids


@functools.lru_cache(maxsize=None)
def _constraint_grids(path, cell):
    """(timing_type, pin, related_pin) -> (indices, violation_delay_degrade_pct) of the kit's constraint tables.

    A setup or hold table has two indices, the related and the constrained pin's slews, and a
    pulse width one.
    """
    group = _cell_group(path, cell)
    grids = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = timing.get_groups("rise_constraint") or timing.get_groups("fall_constraint")
            if not tables or timing["timing_type"] is None:
                continue
            table = tables[0]
            indices = tuple(_numbers(table, name) for name in ("index_1", "index_2") if table[name] is not None)
            degrade = timing["violation_delay_degrade_pct"]
            key = (_strip(timing["timing_type"]), _strip(pin.args[0]), _strip(timing["related_pin"]))
            grids[key] = (indices, None if degrade is None else float(_strip(degrade)))
    if not grids:
        raise KitError(f"{path}: {cell} has no constraint table")
    return grids
