# Per-unit coupling map

# Extract the drawn array once with every unit's bottom plate on its own net. The copy cuts each
# unit's Via4 and labels its plate, so Magic gives the wiring capacitance from the top plate to
# every unit, and to every piece's track and bus line, apart. Magic runs as the array's signoff
# extraction does (the kit's magicrc, capacitance only, no threshold). With --search, the script
# instead exchanges central sites on extracted candidates and prints the central table.

import argparse
import importlib.util
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone.blocks import (MIM_AREA_F_PER_UM2, MIM_PERIMETER_F_PER_UM, BlockRunError,  # noqa: E402
                             spice_value, unit_deviations_pct)

SIZES = [64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1] * 2
UNIT_SIDE_UM = 1.5
UNIT_FF = 1e15 * (MIM_AREA_F_PER_UM2 * UNIT_SIDE_UM ** 2 + MIM_PERIMETER_F_PER_UM * 4 * UNIT_SIDE_UM)
SEARCH_SEED = 1
MAGICRC = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
DEFAULT_WORK = ROOT / "build" / "layout" / "coupling"
DEFAULT_MAP = ROOT / "tests" / "cases" / "coupling_map.csv"
UNIT_NET = re.compile(r"^U(\d\d)R(\d\d)$")

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "cdac_array"] eq 0}} {{ error {{the cell was not read}} }}
load "cdac_array"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o cdac_units.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class MapError(RuntimeError):
    """The extraction failed or its netlist could not be read."""


def load_drawer():
    spec = importlib.util.spec_from_file_location("draw_array", ROOT / "scripts" / "draw_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_copy(drawer, work):
    """Write the flattened copy with one net a unit; return its path and placement."""
    unit = drawer.read_cell(drawer.UNIT_GDS, "cdac_unit_cmim")
    tap = drawer.read_cell(drawer.TAP_GDS, "cdac_substrate_tap")
    placement = drawer.place_pieces()
    top = drawer.draw(placement, unit, tap, unit_nets=True)
    top.flatten()
    library = gdstk.Library("cdac_units", unit=1e-6, precision=1e-9)
    library.add(top)
    path = work / "cdac_units.gds"
    library.write_gds(str(path))
    return path, placement


def extract(gds, work, pdk_root):
    """Run Magic on the copy; return the netlist's path."""
    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds))
    rcfile = Path(pdk_root) / MAGICRC
    if not rcfile.is_file():
        raise MapError(f"no magicrc at {rcfile}")
    with open(work / "extract.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                              cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=1800)
    text = (work / "extract.log").read_text()
    if done.returncode != 0 or "SCRIPT FINISHED" not in text:
        raise MapError(f"Magic failed, see {work / 'extract.log'}")
    netlist = work / "cdac_units.spice"
    if not netlist.is_file():
        raise MapError(f"Magic wrote no {netlist}")
    return netlist


def read_couplings(netlist, top="TOP"):
    """Capacitance from the top plate to each other net, and the MIM count on each, in fF."""
    couplings, units = {}, {}
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise MapError(f"{netlist}: cannot read '{line}'")
            try:
                value = spice_value(words[3], netlist)
            except BlockRunError as error:
                raise MapError(str(error)) from None
            if top in words[1:3]:
                other = words[2] if words[1] == top else words[1]
                couplings[other] = couplings.get(other, 0.0) + value * 1e15
        elif words[0][0] in "Xx" and "cap_cmim" in words:
            if words[1] == top:
                units[words[2]] = units.get(words[2], 0) + 1
    return couplings, units


def coupling_map(netlist, placement, columns, rows):
    """Per-unit coupling table and each piece's track coupling, in fF."""
    couplings, units = read_couplings(netlist)
    table = [[None] * columns for _ in range(rows)]
    for net, value in couplings.items():
        match = UNIT_NET.match(net)
        if match:
            table[int(match.group(2))][int(match.group(1))] = value
    missing = [(column, row) for column, row in placement if table[row][column] is None]
    if missing:
        raise MapError(f"{netlist}: no coupling to the top plate for units {missing[:5]}")
    lonely = [net for net in units if not UNIT_NET.match(net)]
    if lonely or len(units) != len(placement):
        raise MapError(f"{netlist}: {len(units)} unit nets with a MIM, expected {len(placement)}; others {lonely[:5]}")
    tracks = [couplings.get(f"B{number}", 0.0) for number in range(32)]
    return table, tracks


def write_map(path, table, tracks, source):
    lines = [
        "# Per-unit coupling map of cdac_array, generated by scripts/coupling_map.py; do not edit",
        f"# Source: Magic extraction of {source} with one net a unit bottom plate",
        "# Wiring capacitance from the top plate to each unit's bottom plate in fF, MIM not included",
        "# One line a row from row 0, one value a column from column 0",
    ]
    for row in table:
        lines.append(",".join(f"{value:.5f}" for value in row))
    lines.append("# Track and bus line of each piece B0 to B31 to the top plate in fF")
    lines.append("tracks," + ",".join(f"{value:.5f}" for value in tracks))
    Path(path).write_text("\n".join(lines) + "\n")


def read_map(path, columns=32, rows=16):
    """The table and track couplings that write_map wrote."""
    path = Path(path)
    if not path.is_file():
        raise MapError(f"{path}: no coupling map")
    table, tracks = [], None
    for line in path.read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        words = line.split(",")
        try:
            if words[0] == "tracks":
                tracks = [float(word) for word in words[1:]]
            else:
                table.append([float(word) for word in words])
        except ValueError:
            raise MapError(f"{path}: cannot read '{line}'") from None
    if len(table) != rows or any(len(row) != columns for row in table) or tracks is None or len(tracks) != 32:
        raise MapError(f"{path}: expected {rows} rows of {columns} values and 32 track values")
    return table, tracks


def deviations(table, tracks, placement):
    """Each piece's capacitance a unit against the 64-unit halves' mean, in percent, from the map."""
    wiring = np.array(tracks, dtype=float)
    units = np.zeros(32, dtype=int)
    for (column, row), number in placement.items():
        wiring[number] += table[row][column]
        units[number] += 1
    return unit_deviations_pct(units * UNIT_FF + wiring, units)


# Central search
# A state maps each left central site (column, row) to the piece drawn there; its point image
# takes the same piece, or the partner of a single unit.

def central_state(drawer):
    return {(column, row): piece for column, pieces in drawer.CENTRAL.items() for piece, rows in pieces for row in rows}


def central_table(state):
    table = {}
    for (column, row), piece in sorted(state.items()):
        entries = table.setdefault(column, {})
        entries.setdefault(piece, []).append(row)
    return {column: sorted(entries.items(), key=lambda item: (-len(item[1]), item[0]))
            for column, entries in table.items()}


def size_of(piece):
    return int(piece[3:]) if piece[3:].isdigit() else 1


def valid(drawer, state):
    """The placement rules that the layout tests hold, on the central columns."""
    singles = set(drawer.PARTNER)
    ends = {0, drawer.ROWS - 1}
    classes = {}
    for column in drawer.CENTRAL:
        if len({piece for (where, _), piece in state.items() if where == column}) > len(drawer.SLOTS):
            return False
    for (column, row), piece in state.items():
        if piece in singles:
            if column != drawer.COLUMNS // 2 - 1 or abs(row - (drawer.ROWS - 1) / 2) > 2.5:
                return False
            continue
        counts = classes.setdefault(size_of(piece), {}).setdefault(piece, [0, 0])
        counts[0] += row in ends
        counts[1] += row in drawer.CROSS_ROWS
    return all(len({tuple(value) for value in pieces.values()}) == 1 for pieces in classes.values())


def evaluate(drawer, state, work, pdk_root):
    """Largest and rms deviation of the drawn candidate, from its own one-net-a-unit extraction."""
    drawer.CENTRAL = central_table(state)
    gds, placement = draw_copy(drawer, work)
    table, tracks = coupling_map(extract(gds, work, pdk_root), placement, drawer.COLUMNS, drawer.ROWS)
    found = deviations(table, tracks, placement)
    return float(np.abs(found).max()), float(np.sqrt(np.mean(found ** 2))), found


def propose(drawer, state, generator):
    """Exchange two central sites, in one column pair or in every column at once."""
    sites = sorted(state)
    moved = dict(state)
    if generator.random() < 0.3:
        first, second = generator.sample(range(drawer.ROWS), 2)
        for column in drawer.CENTRAL:
            moved[(column, first)], moved[(column, second)] = state[(column, second)], state[(column, first)]
    elif generator.random() < 0.15:
        site = generator.choice([site for site in sites if state[site] in drawer.PARTNER])
        moved[site] = drawer.PARTNER[state[site]]
    else:
        first, second = generator.sample(sites, 2)
        moved[first], moved[second] = state[second], state[first]
    return moved


def search(drawer, evaluations, work, pdk_root):
    """Hill-climb the central sites on the extracted candidates, a fixed count of evaluations."""
    generator = random.Random(SEARCH_SEED)
    state = central_state(drawer)
    if not valid(drawer, state):
        raise MapError("the starting central table breaks a placement rule")
    worst, rms, _ = evaluate(drawer, state, work, pdk_root)
    print(f"coupling_map: start, spread {worst:.3f}%, rms {rms:.3f}%", flush=True)
    tried = 0
    while tried < evaluations:
        candidate = propose(drawer, state, generator)
        if candidate == state or not valid(drawer, candidate):
            continue
        tried += 1
        found_worst, found_rms, _ = evaluate(drawer, candidate, work, pdk_root)
        # Keep a smaller spread, or the same spread with a smaller rms
        if found_worst < worst - 1e-4 or (abs(found_worst - worst) <= 1e-4 and found_rms < rms):
            state, worst, rms = candidate, found_worst, found_rms
            print(f"coupling_map: evaluation {tried}, spread {worst:.3f}%, rms {rms:.3f}%", flush=True)
    drawer.CENTRAL = central_table(state)
    return state, worst


def print_central(drawer):
    print("CENTRAL = {")
    for column, pieces in sorted(drawer.CENTRAL.items()):
        print(f"    {column}: {[(piece, rows) for piece, rows in pieces]},")
    print("}")


def main():
    parser = argparse.ArgumentParser(description="Extract the array's per-unit coupling map")
    parser.add_argument("--work", type=Path, default=DEFAULT_WORK, help="folder for the copy and Magic's run")
    parser.add_argument("--output", type=Path, default=DEFAULT_MAP, help="map to write")
    parser.add_argument("--search", type=int, default=0, help="evaluations of a central placement search")
    parser.add_argument("--cross", default="", help="cross-stripe rows to search with, such as 2,13")
    arguments = parser.parse_args()
    arguments.work = arguments.work.resolve()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("coupling_map: PDK_ROOT is not set")
    drawer = load_drawer()
    arguments.work.mkdir(parents=True, exist_ok=True)
    for made in (drawer.UNIT_GDS, drawer.TAP_GDS):
        if not made.is_file():
            raise SystemExit(f"coupling_map: no {made.relative_to(ROOT)}, run make layout first")

    if arguments.search:
        if arguments.cross:
            drawer.CROSS_ROWS = [int(row) for row in arguments.cross.split(",")]
        try:
            search(drawer, arguments.search, arguments.work, pdk_root)
        except MapError as error:
            raise SystemExit(f"coupling_map: {error}") from None
        print_central(drawer)
        return 0

    print("coupling_map: drawing the copy with one net a unit")
    gds, placement = draw_copy(drawer, arguments.work)
    print(f"coupling_map: extracting {gds} with Magic")
    try:
        netlist = extract(gds, arguments.work, pdk_root)
        table, tracks = coupling_map(netlist, placement, drawer.COLUMNS, drawer.ROWS)
    except MapError as error:
        raise SystemExit(f"coupling_map: {error}") from None
    write_map(arguments.output, table, tracks, "the copy drawn by scripts/draw_array.py")
    found = deviations(table, tracks, placement)
    for size in sorted(set(SIZES), reverse=True):
        pieces = [number for number in range(32) if SIZES[number] == size]
        print(f"coupling_map: {size}-unit pieces " + " ".join(f"B{number} {found[number]:+.3f}%" for number in pieces))
    print(f"coupling_map: spread {np.abs(found).max():.3f}% of the 64-unit halves' mean a unit")
    values = [value for row in table for value in row]
    print(f"coupling_map: {len(values)} units, {min(values):.4f} to {max(values):.4f} fF, "
          f"{sum(values):.2f} fF in all, tracks {sum(tracks):.2f} fF")
    print(f"coupling_map: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
