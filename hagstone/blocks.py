"""Block runs that give the model its parameters"""

import re
import time
from pathlib import Path

import numpy as np

from hagstone import hold
from hagstone.model import PIECES, UNIT_SIDE_UM
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DESIGN = ROOT / "design"
UNIT_DECK_COUNT = 500
AC_FREQUENCY = 1e6
# Hold one plate low and one high in a single run, and interpolate between them
HOLD_LEVELS_V = [0.03]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockRunError(RuntimeError):
    """A block run that failed or printed nothing to read."""


def run_ngspice(folder, name, text):
    """Run one deck in its own folder; return its output and CPU seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    wall = time.monotonic()
    try:
        output, cpu = run_batch(folder, deck.name, f"{name}.log")
    except NgspiceError as error:
        raise BlockRunError(f"{name}: {error}") from None
    print(f"model: {name} took {cpu:.1f} s of CPU, {time.monotonic() - wall:.1f} s of wall time", flush=True)
    return output, cpu


def printed(output, name, deck="deck"):
    """The one value that a deck printed as 'name = value'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, flags=re.MULTILINE)
    if len(values) != 1:
        raise BlockRunError(f"{deck}: expected one '{name} = value' line, found {len(values)}")
    value = float(values[0])
    if not np.isfinite(value):
        raise BlockRunError(f"{deck}: {name} is {value}")
    return value


def plain_deck(path, header, netlist, cells):
    """A plain bench deck with the corner's header and netlist in place of its block includes."""
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if match:
            target = (Path(path).parent / match.group(1)).resolve()
            if target.parent == DESIGN and target.stem in cells:
                continue
            line = f".include {target}"
        body.append(line)
    return "\n".join([f"* {lines[0]}", f".include {header}", f".include {netlist}", *body, ""])


def netlist_units(netlist, cell="cdac_array"):
    """MIM units on each bottom-plate port of the array, counted through the netlist's hierarchy."""
    subcircuits = read_subcircuits(netlist)
    if cell not in subcircuits:
        raise BlockRunError(f"{netlist}: no subcircuit {cell}")

    def count(name, nets, totals):
        for line in subcircuits[name]["lines"]:
            words = [word for word in line.split() if "=" not in word]
            if not words[0].lower().startswith("x"):
                continue
            master = words[-1].lower()
            pins = [nets.get(pin, pin) for pin in words[1:-1]]
            if master == "cap_cmim":
                totals[(pins[0], pins[1])] = totals.get((pins[0], pins[1]), 0) + 1
            elif master in subcircuits:
                count(master, dict(zip(subcircuits[master]["ports"], pins)), totals)
        return totals

    ports = subcircuits[cell]["ports"]
    top = ports[0]
    totals = count(cell, {port: port for port in ports}, {})
    units = np.array([totals.get((top, ports[1 + piece]), 0) for piece in range(PIECES)])
    if np.any(units == 0):
        raise BlockRunError(f"{netlist}: pieces {list(np.flatnonzero(units == 0))} have no MIM unit")
    return units


def piece_capacitances(folder, header, netlist):
    """Each piece's capacitance to the top plate and the top plate's capacitance to VSS."""
    sources = "\n".join(f"VPIECE{piece} b{piece} 0 0" for piece in range(PIECES))
    ports = " ".join(f"b{piece}" for piece in range(PIECES))
    currents = " ".join(f"i(vpiece{piece})" for piece in range(PIECES))
    text = f"""* Piece capacitances of one array side
.include {header}
.include {netlist}
VTOP top 0 dc {{vcm}} ac 1
{sources}
VGROUND ground 0 0
XARRAY top {ports} ground cdac_array
.ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
.control
run
wrdata pieces.dat {currents} i(vground)
.endc
.end
"""
    run_ngspice(folder, "pieces", text)
    capacitances = read_ac_capacitances(Path(folder) / "pieces" / "pieces.dat", PIECES + 1)
    return capacitances[:PIECES], float(capacitances[PIECES])


def read_ac_capacitances(path, count):
    """Capacitances from the imaginary parts of an AC wrdata record of currents at 1 V."""
    if not Path(path).is_file():
        raise BlockRunError(f"{path}: the AC run wrote no record")
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] != 3 * count:
        raise BlockRunError(f"{path}: {data.shape[1]} columns, expected {3 * count}")
    imaginary = data[0, 2::3]
    capacitances = np.abs(imaginary) / (2.0 * np.pi * AC_FREQUENCY)
    if not np.all(np.isfinite(capacitances)):
        raise BlockRunError(f"{path}: a capacitance is not a number")
    return capacitances


def unit_sigma(folder, header):
    """Mean and relative sigma of the kit's MIM unit, with the kit's mismatch section loaded."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(cap_\w+)\s*$", text, flags=re.MULTILINE)
    if not match:
        raise BlockRunError(f"{header}: no cap corner to load the mismatch section of")
    library, section = match.groups()
    if section.endswith("_mismatch"):
        section = section[: -len("_mismatch")]

    # Swap the header's cap section for its mismatch twin
    # ngspice keeps the first cap_cmim it reads, so loading the twin after the header has no effect.
    corner = re.sub(r"^\.lib\s+\S*cornerCAP\.lib\s+cap_\w+\s*$", f".lib {library} {section}_mismatch",
                    text, flags=re.MULTILINE)
    units = "\n".join(
        f"XUNIT{index} top b{index} cap_cmim w={UNIT_SIDE_UM}u l={UNIT_SIDE_UM}u\nVUNIT{index} b{index} 0 0"
        for index in range(UNIT_DECK_COUNT)
    )
    currents = " ".join(f"i(vunit{index})" for index in range(UNIT_DECK_COUNT))
    text = f"""* Mismatch of {UNIT_DECK_COUNT} MIM units
{corner}
VTOP top 0 dc 0 ac 1
{units}
.ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
.control
run
wrdata units.dat {currents}
.endc
.end
"""
    run_ngspice(folder, "units", text)
    values = read_ac_capacitances(Path(folder) / "units" / "units.dat", UNIT_DECK_COUNT)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1) / mean)
    return mean, sigma


def comparator_noise(folder, header, netlist, cells):
    """Input-referred noise of the comparator, a .noise estimate, in volts."""
    output, _ = run_ngspice(folder, "comparator_noise", plain_deck(BENCHES / "comparator_noise.sp", header, netlist, cells))
    return printed(output, "vn_rms_mv", "comparator_noise") * 1e-3


def comparator_offset(folder, header, netlist, cells):
    """Input offset of the comparator without mismatch, in volts."""
    output, _ = run_ngspice(folder, "comparator_offset", plain_deck(BENCHES / "comparator_offset.sp", header, netlist, cells))
    return printed(output, "vos_mv", "comparator_offset") * 1e-3


def trim_step(folder, header, netlist, cells):
    """The comparator trim's mean step a word, in volts, from the sweep deck's two ends."""
    deck = plain_deck(BENCHES / "comparator_trim_sweep.sp", header, netlist, cells)

    # Search only the two ends, all that the mean step needs, in a fifth of the sweep's time
    words = "compose words values 0 1 2 3 4 7 8 15 16 31 32 63 64 65 126 127"
    if deck.count(words) != 1:
        raise BlockRunError("comparator_trim_sweep: the deck's word list is not the one this run replaces")
    output, _ = run_ngspice(folder, "comparator_trim_sweep", deck.replace(words, "compose words values 0 127"))
    step = printed(output, "step_mean_mv", "comparator_trim_sweep") * 1e-3
    if step <= 0.0:
        raise BlockRunError(f"comparator_trim_sweep: the trim's mean step is {step * 1e3:.4f} mV, not above zero")
    return step


def settling(folder, header, netlist, cells):
    """Settling time of the weight-256 move to 0.5 LSB, in seconds, from the settle deck."""
    output, _ = run_ngspice(folder, "dac_settle", plain_deck(BENCHES / "dac_settle.sp", header, netlist, cells))
    return printed(output, "settle_ns", "dac_settle") * 1e-9


def hold_drift(folder, header, netlist, cells, levels=HOLD_LEVELS_V):
    """Each plate's level after the lift and its change through one conversion, sorted by level, in volts.

    Each run samples the P plate at one level and the N plate mirrored about the common mode, so
    each level gives two points. cells is unused, since the hold run places the whole core.
    """
    try:
        vdd, vref, vcm = hold.header_levels(header)
    except hold.HoldRunError as error:
        raise BlockRunError(f"hold: {error}") from None
    plates, drifts = [], []
    for level in levels:
        name = f"hold_{level:.2f}".replace(".", "v")
        try:
            result = hold.run_hold(Path(folder) / name, header, netlist, vdd, vref, vcm, plate=level)
        except hold.HoldRunError as error:
            raise BlockRunError(f"hold at {level} V: {error}") from None
        for line in hold.report(result, f"model: {name}"):
            print(line, flush=True)
        for side in result.plates:
            plates.append(side.lifted)
            drifts.append(side.moved)
    order = np.argsort(plates)
    return np.array(plates)[order], np.array(drifts)[order]


# Kit's typical cap_cmim densities, per um2 of area and um of perimeter
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
HALF_UNITS = 64
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
SPICE_VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpfa])?$", flags=re.IGNORECASE)


def spice_value(text, where):
    """A SPICE number with an optional scale suffix, such as 0.0895f or 1.5u."""
    match = SPICE_VALUE.match(text)
    if not match:
        raise BlockRunError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def read_subcircuits(netlist):
    """Ports and element lines of each subcircuit, with continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise BlockRunError(f"{netlist}: no such netlist")
    subcircuits = {}
    current = None
    for raw in path.read_text().splitlines():
        line = raw.split(" $")[0].strip()
        if line.startswith("+") and current is not None:
            if not current["lines"]:
                current["ports"] += line[1:].split()
            else:
                current["lines"][-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BlockRunError(f"{netlist}: a .subckt line without a name")
            current = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            subcircuits[words[1].lower()] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(line)
    return subcircuits


def netlist_wiring(netlist, cell="cdac_array"):
    """Extracted wiring capacitance from the top plate to each piece's port, and the MIM unit's capacitance.

    Both are in farads. The wiring sums every capacitor between the top-plate port and a piece's
    port through the hierarchy. The unit is the kit's typical cap_cmim of the netlist's w and l,
    which every unit must share.
    """
    subcircuits = read_subcircuits(netlist)
    if cell not in subcircuits:
        raise BlockRunError(f"{netlist}: no subcircuit {cell}")
    sizes = set()

    def walk(name, nets, pairs):
        for line in subcircuits[name]["lines"]:
            words = line.split()
            where = f"{netlist}: '{line}'"
            kind = words[0][0].lower()
            if kind == "c":
                if len(words) < 4:
                    raise BlockRunError(f"{where} has no value")
                ends = tuple(nets.get(pin, f"{name}/{pin}") for pin in words[1:3])
                pairs.append((ends, spice_value(words[3], where)))
            elif kind == "x":
                positional = [word for word in words if "=" not in word]
                master = positional[-1].lower()
                pins = [nets.get(pin, f"{name}/{pin}") for pin in positional[1:-1]]
                if master == "cap_cmim":
                    given = dict(word.lower().split("=", 1) for word in words if "=" in word)
                    if "w" not in given or "l" not in given:
                        raise BlockRunError(f"{where} gives no w and l")
                    sizes.add((spice_value(given["w"], where), spice_value(given["l"], where)))
                elif master in subcircuits:
                    walk(master, dict(zip(subcircuits[master]["ports"], pins)), pairs)
        return pairs

    ports = subcircuits[cell]["ports"]
    if len(ports) < PIECES + 1:
        raise BlockRunError(f"{netlist}: {cell} has {len(ports)} ports, fewer than the top plate and {PIECES} pieces")
    pairs = walk(cell, {port: port for port in ports}, [])
    if len(sizes) != 1:
        raise BlockRunError(f"{netlist}: expected one cap_cmim size, found {sorted(sizes)}")
    (width, length), = sizes
    width_um, length_um = width * 1e6, length * 1e6
    unit = MIM_AREA_F_PER_UM2 * width_um * length_um + MIM_PERIMETER_F_PER_UM * 2 * (width_um + length_um)
    top = ports[0]
    index = {port: piece for piece, port in enumerate(ports[1:PIECES + 1])}
    wiring = np.zeros(PIECES)
    for (first, second), value in pairs:
        if top in (first, second):
            other = second if first == top else first
            if other in index:
                wiring[index[other]] += value
    return wiring, unit


def unit_deviations_pct(capacitances, units):
    """Each piece's capacitance a unit against the mean a unit of the 64-unit halves, in percent."""
    capacitances = np.asarray(capacitances, dtype=float)
    units = np.asarray(units)
    if capacitances.shape != units.shape or np.any(units <= 0) or not np.all(np.isfinite(capacitances)):
        raise BlockRunError(f"unit deviations need a positive count for each of {len(capacitances)} pieces")
    halves = units == HALF_UNITS
    if not np.any(halves):
        raise BlockRunError(f"no piece of {HALF_UNITS} units among {units.tolist()}")
    per_unit = capacitances / units
    return 100.0 * (per_unit / per_unit[halves].mean() - 1.0)


def unit_spread_pct(netlist, cell="cdac_array", unit_capacitance=None):
    """Largest deviation of any piece's capacitance a unit from the 64-unit halves' mean, in percent.

    Reads the extracted netlist alone: each piece is its MIM units plus its wiring to the top
    plate. The unit is the kit's typical cap_cmim unless unit_capacitance (farads) is given.
    """
    wiring, typical = netlist_wiring(netlist, cell)
    units = netlist_units(netlist, cell)
    unit = typical if unit_capacitance is None else float(unit_capacitance)
    if not unit > 0:
        raise BlockRunError(f"unit capacitance {unit} is not positive")
    return float(np.abs(unit_deviations_pct(units * unit + wiring, units)).max())
