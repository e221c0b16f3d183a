"""Terminal voltages of MOS devices"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Name the kit's MOS models and the passives that carry no rating here
MOS_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PASSIVES = {"cap_cmim", "rsil", "rppd", "rhigh"}
GROUNDS = {"0", "gnd"}

# Count gate to bulk only while the channel is off
# A device is on when its gate is more than this past the nearer of source and drain.
ON_THRESHOLD_V = 0.4

# Judge a voltage as held when it lasts this long, on a grid this fine
HOLD_S = 1e-9
GRID_STEPS = 200

PAIRS = {"gs": "gate to source", "gd": "gate to drain", "ds": "drain to source", "gb": "gate to bulk, off"}


class StressError(RuntimeError):
    """A netlist or record that cannot be read."""


@dataclass(frozen=True)
class Device:
    path: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    pair: str
    time_s: float

    def describe(self):
        return f"{self.value:.4f} V on {self.device} {PAIRS[self.pair]} at {self.time_s * 1e9:.2f} ns"


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(*texts):
    """Ports and body lines of every subcircuit in the given netlists."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(words)
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no .ends")
    return found


def flatten(library, cell, path, nodes, inside=False, stressed=frozenset()):
    """MOS devices under one instance, with ngspice's hierarchical node names.

    Only devices within an instance of a stressed cell are returned, or all when inside is set.
    """
    if cell not in library:
        raise StressError(f"no subcircuit {cell} in the netlist")
    ports, body = library[cell]
    if len(ports) != len(nodes):
        raise StressError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    mapping = dict(zip(ports, nodes))

    def node(name):
        if name in GROUNDS:
            return "0"
        return mapping.get(name, f"{path}.{name}")

    devices = []
    for words in body:
        element = words[0]
        if element[0] in "crl" or element.startswith("."):
            continue
        if element[0] == "m":
            raise StressError(f"{path}.{element}: plain M elements are not read; place the kit's MOS subcircuits")
        if element[0] != "x":
            raise StressError(f"{path}.{element}: element of an unknown kind")
        positional = [word for word in words[1:] if "=" not in word]
        target, connections = positional[-1], positional[:-1]
        name = f"{path}.{element}"
        here = inside or target in stressed
        if target in MOS_KINDS:
            if len(connections) != 4:
                raise StressError(f"{name}: a MOS device needs four nodes, found {len(connections)}")
            if here:
                drain, gate, source, bulk = (node(n) for n in connections)
                devices.append(Device(name, MOS_KINDS[target], drain, gate, source, bulk))
        elif target in PASSIVES:
            continue
        else:
            devices += flatten(library, target, name, [node(n) for n in connections], here, stressed)
    return devices


def stressed_devices(texts, top, instance, nodes, stressed):
    """Every MOS device inside the stressed cells under the top instance of the bench."""
    library = subcircuits(*texts)
    for cell in stressed:
        if cell not in library:
            raise StressError(f"no subcircuit {cell} in the netlist")
    devices = flatten(library, top, instance, [n.lower() for n in nodes], False, frozenset(stressed))
    if not devices:
        raise StressError(f"no MOS device inside {', '.join(sorted(stressed))}")
    return devices


def read_raw(path):
    """Time and named real vectors of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: the simulation wrote no record")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    # Read the counts and the variable names
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3:
                raise StressError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header gives no variable or point count") from None
    if "complex" in fields.get("flags", "") or len(names) != count or count < 2:
        raise StressError(f"{path}: expected {count} real variables, found {len(names)}")

    # Read the points
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: the record holds a value that is not a number")
    time_s = values[:, 0]
    if points < 2 or np.any(np.diff(time_s) <= 0):
        raise StressError(f"{path}: the time column is not increasing")
    return time_s, {name: values[:, index] for index, name in enumerate(names)}


def voltage(vectors, node):
    """One node's voltage from a record, zero for ground."""
    if node == "0":
        return None
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise StressError(f"the record has no voltage of node {node}")


def pair_voltages(device, vectors, zero):
    """Vgs, Vgd, Vds and Vgb of one device, Vgb set to zero while the channel is on."""
    drain, gate, source, bulk = (zero if (v := voltage(vectors, n)) is None else v for n in device.nodes)
    if device.kind == "n":
        on = gate - np.minimum(source, drain) > ON_THRESHOLD_V
    else:
        on = np.maximum(source, drain) - gate > ON_THRESHOLD_V
    return {"gs": gate - source, "gd": gate - drain, "ds": drain - source, "gb": np.where(on, 0.0, gate - bulk)}


def sliding_minimum(values, width):
    """Least value of each window of width samples, one per window start."""
    count = values.size - width + 1
    if count < 1:
        return np.array([])
    padded = np.concatenate([values, np.full((-values.size) % width, np.inf)])
    blocks = padded.reshape(-1, width)
    prefix = np.minimum.accumulate(blocks, axis=1).ravel()
    suffix = np.minimum.accumulate(blocks[:, ::-1], axis=1)[:, ::-1].ravel()
    starts = np.arange(count)
    return np.minimum(suffix[starts], prefix[starts + width - 1])


def held(time_s, values, hold_s=HOLD_S, steps=GRID_STEPS):
    """Largest magnitude held for hold_s or longer, and when it starts.

    The record is sampled on a grid of hold_s / steps, and each window of hold_s keeps its least
    magnitude.
    """
    if time_s[-1] - time_s[0] < hold_s:
        raise StressError("the record is shorter than one hold")
    step = hold_s / steps
    grid = np.arange(time_s[0], time_s[-1] + step / 2, step)
    magnitude = np.abs(np.interp(grid, time_s, values))
    windows = sliding_minimum(magnitude, steps + 1)
    best = int(np.argmax(windows))
    return float(windows[best]), float(grid[best])


def worst(time_s, vectors, devices, hold_s=HOLD_S):
    """Worst held and worst peak voltage over all pairs of all devices."""
    zero = np.zeros_like(time_s)
    candidates = []
    best_peak = None
    for device in devices:
        for pair, values in pair_voltages(device, vectors, zero).items():
            index = int(np.argmax(np.abs(values)))
            peak = Worst(float(abs(values[index])), device.path, pair, float(time_s[index]))
            candidates.append((peak, values))
            if best_peak is None or peak.value > best_peak.value:
                best_peak = peak

    # Check held voltages in falling order of peak, since none holds more than its peak
    best_held = None
    for peak, values in sorted(candidates, key=lambda item: -item[0].value):
        if best_held is not None and peak.value <= best_held.value:
            break
        value, start = held(time_s, values, hold_s)
        if best_held is None or value > best_held.value:
            best_held = Worst(value, peak.device, peak.pair, start)
    return best_held, best_peak


def save_nodes(devices):
    """The node voltages that the devices need, for a .save line."""
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    return [f"v({node})" for node in nodes]
