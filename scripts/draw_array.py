# Unit array layout

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
UNIT_GDS = BUILD / "cmim_1p5.gds"
TAP_GDS = BUILD / "ptap1.gds"
OUTPUT = BUILD / "cdac_array.gds"

# Kit layers as (layer, datatype)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)

# Unit grid
# The pitch is TopMetal1's width plus its space (1.64 um each), so the top-plate stripes of
# neighbouring columns and the dummy plates clear TM1.a and TM1.b. The PCell's MIM runs from 0 to
# 1.5 um and its Metal5 plate from -0.6 to 2.1 um.
PITCH = 3.28
MIM = 1.5
PLATE_LOW = -0.6
PLATE_HIGH = 2.1
STRIPE_LOW = -0.07
STRIPE_HIGH = 1.57

# Stop the stripe ends and the dummies' inner plate edges 0.12 um inside the MIM, as the PCell's
# own plate does, to keep the top plate further from the grounded dummy plates
PLATE_INSET = 0.12
COLUMNS = 32
ROWS = 16

# Rows whose units carry a top-plate stripe across, joining the column stripes
# Rows 3 and 12 keep the cross stripes' extra coupling away from the central rows, where the
# single units sit.
CROSS_ROWS = [3, 12]

# Bottom-plate tracks
# Six Metal4 slots fit under a unit's Metal5 plate. Slots 0 and 5 lie outside the top-plate
# stripe's shadow and are used first.
TRACK_WIDTH = 0.2
SLOTS = [-0.375 + 0.41 * index for index in range(6)]
SLOT_ORDER = [0, 5, 1, 4, 2, 3]
VIA_SIZE = 0.19
VIA_Y = 0.75

# Bus lines
BUS_WIDTH = 0.3
BUS_PITCH = 0.6
PORT_LENGTH = 0.6

# Dummy ties
# Each dummy's TopMetal1 plate reaches outward past its MIM to a TopVia1 on the Metal5 ring.
TIE_NEAR = 0.68
TIE_FAR = TIE_NEAR + 0.42
RING_REACH = TIE_FAR + 0.1
TIE_PLATE_REACH = TIE_FAR + 0.42

# Ring gap and plate growth
# The dummy ring sits 1 um further out than the unit pitch, which cuts the top plate's sidewall
# coupling to the dummies' grounded plates. Each active Metal5 plate grows to 0.24 um from its
# neighbours (Mn.e), so the top-plate stripes' fringe lands on the units' own bottom plates and
# not on the substrate.
RING_GAP = 1.0
PLATE_GROW = 0.17

# Edge stripe reach
# The edge columns' stripes widen outward over their units' plates, which grow outward as far.
# This gives those units the coupling that a neighbouring stripe gives the others (0.339 fF in
# the coupling map), so the 64-unit halves' edge quarters no longer pull their mean down.
EDGE_REACH = 0.25

# Central columns, left half
# The exchange search of scripts/coupling_map.py placed these rows from the coupling map, so that
# every piece's capacitance a unit lies within 0.3% of the 64-unit halves'. The 16-unit halves
# share the stripe-end and cross-stripe rows, and the single units sit in rows 6 to 9.
CENTRAL = {
    12: [("S1B16", [0, 2, 3, 4, 11, 12, 13, 15]), ("S0B8", [1, 8, 10]), ("S1B4", [9, 14]), ("S0A8", [5]),
         ("S0B2", [7]), ("S1A2", [6])],
    13: [("S0B16", [0, 2, 3, 4, 11, 12, 13, 15]), ("S1B8", [5, 10, 14]), ("S0B4", [1, 8]), ("S0A2", [9]),
         ("S0A8", [6]), ("S1B2", [7])],
    14: [("S1A16", [0, 2, 3, 4, 11, 12, 13, 15]), ("S0A4", [1, 8]), ("S0A8", [5, 7]), ("S1A4", [6, 9]),
         ("S0B8", [10]), ("S1B8", [14])],
    15: [("S0A16", [0, 2, 3, 4, 11, 12, 13, 15]), ("S1A8", [1, 5, 10, 14]), ("S0B1", [9]), ("S0U", [6]),
         ("S1B1", [8]), ("S1U", [7])],
}
PAIRS = {"S0A1": "S0U", "S0B1": "S0D", "S1A1": "S1U", "S1B1": "S1D"}
PARTNER = {**PAIRS, **{second: first for first, second in PAIRS.items()}}

HALVES = ["A64", "A32", "A16", "A8", "A4", "A2", "A1", "B64", "B32", "B16", "B8", "B4", "B2", "B1", "U", "D"]


def port(piece):
    """Port number of a piece named like S0A64 or S1U."""
    return 16 * int(piece[1]) + HALVES.index(piece[2:])


def row_y(row):
    y = row * PITCH
    return y - RING_GAP if row < 0 else y + RING_GAP if row >= ROWS else y


def column_x(column):
    x = column * PITCH
    return x - RING_GAP if column < 0 else x + RING_GAP if column >= COLUMNS else x


def place_pieces():
    """Map (column, row) to a port, point-symmetric about the array's centre."""
    placement = {}

    def put(column, row, piece):
        key = (column, row)
        if key in placement:
            raise SystemExit(f"draw_array: two pieces at column {column}, row {row}")
        placement[key] = port(piece)

    # Fill the outer columns by quarters
    # Quarters hold rows 0 to 3, 4 to 7, 8 to 11 and 12 to 15. The outer two carry a stripe end
    # and a cross stripe, so every 64 and 32-unit half gets equal shares of both.
    # The edge column gives each 64-unit half one quarter, since it lacks a neighbouring stripe.
    halves_64 = ["S0A64", "S1A64", "S0B64", "S1B64"]
    halves_32 = ["S0A32", "S1A32", "S0B32", "S1B32"]
    quarters = {0: {0: "S0A64", 1: "S0B64", 2: "S1B64", 3: "S1A64"}}
    ends = (halves_64 + halves_32) * 2 + halves_64 + ["S0B64", "S1B64"]
    middles = (halves_64 + halves_32) * 2 + halves_64 + ["S0A64", "S1A64"]
    for column in range(1, 12):
        index = 2 * (column - 1)
        quarters[column] = {0: ends[index], 3: ends[index + 1], 1: middles[index], 2: middles[index + 1]}
    for column, pieces in quarters.items():
        for quarter, piece in pieces.items():
            for row in range(4 * quarter, 4 * quarter + 4):
                put(column, row, piece)
                put(COLUMNS - 1 - column, ROWS - 1 - row, piece)

    # Fill the central columns
    # Each left column lists its rows, and its point image takes the other half of each piece.
    # The single units pair up instead, so each set's a1 and u, and b1 and d, share a centroid.
    for column, pieces in CENTRAL.items():
        for piece, rows in pieces:
            for row in rows:
                put(column, row, piece)
                put(COLUMNS - 1 - column, ROWS - 1 - row, PARTNER.get(piece, piece))

    # Check the count of every piece
    counts = [0] * 32
    for value in placement.values():
        counts[value] += 1
    wanted = [64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1] * 2
    if len(placement) != COLUMNS * ROWS or counts != wanted:
        raise SystemExit(f"draw_array: piece counts {counts} differ from {wanted}")
    return placement


def make_pcell(name, params, output):
    """Make one of the kit's PCells with KLayout, unless it is there."""
    if output.exists():
        print(f"draw_array: using {output.relative_to(ROOT)}")
        return
    print(f"draw_array: making the {name} PCell with KLayout")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("draw_array: PDK_ROOT is not set")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment["PCELL_NAME"] = name
    environment["PCELL_PARAMS"] = params
    environment["PCELL_OUTPUT"] = str(output)
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "scripts" / "kit_pcell.py")],
                   env=environment, check=True)
    if not output.exists():
        raise SystemExit(f"draw_array: KLayout wrote no {output.relative_to(ROOT)}")


def read_cell(path, name):
    """Read a one-cell GDS under a new name, without its labels."""
    cell = gdstk.read_gds(str(path)).cells[0]
    cell.name = name
    cell.remove(*cell.labels)
    return cell


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def unit_net(column, row):
    """Net name of one unit's bottom plate in the coupling-map copy."""
    return f"U{column:02d}R{row:02d}"


def draw(placement, unit, tap, unit_nets=False):
    """The array cell; with unit_nets, every unit's bottom plate is its own labelled net."""
    top = gdstk.Cell("cdac_array")

    # Place the active units
    for column, row in placement:
        top.add(gdstk.Reference(unit, (column_x(column), row_y(row))))

    # Widen the active bottom plates
    for column, row in placement:
        x, y = column_x(column), row_y(row)
        box(top, METAL5, x + PLATE_LOW - PLATE_GROW - EDGE_REACH * (column == 0),
            y + PLATE_LOW - PLATE_GROW,
            x + PLATE_HIGH + PLATE_GROW + EDGE_REACH * (column == COLUMNS - 1),
            y + PLATE_HIGH + PLATE_GROW)

    # Place the dummy ring
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
    ring += [(column, row) for column in (-1, COLUMNS) for row in range(ROWS)]
    for column, row in ring:
        top.add(gdstk.Reference(unit, (column_x(column), row_y(row))))

    # Join the dummy plates into one Metal5 ring
    left = column_x(-1) - RING_REACH
    right = column_x(COLUMNS) + MIM + RING_REACH
    bottom = row_y(-1) - RING_REACH
    upper = row_y(ROWS) + MIM + RING_REACH
    box(top, METAL5, left, bottom, right, row_y(-1) + PLATE_HIGH)
    box(top, METAL5, left, row_y(ROWS) + PLATE_LOW, right, upper)
    box(top, METAL5, left, bottom, column_x(-1) + PLATE_HIGH, upper)
    box(top, METAL5, column_x(COLUMNS) + PLATE_LOW, bottom, right, upper)

    # Tie each dummy's top plate to the ring
    # The plate and its TopVia1 reach outward, away from the active units.
    for column, row in ring:
        x, y = column_x(column), row_y(row)
        middle = MIM / 2
        if column == -1:
            box(top, TOPMETAL1, x - TIE_PLATE_REACH, y + STRIPE_LOW, x + MIM - PLATE_INSET, y + STRIPE_HIGH)
            box(top, TOPVIA1, x - TIE_FAR, y + middle - 0.21, x - TIE_NEAR, y + middle + 0.21)
        elif column == COLUMNS:
            box(top, TOPMETAL1, x + PLATE_INSET, y + STRIPE_LOW, x + MIM + TIE_PLATE_REACH, y + STRIPE_HIGH)
            box(top, TOPVIA1, x + MIM + TIE_NEAR, y + middle - 0.21, x + MIM + TIE_FAR, y + middle + 0.21)
        elif row == -1:
            box(top, TOPMETAL1, x + STRIPE_LOW, y - TIE_PLATE_REACH, x + STRIPE_HIGH, y + MIM - PLATE_INSET)
            box(top, TOPVIA1, x + middle - 0.21, y - TIE_FAR, x + middle + 0.21, y - TIE_NEAR)
        else:
            box(top, TOPMETAL1, x + STRIPE_LOW, y + PLATE_INSET, x + STRIPE_HIGH, y + MIM + TIE_PLATE_REACH)
            box(top, TOPVIA1, x + middle - 0.21, y + MIM + TIE_NEAR, x + middle + 0.21, y + MIM + TIE_FAR)

    # Draw the top-plate stripes and the cross stripes
    for column in range(COLUMNS):
        x = column_x(column)
        box(top, TOPMETAL1, x + STRIPE_LOW - EDGE_REACH * (column == 0), row_y(0) + PLATE_INSET,
            x + STRIPE_HIGH + EDGE_REACH * (column == COLUMNS - 1), row_y(ROWS - 1) + MIM - PLATE_INSET)
    for row in CROSS_ROWS:
        y = row_y(row)
        box(top, TOPMETAL1, column_x(0) + STRIPE_LOW - EDGE_REACH, y + STRIPE_LOW,
            column_x(COLUMNS - 1) + STRIPE_HIGH + EDGE_REACH, y + STRIPE_HIGH)

    # Place the bus lines beyond the ring
    # Ports 0 to 15 (copy set) leave at the bottom and 16 to 31 (lower set) at the top.
    bus_start = {0: bottom - 0.5, 1: upper + 0.5}
    port_left = left - 1.0

    def bus_line(number):
        side, index = divmod(number, 16)
        if side == 0:
            high = bus_start[0] - BUS_PITCH * index
            return high - BUS_WIDTH, high
        low = bus_start[1] + BUS_PITCH * index
        return low, low + BUS_WIDTH

    # Run one Metal4 track a piece along each column
    reach = {}
    for column in range(COLUMNS):
        rows_of = {}
        for (where, row), number in placement.items():
            if where == column:
                rows_of.setdefault(number, []).append(row)
        if len(rows_of) > len(SLOTS):
            raise SystemExit(f"draw_array: column {column} holds {len(rows_of)} pieces, more than the slots")
        for slot, number in zip(SLOT_ORDER, sorted(rows_of)):
            x = column_x(column) + SLOTS[slot]
            line_low, line_high = bus_line(number)
            rows = rows_of[number]
            if number < 16:
                track_low = line_low - 0.05
                track_high = row_y(max(rows)) + VIA_Y + 0.15
            else:
                track_low = row_y(min(rows)) + VIA_Y - 0.15
                track_high = line_high + 0.05
            box(top, METAL4, x, track_low, x + TRACK_WIDTH, track_high)
            centre = x + TRACK_WIDTH / 2
            for row in rows:
                y = row_y(row) + VIA_Y
                if unit_nets:
                    continue
                box(top, VIA4, centre - VIA_SIZE / 2, y - VIA_SIZE / 2, centre + VIA_SIZE / 2, y + VIA_SIZE / 2)
            y = (line_low + line_high) / 2
            box(top, VIA3, centre - VIA_SIZE / 2, y - VIA_SIZE / 2, centre + VIA_SIZE / 2, y + VIA_SIZE / 2)
            reach[number] = max(reach.get(number, port_left), x + TRACK_WIDTH + 0.1)

    # Draw the bus lines and label their ports
    for number in range(32):
        line_low, line_high = bus_line(number)
        box(top, METAL3, port_left, line_low, reach[number], line_high)
        label(top, METAL3_PIN, f"B{number}", port_left, line_low, port_left + PORT_LENGTH, line_high)

    # Tap the substrate under the corner dummy
    # This is the array's one substrate tie, so the wiring's capacitance to the substrate lands
    # on VSS.
    x, y = column_x(-1) + 0.36, row_y(-1) + 0.36
    top.add(gdstk.Reference(tap, (x, y)))
    for metal, via in ((METAL2, VIA1), (METAL3, VIA2), (METAL4, VIA3), (None, VIA4)):
        box(top, via, x + 0.295, y + 0.295, x + 0.485, y + 0.485)
        if metal:
            box(top, metal, x + 0.14, y + 0.14, x + 0.64, y + 0.64)

    # Label the top plate and the ground
    centre = (column_x(0) + column_x(COLUMNS - 1) + MIM) / 2
    y = row_y(CROSS_ROWS[0])
    label(top, TOPMETAL1_PIN, "TOP", centre - 0.82, y + STRIPE_LOW, centre + 0.82, y + STRIPE_HIGH)
    label(top, METAL5_PIN, "VSS", left, bottom, left + 1.0, bottom + 1.0)

    # Label each unit's bottom plate apart, for the coupling map
    # The cut Via4s leave every plate on its own net, and the tracks stay on their pieces' nets.
    if unit_nets:
        for column, row in placement:
            x, y = column_x(column), row_y(row)
            label(top, METAL5_PIN, unit_net(column, row), x + PLATE_LOW, y + PLATE_LOW, x + PLATE_LOW + 0.4,
                  y + PLATE_LOW + 0.4)
    return top


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    make_pcell("cmim", "w=1.5u,l=1.5u", UNIT_GDS)
    make_pcell("ptap1", "", TAP_GDS)
    unit = read_cell(UNIT_GDS, "cdac_unit_cmim")
    tap = read_cell(TAP_GDS, "cdac_substrate_tap")

    print("draw_array: placing 512 units and the dummy ring")
    placement = place_pieces()
    top = draw(placement, unit, tap)

    library = gdstk.Library("cdac_array", unit=1e-6, precision=1e-9)
    library.add(unit, tap, top)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"draw_array: wrote {OUTPUT.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
