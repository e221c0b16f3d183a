"""Own layout rule checks"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# Layers, as the kit numbers them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Latch-up tie distance
# The reach is a polygon inscribed in the 20 um circle, so a point it passes lies within 20 um.
# Its 256 corners cut at most 20 * (1 - cos(pi / 256)) = 1.5 nm from the circle.
TIE_DISTANCE_UM = 20.0
REACH_CORNERS = 256

# Wide-line spacing, as (layers, wider than, run above, space)
WIDE_RULES = [
    (("Metal1",), 0.3, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The layout could not be read or checked."""


@dataclass
class Violation:
    rule: str
    layer: str
    box_um: tuple
    text: str


@dataclass
class Report:
    top: str
    counts: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)

    @property
    def clean(self):
        return not self.violations


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read it as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def box_um(layout, box):
    unit = layout.dbu
    return (round(box.left * unit, 3), round(box.bottom * unit, 3), round(box.right * unit, 3), round(box.top * unit, 3))


def reach_circle(radius_dbu):
    """A polygon inscribed in a circle of the given radius about the origin."""
    points = [kdb.Point(int(radius_dbu * math.cos(2 * math.pi * index / REACH_CORNERS)),
                        int(radius_dbu * math.sin(2 * math.pi * index / REACH_CORNERS)))
              for index in range(REACH_CORNERS)]
    return kdb.Polygon(points)


def check_latchup(layout, top, report):
    """Every part of an N+ area outside a well lies within 20 um of a substrate tie."""
    to_dbu = 1.0 / layout.dbu
    active = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    # Derive N+ areas and ties in the substrate
    chip = kdb.Region(top.bbox())
    substrate = chip - region(layout, top, PWELL_BLOCK) - nwell
    n_active = (active - (psd + region(layout, top, NSD_BLOCK))) & substrate
    ties = (active & psd) & substrate
    report.counts["n_active_polygons"] = n_active.count()
    report.counts["substrate_ties"] = ties.count()

    # Grow the ties by a round distance
    # Sizing grows with square or cut corners, which passes N+ up to 28 um away on a diagonal, so
    # take the Minkowski sum with a circle instead.
    reach = ties.minkowski_sum(reach_circle(TIE_DISTANCE_UM * to_dbu)).merged() + ties

    for polygon in (n_active - reach).each():
        report.violations.append(Violation(
            "LU.b", "Activ", box_um(layout, polygon.bbox()),
            f"N+ area more than {TIE_DISTANCE_UM:g} um from a substrate tie"))


def wide_part(metal, width_dbu):
    """The parts of a metal that are wider than the given width."""
    half = width_dbu // 2
    return metal.sized(-half).sized(half) & metal


def check_wide_spacing(layout, top, report):
    to_dbu = 1.0 / layout.dbu
    for layers, width_um, run_um, space_um in WIDE_RULES:
        for name in layers:
            metal = region(layout, top, METALS[name])
            wide = wide_part(metal, int(round(width_um * to_dbu)))
            report.counts[f"{name}_wide_{width_um:g}"] = wide.count()
            if wide.is_empty():
                continue

            # Find close edges over the run, then keep those on a wide part
            # The run must pass its figure, and KLayout's least projection counts an equal one, so
            # ask for one database unit more.
            pairs = metal.space_check(int(round(space_um * to_dbu)), False, kdb.Metrics.Projection, None,
                                      int(round(run_um * to_dbu)) + 1, None)
            wide_edges = wide.edges()
            for pair in pairs.each():
                on_wide = kdb.Edges([pair.first, pair.second]) & wide_edges
                if on_wide.is_empty():
                    continue
                report.violations.append(Violation(
                    f"wide-space {name}", name, box_um(layout, pair.bbox()),
                    f"{pair.distance() * layout.dbu:.3f} um beside a line wider than {width_um:g} um "
                    f"over a run above {run_um:g} um, at least {space_um:g} um"))


def check(path):
    layout, top = read_layout(path)
    report = Report(top=top.name)
    check_latchup(layout, top, report)
    check_wide_spacing(layout, top, report)
    return report
