"""Controller cosim test"""

import bisect
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"
DECK = ROOT / "tests" / "cases" / "controller_sequence.sp"
INCLUDE = ROOT / "benches" / "controller.inc"
RUN = ROOT / "build" / "controller" / "sequence"

# Deck timing and decisions, as written in the deck
VDD = 1.2
PERIOD = 62.5e-9
FIRST_EDGE = 10.5e-9
RESET_EDGES = range(0, 4)
CONVERSIONS = [
    {"first_edge": 4, "swap": 0, "decisions": [1, 0, 1, 1, 0, 0, 1, 1, 1, 0]},
    {"first_edge": 20, "swap": 1, "decisions": [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]},
]

# Sample each cycle in the settle half and at its end
SAMPLE_OFFSETS = (25e-9, 58e-9)

# Name the pieces of one set by index k
HALF_SIZES = [64, 32, 16, 8, 4, 2, 1]
PIECES = ([("a", size) for size in HALF_SIZES] + [("b", size) for size in HALF_SIZES]
          + [("u", 1), ("d", 1)])


def say(message):
    print(f"test_cosim: {message}", flush=True)


def starts_at_vref(state, kind):
    if state == 0:
        return kind in ("a", "u")
    return kind in ("b", "d")


def start_pattern(state):
    side = {16 * group + k: int(starts_at_vref(state, kind))
            for group in (0, 1) for k, (kind, _) in enumerate(PIECES)}
    return dict(side), dict(side)


def apply_move(state, weight, decision, p_side, n_side):
    msb_group = 0 if state == 0 else 1
    lower_group = 1 - msb_group

    # Pick the VREF-starting and VSS-starting pieces of this weight
    if weight == 256:
        group = msb_group
        chosen = range(16)
    elif weight >= 2:
        group = lower_group
        chosen = [k for k, (kind, size) in enumerate(PIECES)
                  if kind in ("a", "b") and size == weight // 2]
    else:
        group = lower_group
        chosen = [k for k, (kind, _) in enumerate(PIECES)
                  if kind in ("u", "d") and starts_at_vref(state, kind)]
    vref_pieces = [16 * group + k for k in chosen if starts_at_vref(state, PIECES[k][0])]
    vss_pieces = [16 * group + k for k in chosen if not starts_at_vref(state, PIECES[k][0])]
    assert sum(PIECES[b % 16][1] for b in vref_pieces) == max(weight // 2, 1)

    # Move toward the lower top plate
    if weight == 1:
        for bit in vref_pieces:
            (p_side if decision else n_side)[bit] = 0
    elif decision:
        for bit in vref_pieces:
            p_side[bit] = 0
        for bit in vss_pieces:
            n_side[bit] = 1
    else:
        for bit in vss_pieces:
            p_side[bit] = 1
        for bit in vref_pieces:
            n_side[bit] = 0


def expected_cycle(conversion, cycle):
    state = conversion["swap"]
    decisions = conversion["decisions"]
    if cycle == 15:
        p_side, n_side = start_pattern(1 - state)
    else:
        p_side, n_side = start_pattern(state)
        moves = min(cycle - 4, 9) if cycle >= 5 else 0
        for j in range(1, moves + 1):
            apply_move(state, 256 >> (j - 1), decisions[j - 1], p_side, n_side)
    return {
        "drvp": sum(p_side[bit] << bit for bit in range(32)),
        "drvn": sum(n_side[bit] << bit for bit in range(32)),
        "sample": int(cycle <= 3),
    }


def read_raw(path):
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + i].split()[1].lower() for i in range(count)]
    values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
    columns = {name: [float(v) for v in values[i::count]] for i, name in enumerate(names)}
    return columns


class Waveforms:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def level(self, node, time):
        index = bisect.bisect_left(self.time, time)
        voltage = self.columns[f"v({node})"][index]
        assert voltage < 0.1 * VDD or voltage > 0.9 * VDD, \
            f"{node} is {voltage:.3f} V at {time * 1e9:.1f} ns, not a logic level"
        return int(voltage > VDD / 2)

    def word(self, name, width, time):
        return sum(self.level(f"{name}{bit}", time) << bit for bit in range(width))


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def run_sequence(library):
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    shutil.copy(DECK, RUN / DECK.name)
    (RUN / INCLUDE.name).write_text(INCLUDE.read_text().replace("COSIM_LIBRARY", str(library)))
    say(f"running ngspice on {DECK.relative_to(ROOT)} in {RUN.relative_to(ROOT)}")
    with open(RUN / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=RUN, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=300)
    raw = RUN / "controller_sequence.raw"
    assert result.returncode == 0 and raw.exists(), f"ngspice failed, see {RUN / 'ngspice.log'}"
    log_text = (RUN / "ngspice.log").read_text(errors="replace").lower()
    for word in ("cannot open", "failed to load", "mismatched"):
        assert word not in log_text, f"ngspice log reports '{word}', see {RUN / 'ngspice.log'}"
    return Waveforms(read_raw(raw))


def check_sequence(waves):
    failures = []

    def check(what, got, want, width):
        if got != want:
            failures.append(f"{what}: got {got:0{width}x}, expected {want:0{width}x}")

    # Check the stimulus against the decisions
    say("checking that COMP holds each decision at its registering edge")
    for conversion in CONVERSIONS:
        for j, decision in enumerate(conversion["decisions"], start=1):
            edge = conversion["first_edge"] + j + 4
            check(f"COMP before edge {edge} (D{j})",
                  waves.level("comp", edge_time(edge) - 2e-9), decision, 1)

    # Check the hold state in reset
    say(f"checking the hold state after reset edges {list(RESET_EDGES)}")
    hold_p, hold_n = start_pattern(0)
    for edge in RESET_EDGES:
        for offset in SAMPLE_OFFSETS:
            time = edge_time(edge) + offset
            where = f"reset, edge {edge} + {offset * 1e9:.0f} ns"
            check(f"{where} DRVP", waves.word("drvp", 32, time),
                  sum(hold_p[b] << b for b in range(32)), 8)
            check(f"{where} DRVN", waves.word("drvn", 32, time),
                  sum(hold_n[b] << b for b in range(32)), 8)
            for node in ("sample", "valid", "swap"):
                check(f"{where} {node.upper()}", waves.level(node, time), 0, 1)
            check(f"{where} CODE", waves.word("code", 10, time), 0, 3)

    # Check every cycle of both conversions
    for conversion in CONVERSIONS:
        code = int("".join(str(d) for d in conversion["decisions"]), 2)
        say(f"checking conversion in swap state {conversion['swap']} with decisions "
            f"{code:010b}: SAMPLE, DRVP and DRVN in cycles 0 to 15, CODE, SWAP and VALID")
        for cycle in range(16):
            want = expected_cycle(conversion, cycle)
            for offset in SAMPLE_OFFSETS:
                time = edge_time(conversion["first_edge"] + cycle) + offset
                where = f"swap {conversion['swap']} cycle {cycle} + {offset * 1e9:.0f} ns"
                check(f"{where} SAMPLE", waves.level("sample", time), want["sample"], 1)
                check(f"{where} DRVP", waves.word("drvp", 32, time), want["drvp"], 8)
                check(f"{where} DRVN", waves.word("drvn", 32, time), want["drvn"], 8)
                check(f"{where} VALID", waves.level("valid", time), int(cycle == 14), 1)
                if cycle == 14:
                    check(f"{where} CODE", waves.word("code", 10, time), code, 3)
                    check(f"{where} SWAP", waves.level("swap", time), conversion["swap"], 1)

    for failure in failures:
        say(f"MISMATCH {failure}")
    return failures


@pytest.fixture(scope="module")
def library():
    if not LIBRARY.exists():
        say("library missing, running scripts/build_cosim.py")
        result = subprocess.run([sys.executable, str(ROOT / "scripts" / "build_cosim.py")], cwd=ROOT)
        assert result.returncode == 0, "scripts/build_cosim.py failed"
    assert LIBRARY.exists()
    return LIBRARY


def test_expected_words_follow_the_swap():
    # Check the reference words themselves, so that a slip in this file is not
    # mistaken for the controller's behaviour
    say("checking the expected start patterns and the MSB moves")
    assert expected_cycle(CONVERSIONS[0], 0)["drvp"] == 0x407F407F
    assert expected_cycle(CONVERSIONS[1], 0)["drvp"] == 0xBF80BF80
    assert expected_cycle(CONVERSIONS[0], 5)["drvp"] == 0x407F0000
    assert expected_cycle(CONVERSIONS[1], 5)["drvp"] == 0xFFFFBF80
    assert expected_cycle(CONVERSIONS[0], 15)["drvn"] == 0xBF80BF80


def test_controller_sequence(library):
    waves = run_sequence(library)
    failures = check_sequence(waves)
    assert not failures, f"{len(failures)} mismatches, first: {failures[0]}"
    say("both conversions and the reset hold state match")
