"""Convert bench records"""

import re
from dataclasses import dataclass, field
from pathlib import Path

LEVELS = 10
CONVERSION = re.compile(r"^convert: conversion (\d+) at ([+-]\d+\.\d+) V gives code (\d+) in swap state ([01])$")
ERROR = re.compile(r"^convert: error at ([+-]\d+\.\d+) V is ([+-]\d+\.\d+) LSB$")
SEED = re.compile(r"^convert: corner (\S+), mismatch seed (\S+), \d+ conversions$")
CPU = re.compile(r"^convert: ngspice took (\d+) s of CPU")
FIGURE = re.compile(r"^(max_error_lsb|power_uw|full_scale_vpp|code_plus_1v0|code_minus_1v0) = (\S+)$")
FIGURES = ("max_error_lsb", "power_uw", "full_scale_vpp", "code_plus_1v0", "code_minus_1v0")


class RecordError(Exception):
    """A convert bench record is missing or incomplete."""


@dataclass
class Record:
    corner: str
    seed: str
    cpu_s: int
    levels: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    swaps: list = field(default_factory=list)
    errors_lsb: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def read_record(path):
    """One convert run, from its log; every line the bench prints must be there."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no convert record")
    record, conversions, errors = None, {}, []
    cpu_s, figures = None, {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if match := SEED.match(line):
            record = Record(corner=match[1], seed=match[2], cpu_s=0)
        elif match := CONVERSION.match(line):
            conversions[int(match[1])] = (float(match[2]), int(match[3]), int(match[4]))
        elif match := ERROR.match(line):
            errors.append(float(match[2]))
        elif match := CPU.match(line):
            cpu_s = int(match[1])
        elif match := FIGURE.match(line):
            figures[match[1]] = float(match[2])
    if record is None:
        raise RecordError(f"{path}: the corner line is missing")
    if sorted(conversions) != list(range(LEVELS)):
        raise RecordError(f"{path}: found conversions {sorted(conversions)}, expected 0 to {LEVELS - 1}")
    if len(errors) != 8:
        raise RecordError(f"{path}: found {len(errors)} fit errors, expected 8")
    if cpu_s is None:
        raise RecordError(f"{path}: the CPU time line is missing")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{path}: figures missing: {', '.join(missing)}")
    record.cpu_s = cpu_s
    record.levels = [conversions[index][0] for index in range(LEVELS)]
    record.codes = [conversions[index][1] for index in range(LEVELS)]
    record.swaps = [conversions[index][2] for index in range(LEVELS)]
    record.errors_lsb = errors
    record.figures = figures
    return record


def table(records, title):
    """A Markdown table of codes, swap states and errors, one column a run."""
    heads = [f"{record.corner} seed {record.seed}" if record.seed != "none" else record.corner for record in records]
    lines = [f"{title}", "", "| level V | " + " | ".join(heads) + " |", "|---" * (len(records) + 1) + "|"]
    for index, level in enumerate(records[0].levels):
        cells = []
        for record in records:
            cell = f"{record.codes[index]} s{record.swaps[index]}"
            if index < len(record.errors_lsb):
                cell += f" {record.errors_lsb[index]:+.2f}"
            cells.append(cell)
        lines.append(f"| {level:+.4f} | " + " | ".join(cells) + " |")
    for name in FIGURES:
        lines.append(f"| {name} | " + " | ".join(f"{record.figures[name]:g}" for record in records) + " |")
    lines.append("| CPU s | " + " | ".join(str(record.cpu_s) for record in records) + " |")
    return "\n".join(lines) + "\n"
