"""First integrator noise breakdown"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from sapct.measure import MeasureError

DEVICES_FILE = "noise_devices.txt"
NETLIST_FILES = ("cells.spice", "run.sp")
TOP = ""

OTA, NETWORK, DAC, BIAS = "xamp", "xnet", "xdac", "xbias"
INPUTS = ("inp", "inn")
OUTPUTS = {"o1p", "o1n"}
LOAD_GATE = "pc"
KICK = "kick"
BLEED_GATE = "ibias"

GROUPS = {
    "pair": "Input pair",
    "loads": "First-stage loads",
    "guard": "Start guard",
    "ota": "Other OTA transistors",
    "switches": "Network switches",
    "dac": "DAC",
    "bias": "Bias block and other transistors",
    "resistors": "Resistors, by difference",
}

# Entries are printed with at least 7 digits, so a sum may exceed the total by rounding alone.
ROUNDING = 1e-5


@dataclass(frozen=True)
class Instance:
    nets: tuple
    model: str


@dataclass
class Cell:
    ports: tuple
    instances: dict


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    model: str
    nets: tuple
    uv: float


@dataclass(frozen=True)
class Breakdown:
    total_uv: float
    groups: dict
    devices: tuple
    listed_resistors_uv: float

    def share(self, uv):
        """Percent of the total noise power."""
        return 100 * uv ** 2 / self.total_uv ** 2


def statements(text, path):
    """Netlist statements in lower case, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    # drop control blocks and tidy parameter spacing
    kept, control = [], False
    for line in joined:
        line = line.lower()
        line = re.sub(r"\{[^}]*\}", "{}", line)
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif line.split()[0] == ".end":
            break
        elif not control:
            kept.append(line)
    return kept


def instance(words, path):
    """Nets and model of an X or M line."""
    if words[0].startswith("m"):
        if len(words) < 6 or "=" in words[5]:
            raise MeasureError(f"{path}: MOS line {' '.join(words)!r} has no drain, gate, source, bulk and model")
        return Instance(tuple(words[1:5]), words[5])
    plain = [word for word in words[1:] if "=" not in word and word != "params:"]
    if len(plain) < 2:
        raise MeasureError(f"{path}: instance line {' '.join(words)!r} has no nets and model")
    return Instance(tuple(plain[:-1]), plain[-1])


def read_netlists(paths):
    """Cells by name, with the top level under TOP."""
    cells = {TOP: Cell((), {})}
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise MeasureError(f"{path} is missing")
        scope = TOP
        for line in statements(path.read_text(), path):
            words = line.split()
            if words[0] == ".subckt":
                if len(words) < 2 or words[1] in cells:
                    raise MeasureError(f"{path}: subcircuit line {line!r} repeats or lacks a name")
                if scope != TOP:
                    raise MeasureError(f"{path}: subcircuit {words[1]} is defined inside {scope}")
                ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
                scope = words[1]
                cells[scope] = Cell(ports, {})
            elif words[0] == ".ends":
                if scope == TOP:
                    raise MeasureError(f"{path}: .ends outside a subcircuit")
                scope = TOP
            elif words[0][0] in "xm":
                if words[0] in cells[scope].instances:
                    raise MeasureError(f"{path}: {words[0]} appears twice in {scope or 'the top level'}")
                cells[scope].instances[words[0]] = instance(words, path)
        if scope != TOP:
            raise MeasureError(f"{path}: subcircuit {scope} has no .ends")
    return cells


def locate(cells, path):
    """Instance name and line of the kit device at a noise path, with its nets as its block names them.

    The block is the top-level instance the device sits in, so nets of nested cells are mapped
    through their ports, and nets private to a nested cell keep its instance path as a prefix.
    """
    parts = path.split(".")
    scope, mapping, inner = cells[TOP], None, ""
    for depth, name in enumerate(parts):
        found = scope.instances.get(name)
        if found is None:
            raise MeasureError(f"cannot classify {path}: {'.'.join(parts[:depth + 1])} is not in the netlists")
        nets = found.nets if mapping is None else tuple(mapping.get(net, f"{inner}.{net}" if inner else net)
                                                        for net in found.nets)
        child = cells.get(found.model)
        if child is None:
            return ".".join(parts[:depth + 1]), Instance(nets, found.model)
        if len(child.ports) != len(nets):
            raise MeasureError(f"{'.'.join(parts[:depth + 1])} has {len(nets)} nets, but {found.model} "
                               f"has {len(child.ports)} ports")
        if mapping is None:
            mapping = {}
        else:
            inner = f"{inner}.{name}" if inner else name
            mapping = dict(zip(child.ports, nets))
        scope = child
    raise MeasureError(f"cannot classify {path}: it ends at a subcircuit, not a device")


def ota_group(nets):
    """Group of a MOS inside the OTA, from its connections."""
    drain, gate, source, _ = nets
    ends = {drain, source}
    if gate in INPUTS:
        return "pair"
    if ends & OUTPUTS and gate == LOAD_GATE:
        return "loads"
    if ends & OUTPUTS and gate in (KICK, BLEED_GATE):
        return "guard"
    if KICK in ends:
        return "guard"
    return "ota"


def classify(cells, path):
    """Device name, group, model and nets of one MOS noise path."""
    name, found = locate(cells, path)
    if len(found.nets) != 4:
        raise MeasureError(f"cannot classify {path}: {name} has {len(found.nets)} terminals, not a MOS's four")
    block = name.split(".")[0] if "." in name else TOP
    if block == OTA:
        ota = cells[cells[TOP].instances[OTA].model]
        missing = [port for port in INPUTS if port not in ota.ports]
        if missing:
            raise MeasureError(f"the OTA cell has no input port {', '.join(missing)}")
        group = ota_group(found.nets)
    elif block == NETWORK:
        group = "switches"
    elif block == DAC:
        group = "dac"
    else:
        group = "bias"
    return name, group, found.model, found.nets


def read_entries(path):
    """Every name = value line of a print all file."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a name = value line: {line.strip()!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or (name.startswith("inoise") and value < 0):
            raise MeasureError(f"{path}:{number}: {name} = {text} is not a noise figure")
        entries[name] = value
    return entries


def split_entries(entries, path):
    """Total, MOS and resistor entries in V, each device once and without its noise sources."""
    if "inoise_total" not in entries:
        raise MeasureError(f"{path}: no inoise_total")
    mos, resistors, unknown = {}, {}, []

    # MOS entries, whose noise sources follow a dot
    dotted = {name[len("inoise_total."):]: value for name, value in entries.items()
              if name.startswith("inoise_total.")}
    for name, value in dotted.items():
        if name.rsplit(".", 1)[0] in dotted:
            continue
        if name.startswith("m."):
            mos[name[2:]] = value
        else:
            unknown.append(f"inoise_total.{name}")

    # resistor entries, whose noise sources follow an underscore
    underscored = {name[len("inoise_total_"):]: value for name, value in entries.items()
                   if name.startswith("inoise_total_")}
    for name, value in underscored.items():
        if "_" in name and name.rsplit("_", 1)[0] in underscored:
            continue
        if name.startswith("r"):
            resistors[name] = value
        else:
            unknown.append(f"inoise_total_{name}")

    if unknown:
        raise MeasureError(f"{path}: cannot classify {', '.join(sorted(unknown))}: neither a MOS nor a resistor")
    if not mos:
        raise MeasureError(f"{path}: no device entries, so the noise analysis lacks pts_per_summary")
    return entries["inoise_total"], mos, resistors


def breakdown(devices_path, netlist_paths):
    """Group figures in uV of one noise run's contribution file and netlists."""
    total, mos, resistors = split_entries(read_entries(devices_path), devices_path)
    cells = read_netlists(netlist_paths)
    if OTA not in cells[TOP].instances:
        raise MeasureError(f"no OTA instance {OTA} at the top level of {', '.join(map(str, netlist_paths))}")

    # each device's share of the differential figure is twice its entry
    devices = []
    for path, value in mos.items():
        name, group, model, nets = classify(cells, path)
        devices.append(Device(name, group, model, nets, 2e6 * value))
    devices.sort(key=lambda device: -device.uv)

    # group powers, and the resistors as what the transistors leave
    total_uv = 2e6 * total
    if total_uv <= 0:
        raise MeasureError(f"{devices_path}: total noise is {total_uv} uV")
    powers = {group: 0.0 for group in GROUPS}
    for device in devices:
        powers[device.group] += device.uv ** 2
    transistors = sum(powers.values())
    rest = total_uv ** 2 - transistors
    if rest < -ROUNDING * total_uv ** 2:
        raise MeasureError(f"{devices_path}: the transistors sum to {math.sqrt(transistors):.4g} uV, "
                           f"above the total of {total_uv:.4g} uV")
    powers["resistors"] = max(rest, 0.0)

    listed = math.sqrt(sum((2e6 * value) ** 2 for value in resistors.values())) if resistors else None
    groups = {group: math.sqrt(power) for group, power in powers.items()}
    return Breakdown(total_uv, groups, tuple(devices), listed)


def read_run(folder):
    """Breakdown of a noise run folder."""
    folder = Path(folder)
    return breakdown(folder / DEVICES_FILE, [folder / name for name in NETLIST_FILES])
