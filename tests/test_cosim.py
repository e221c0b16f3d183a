"""Controller cosim test"""

import bisect
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hagstone.controller import TIMING_CORNERS, ControllerError, include_text, read_delays
from hagstone.ngspice import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"
DECK = ROOT / "tests" / "cases" / "controller_calibration_sequence.sp"
INCLUDE = ROOT / "benches" / "controller.inc"
RUN = ROOT / "build" / "controller" / "sequence"
CORNER = "tt"

# Deck timing and decisions, as written in the deck
VDD = 1.2
PERIOD = 62.5e-9
FIRST_EDGE = 10.5e-9
RESET_EDGES = range(0, 4)
CONVERSIONS = [
    {"first_edge": 4, "swap": 0, "decisions": [1, 0, 1, 1, 0, 0, 1, 1, 1, 0], "cal": 0},
    {"first_edge": 20, "swap": 1, "decisions": [0, 1, 1, 0, 1, 0, 0, 1, 0, 1], "cal": 0},
    {"first_edge": 36, "swap": 0, "decisions": [1] * 10, "cal": 1},
]

# Raise CAL between conversions 2 and 3, so that the controller reads it at edge 36
CAL_SOURCE = "pwl(0 0 2210n 0 2211n {vdd})"

# Sample each cycle in the settle half and at its end
SAMPLE_OFFSETS = (25e-9, 58e-9)

# Hold each edge's middle within 5 ps of the flow's arrival
EDGE_TOLERANCE = 5e-12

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


def track_pattern(state):
    # Hold the start pattern through track, since the plates are not lifted
    return start_pattern(state)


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
        p_side, n_side = track_pattern(1 - state)
    elif cycle <= 3:
        p_side, n_side = track_pattern(state)
    else:
        p_side, n_side = start_pattern(state)
        moves = min(cycle - 4, 9) if cycle >= 5 else 0
        for j in range(1, moves + 1):
            apply_move(state, 256 >> (j - 1), decisions[j - 1], p_side, n_side)
    return {
        "drvp": sum(p_side[bit] << bit for bit in range(32)),
        "drvn": sum(n_side[bit] << bit for bit in range(32)),
        "sample": int(cycle <= 3),
        "compare": int(4 <= cycle <= 13),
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

    def crossing(self, node, start, rising):
        """The first time after start at which node crosses VDD / 2 in the given sense."""
        voltage = self.columns[f"v({node})"]
        index = bisect.bisect_left(self.time, start)
        for i in range(max(index, 1), len(self.time)):
            before, after = voltage[i - 1] - VDD / 2, voltage[i] - VDD / 2
            if (before < 0.0 <= after) if rising else (before > 0.0 >= after):
                return self.time[i - 1] + (self.time[i] - self.time[i - 1]) * before / (before - after)
        raise AssertionError(f"{node} does not {'rise' if rising else 'fall'} after {start * 1e9:.1f} ns")


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def run_sequence(library):
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    shutil.copy(DECK, RUN / DECK.name)
    (RUN / INCLUDE.name).write_text(include_text(CORNER, library, calibrate=CAL_SOURCE))

    # Start ngspice in the run folder with its own start-up file, not the caller's
    write_spiceinit(RUN)
    say(f"running ngspice on {DECK.relative_to(ROOT)} in {RUN.relative_to(ROOT)} with the {CORNER} delays")
    with open(RUN / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=RUN, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=300)
    raw = RUN / "controller_calibration_sequence.raw"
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
    hold_p, hold_n = track_pattern(0)
    for edge in RESET_EDGES:
        for offset in SAMPLE_OFFSETS:
            time = edge_time(edge) + offset
            where = f"reset, edge {edge} + {offset * 1e9:.0f} ns"
            check(f"{where} DRVP", waves.word("drvp", 32, time),
                  sum(hold_p[b] << b for b in range(32)), 8)
            check(f"{where} DRVN", waves.word("drvn", 32, time),
                  sum(hold_n[b] << b for b in range(32)), 8)
            for node in ("sample", "compare", "valid", "swap", "cal_done", "cal_range"):
                check(f"{where} {node.upper()}", waves.level(node, time), 0, 1)
            check(f"{where} CODE", waves.word("code", 12, time), 0, 3)
            check(f"{where} TRIM", waves.word("trim", 7, time), 0, 2)

    # Check every cycle of the conversions, the third one calibrating
    # CODE is the decision code followed by two zero bits, since no calibration has ended.
    for conversion in CONVERSIONS:
        code = int("".join(str(d) for d in conversion["decisions"]), 2)
        start = edge_time(conversion["first_edge"]) - 2e-9
        check(f"CAL before edge {conversion['first_edge']}", waves.level("cal", start), conversion["cal"], 1)
        say(f"checking conversion in swap state {conversion['swap']} with decisions {code:010b} and CAL "
            f"{conversion['cal']}: SAMPLE, COMPARE, DRVP and DRVN in cycles 0 to 15, CODE, SWAP, VALID, TRIM "
            "and the flags")
        for cycle in range(16):
            want = expected_cycle(conversion, cycle)
            for offset in SAMPLE_OFFSETS:
                time = edge_time(conversion["first_edge"] + cycle) + offset
                where = f"swap {conversion['swap']} cycle {cycle} + {offset * 1e9:.0f} ns"
                check(f"{where} SAMPLE", waves.level("sample", time), want["sample"], 1)
                check(f"{where} COMPARE", waves.level("compare", time), want["compare"], 1)
                check(f"{where} DRVP", waves.word("drvp", 32, time), want["drvp"], 8)
                check(f"{where} DRVN", waves.word("drvn", 32, time), want["drvn"], 8)
                check(f"{where} VALID", waves.level("valid", time), int(cycle == 14 and not conversion["cal"]), 1)
                check(f"{where} TRIM", waves.word("trim", 7, time), 0, 2)
                check(f"{where} CAL_DONE", waves.level("cal_done", time), 0, 1)
                check(f"{where} CAL_RANGE", waves.level("cal_range", time), 0, 1)
                if cycle == 14:
                    check(f"{where} CODE", waves.word("code", 12, time), code << 2, 3)
                    check(f"{where} SWAP", waves.level("swap", time), conversion["swap"], 1)

    for failure in failures:
        say(f"MISMATCH {failure}")
    return failures


def check_edges(waves):
    """Each group's edge after its clock edge, against the flow's arrival at the corner."""
    timing = read_delays()[TIMING_CORNERS[CORNER]]
    first = CONVERSIONS[0]["first_edge"]

    # Pick one edge of each group and direction in the first conversion
    # Bit 1 decides 1, so in state 0 DRVP0 (a VREF half of the copy set) falls and DRVN7 (its VSS
    # half) rises at the edge of cycle 5.
    edges = [
        ("sample", "fall", "sample", first + 4),
        ("sample", "rise", "sample", first + 16),
        ("compare", "rise", "compare", first + 4),
        ("compare", "fall", "compare", first + 14),
        ("drive", "rise", "drvn7", first + 5),
        ("drive", "fall", "drvp0", first + 5),
        ("status", "rise", "valid", first + 14),
        ("status", "fall", "valid", first + 15),
    ]
    failures = []
    for group, edge, node, clock_edge in edges:
        want = edge_time(clock_edge) + timing[group][f"{edge}_ns"] * 1e-9
        got = waves.crossing(node, edge_time(clock_edge), edge == "rise")
        say(f"{node.upper()} {edge}s {(got - edge_time(clock_edge)) * 1e9:.4f} ns after clock edge {clock_edge}, "
            f"the flow's {group} arrival is {timing[group][f'{edge}_ns']:.4f} ns")
        if abs(got - want) > EDGE_TOLERANCE:
            failures.append(f"{node} {edge} at {got * 1e9:.4f} ns, expected {want * 1e9:.4f} ns")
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
    assert expected_cycle(CONVERSIONS[0], 4)["drvp"] == 0x407F407F
    assert expected_cycle(CONVERSIONS[1], 4)["drvp"] == 0xBF80BF80
    assert expected_cycle(CONVERSIONS[0], 5)["drvp"] == 0x407F0000
    assert expected_cycle(CONVERSIONS[1], 5)["drvp"] == 0xFFFFBF80
    assert expected_cycle(CONVERSIONS[0], 15)["drvn"] == 0xBF80BF80
    assert expected_cycle(CONVERSIONS[0], 3)["compare"] == 0
    assert expected_cycle(CONVERSIONS[0], 4)["compare"] == 1
    assert expected_cycle(CONVERSIONS[0], 14)["compare"] == 0


def test_controller_sequence(library):
    waves = run_sequence(library)
    failures = check_sequence(waves) + check_edges(waves)
    assert not failures, f"{len(failures)} mismatches, first: {failures[0]}"
    say("the three conversions, the reset hold state and the flow's edge times match")


def delay_record(tmp_path, skip=None, corners=("typical", "slow", "fast")):
    # Give every group 1.0 ns rise and 1.2 ns fall with 0.12 ns slews between 20% and 80%
    lines = ["# Controller clock-to-output delays, written by a test", "slew_fraction = 0.6"]
    for corner in corners:
        lines += [f"[{corner}]", 'liberty = "test.lib"']
        for group in ("sample", "compare", "drive", "status"):
            if group != skip:
                lines.append(f"{group} = {{rise_ns = 1.0, fall_ns = 1.2, rise_slew_ns = 0.12, fall_slew_ns = 0.12}}")
    path = tmp_path / "delays.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_include_carries_the_delays(tmp_path):
    # Ramp 0.12 / 0.6 = 0.2 ns, so the buffer takes 1.0 - 0.002 - 0.1 = 0.898 ns to put the middle at 1.0 ns
    say("filling the include from a record with known delays")
    text = include_text("ss_cold", "/lib/sar_cosim.so", delays=delay_record(tmp_path))
    assert 'simulation="/lib/sar_cosim.so"' in text
    assert "rise_delay=0.8980n fall_delay=1.0980n" in text
    assert "t_rise=0.2000n t_fall=0.2000n" in text
    assert "COSIM_LIBRARY" not in text and "_DELAY " not in text


@pytest.mark.parametrize("corner", ["nokit", "ff_hot_low", "TT", ""])
def test_unknown_corner_fails(tmp_path, corner):
    say(f"expecting a refusal for corner {corner!r}")
    with pytest.raises(ControllerError):
        include_text(corner, "/lib/sar_cosim.so", delays=delay_record(tmp_path))


def test_incomplete_record_fails(tmp_path):
    say("expecting refusals for a missing group, a missing corner and a missing file")
    with pytest.raises(ControllerError):
        include_text("tt", "/lib/sar_cosim.so", delays=delay_record(tmp_path, skip="compare"))
    with pytest.raises(ControllerError):
        include_text("tt", "/lib/sar_cosim.so", delays=delay_record(tmp_path, corners=("slow", "fast")))
    with pytest.raises(ControllerError):
        include_text("tt", "/lib/sar_cosim.so", delays=tmp_path / "absent.toml")


def test_include_holds_cal_low_unless_told(tmp_path):
    say("filling CAL's source: low by default, a bench's PWL when given, and refusals")
    delays = delay_record(tmp_path)
    assert "VCALIBRATE CAL 0 0\n" in include_text("tt", "/lib/sar_cosim.so", delays=delays)
    raised = include_text("tt", "/lib/sar_cosim.so", delays=delays, calibrate=CAL_SOURCE)
    assert f"VCALIBRATE CAL 0 {CAL_SOURCE}\n" in raised and "CAL_LEVEL" not in raised
    for value in ("", "0\nVX 1 0 1", None):
        with pytest.raises(ControllerError):
            include_text("tt", "/lib/sar_cosim.so", delays=delays, calibrate=value)
    include = tmp_path / "controller.inc"
    include.write_text(INCLUDE.read_text().replace("CAL_LEVEL", "0"))
    with pytest.raises(ControllerError):
        include_text("tt", "/lib/sar_cosim.so", delays=delays, include=include)


def test_too_short_arrival_fails(tmp_path):
    say("expecting a refusal for an arrival shorter than half its ramp")
    path = delay_record(tmp_path)
    path.write_text(path.read_text().replace("rise_ns = 1.0,", "rise_ns = 0.05,", 1))
    with pytest.raises(ControllerError):
        include_text("tt", "/lib/sar_cosim.so", delays=path)
