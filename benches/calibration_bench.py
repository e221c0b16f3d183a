"""Calibration bench around a trimmed converter model"""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.controller_bench import BenchError, classify_lines, lift_mask, run_icarus, word  # noqa: E402
from hagstone import calibration  # noqa: E402
from hagstone.model import BITS, PIECE_UNITS, PIECES, driver_words, start_levels  # noqa: E402

NAME = "calibration_bench"
SOURCES = [ROOT / "benches" / "calibration_bench.sv", ROOT / "rtl" / "sar_controller.sv"]
SEED = 20261224

# Work in counts of 1/4096 LSB, so that the bench and this script agree bit for bit
LSB = 4096
UNIT_COUNTS = LSB
PIECE_ERROR = 0.0005
STEP = 629                  # 0.3 mV a trim word, 0.154 LSB
NOISE_SCALE = 2             # about 296 counts, 0.14 mV rms
NOISE_MEAN = 510            # mean of the four bytes' sum
MASK32 = 0xFFFFFFFF
MAX_LINES = 65536
MISSES_SHOWN = 20

# Post-calibration inputs, a little past full scale
INPUT_SPAN = 530 * LSB

LINE_PATTERNS = {
    "miss": re.compile(r"calibration_bench: miss at .+"),
    "loaded": re.compile(r"calibration_bench: loaded (\d+) scenarios and (\d+) lines from .+"),
    "scenario": re.compile(r"calibration_bench: scenario (\w+) started with offset -?\d+, planted -?\d+, seed \d+"),
    "reset": re.compile(r"calibration_bench: reset at line (\d+), cycle (\d+), for (\d+) cycles"),
    "done": re.compile(r"calibration_bench: line (\d+) calibrated to trim (-?\d+), difference (-?\d+), "
                       r"correction (-?\d+), range ([01])"),
    "progress": re.compile(r"calibration_bench: scenario \w+ done, \d+ misses so far"),
    "checked": re.compile(r"calibration_bench: checked (\d+) conversions, (\d+) valid codes and (\d+) cycles"),
    "resets": re.compile(r"calibration_bench: checked (\d+) resets"),
    "misses": re.compile(r"calibration_bench: counted (\d+) misses"),
    "end": re.compile(r"calibration_bench: end of bench"),
}


def say(message):
    print(f"{NAME}: {message}", flush=True)


def next_state(state):
    """One step of the bench's noise generator, xorshift32."""
    state ^= (state << 13) & MASK32
    state ^= state >> 17
    state ^= (state << 5) & MASK32
    return state


def noise_of(state, scale):
    """Comparator noise in counts from a generator state, the sum of its four bytes about their mean."""
    return (sum((state >> shift) & 0xFF for shift in (0, 8, 16, 24)) - NOISE_MEAN) * scale


def side_counts(weights, levels, held):
    return sum(int(w) for w, level, h in zip(weights, levels, held) if level and not h) - \
        sum(int(w) for w, level, h in zip(weights, levels, held) if h and not level)


class Converter:
    """The bench's converter model, in counts, one comparator firing a decision.

    P minus N at decision m is the held input, the charge moved on each side since sampling
    (the lift pieces rise after sampling), the comparator's offset, the planted offset in state 1
    and the noise, less TRIM x step.
    """

    def __init__(self, weight_p, weight_n, offset, planted, seed, step=STEP, noise_scale=NOISE_SCALE):
        self.offset, self.planted, self.step, self.noise_scale = offset, planted, step, noise_scale
        self.state = seed
        mask = lift_mask()
        held = {swap: [bool(level) and not (mask >> k) & 1 for k, level in enumerate(start_levels(swap))]
                for swap in (0, 1)}

        # Take each move's share from the model's driver words, the same for any earlier decisions
        def plate(decisions, swap):
            drvp, drvn = driver_words(decisions, swap)
            return side_counts(weight_p, drvp, held[swap]) - side_counts(weight_n, drvn, held[swap])

        self.base = [plate([], swap) for swap in (0, 1)]
        self.moves = [[[plate([True] * j + [d], swap) - plate([True] * j, swap) for d in (False, True)]
                       for j in range(BITS - 1)] for swap in (0, 1)]

    def convert(self, vin, trim, swap):
        seen = vin + self.base[swap] + self.offset + (self.planted if swap else 0) - trim * self.step
        code = 0
        for bit in range(BITS):
            self.state = next_state(self.state)
            decision = seen + noise_of(self.state, self.noise_scale) > 0
            code = (code << 1) | int(decision)
            if bit < BITS - 1:
                seen += self.moves[swap][bit][int(decision)]
        return code

    def oracle(self, trims, swaps):
        trims = np.asarray(trims)
        codes = [self.convert(0, int(trim), int(swap)) for trim, swap in zip(trims[0], swaps)]
        return np.array([codes], dtype=np.int64)


@dataclass
class Line:
    vin: int
    cal: int
    trim: int
    swap: int
    valid: int
    code: int
    done: int
    cal_range: int
    difference: int
    correction: int
    reset_cycle: int = -1
    reset_hold: int = 0
    reset_seed: int = 0


@dataclass
class Scenario:
    name: str
    offset: int
    planted: int
    seed: int
    lines: list = field(default_factory=list)
    calibrations: list = field(default_factory=list)


class Timeline:
    """The expected conversions of one scenario, segment by segment between resets."""

    def __init__(self, scenario, weights):
        self.scenario, self.weights = scenario, weights
        self.start(scenario.seed)

    def start(self, seed):
        self.converter = Converter(*self.weights, self.scenario.offset, self.scenario.planted, seed)
        self.swap = 0
        self.trim, self.done, self.cal_range, self.difference, self.correction = 0, 0, 0, 0, 0

    def add(self, vin, cal, code, valid, trim=None, difference=None):
        code12 = int(calibration.correct(code, self.swap, self.correction))
        self.scenario.lines.append(Line(vin, cal, self.trim if trim is None else trim, self.swap, valid, code12,
                                        self.done, self.cal_range,
                                        self.difference if difference is None else difference, self.correction))
        self.swap ^= 1

    def convert(self, inputs, cal=0):
        """Conversions outside a calibration, with the trim and correction in force."""
        for vin in inputs:
            code = self.converter.convert(int(vin), self.trim, self.swap)
            self.add(int(vin), cal, code, valid=1)

    def calibrate(self, abort=None):
        """A calibration from the current swap state, whole, or cut by a reset at (conversion, cycle, hold, seed)."""
        first = self.swap
        result = calibration.calibrate(self.converter.oracle, first_swap=first)
        codes, trims, swaps = result.codes[0], result.trims[0], result.swaps
        partial = np.concatenate([[0], np.cumsum(np.where(swaps == 1, codes, -codes) *
                                                 (np.arange(codes.size) >= calibration.SEARCH_CONVERSIONS))])
        count = codes.size if abort is None else abort[0] + 1
        for index in range(count):
            self.add(0, 1, int(codes[index]), valid=0, trim=int(trims[index]), difference=int(partial[index]))
        if abort is not None:
            conversion, cycle, hold, seed = abort
            line = self.scenario.lines[-1]
            line.reset_cycle, line.reset_hold, line.reset_seed = cycle, hold, seed
            self.start(seed)
            return None

        # Take the searched trim and the correction from the end of the sweep
        self.trim = int(result.trim[0])
        self.difference = int(result.difference[0])
        self.correction = int(result.correction[0])
        self.done, self.cal_range = 1, int(result.cal_range[0])
        self.scenario.calibrations.append((len(self.scenario.lines), self.trim, self.difference,
                                           self.correction, self.cal_range))
        return result

    def reset(self, cycle, hold, seed):
        line = self.scenario.lines[-1]
        line.reset_cycle, line.reset_hold, line.reset_seed = cycle, hold, seed
        self.start(seed)


def draw_weights(generator):
    """Piece weights of both sides in counts, each piece off by up to 0.05%."""
    nominal = np.concatenate([PIECE_UNITS, PIECE_UNITS]) * UNIT_COUNTS
    weights = np.rint(nominal * (1.0 + generator.uniform(-PIECE_ERROR, PIECE_ERROR, 2 * PIECES))).astype(np.int64)
    return [int(w) for w in weights[:PIECES]], [int(w) for w in weights[PIECES:]]


def spread_inputs(generator, count, low=-INPUT_SPAN, high=INPUT_SPAN):
    grid = np.linspace(low, high, count)
    step = (high - low) / max(count - 1, 1)
    return np.rint(grid + generator.uniform(-0.5, 0.5, count) * step).astype(np.int64)


def build_scenarios(generator, weights):
    """Five calibrations, with resets in the search and the sweep and every saturation."""
    scenarios = []

    # Calibrate from reset with a 1.6 LSB offset and a planted +0.5 LSB, keeping CAL high
    nominal = Scenario("nominal", offset=6500, planted=2048, seed=11)
    timeline = Timeline(nominal, weights)
    timeline.calibrate()
    timeline.convert(spread_inputs(generator, 64), cal=1)
    scenarios.append(nominal)

    # Reset in the search and at the end of a sweep conversion, then clear the correction with CAL low
    reset = Scenario("reset", offset=-4100, planted=1300, seed=23)
    timeline = Timeline(reset, weights)
    timeline.calibrate(abort=(100, 9, 2, 29))
    timeline.calibrate(abort=(calibration.SEARCH_CONVERSIONS + 3000, 14, 3, 31))
    timeline.calibrate()
    timeline.convert(spread_inputs(generator, 16), cal=0)
    timeline.reset(14, 2, 37)
    timeline.convert(spread_inputs(generator, 20), cal=0)
    scenarios.append(reset)

    # Saturate the search at +63 with a 12.7 LSB offset
    high = Scenario("trim_high", offset=52000, planted=1200, seed=41)
    timeline = Timeline(high, weights)
    timeline.calibrate()
    timeline.convert(spread_inputs(generator, 16), cal=0)
    scenarios.append(high)

    # Start in state 1 after seven conversions and clamp at -4, reading codes near the top
    low = Scenario("clamp_low", offset=-3000, planted=-7000, seed=43)
    timeline = Timeline(low, weights)
    timeline.convert(spread_inputs(generator, 7), cal=0)
    timeline.calibrate()
    timeline.convert(spread_inputs(generator, 24, 490 * LSB, INPUT_SPAN), cal=0)
    timeline.convert(spread_inputs(generator, 8), cal=0)
    scenarios.append(low)

    # Clamp at +4 and read codes near the bottom
    clamp_high = Scenario("clamp_high", offset=-20000, planted=5500, seed=47)
    timeline = Timeline(clamp_high, weights)
    timeline.calibrate()
    timeline.convert(spread_inputs(generator, 24, -INPUT_SPAN, -490 * LSB), cal=1)
    timeline.convert(spread_inputs(generator, 8), cal=1)
    scenarios.append(clamp_high)
    return scenarios


def write_stimulus(path, weights, scenarios):
    """The file that the SystemVerilog bench reads, line for line."""
    total = sum(len(s.lines) for s in scenarios)
    if total > MAX_LINES:
        raise BenchError(f"{total} lines exceed the bench's {MAX_LINES}")
    text = [f"// Calibration bench stimulus, written by benches/{Path(__file__).name}",
            "// lift mask, trim step and noise scale in counts of 1/4096 LSB",
            f"{lift_mask():08x} {STEP} {NOISE_SCALE}",
            "// track words of swap states 0 and 1",
            f"{word(start_levels(0)):08x} {word(start_levels(1)):08x}",
            "// piece weights of P and N, piece 0 first"]
    text += [f"{p} {n}" for p, n in zip(*weights)]
    text += ["// scenarios", f"{len(scenarios)}"]
    for scenario in scenarios:
        text += ["// name, offset, planted, seed and lines", f"{scenario.name} {scenario.offset} {scenario.planted} "
                 f"{scenario.seed} {len(scenario.lines)}",
                 "// vin cal trim swap valid code done range difference correction, reset cycle, hold and seed"]
        text += [f"{x.vin} {x.cal} {x.trim} {x.swap} {x.valid} {x.code} {x.done} {x.cal_range} {x.difference} "
                 f"{x.correction} {x.reset_cycle} {x.reset_hold} {x.reset_seed}" for x in scenario.lines]
    path.write_text("\n".join(text) + "\n")
    return total


def parse(output, scenarios):
    """Misses, calibrations and tallies from the simulation's output; any line not understood fails."""
    found = classify_lines(output, LINE_PATTERNS)

    # Require the summary once, at the end
    if len(found["end"]) != 1 or not output.strip().endswith("end of bench"):
        raise BenchError("the simulation did not reach the end of the bench")
    for key in ("loaded", "checked", "resets", "misses"):
        if len(found[key]) != 1:
            raise BenchError(f"the bench printed {len(found[key])} '{key}' lines, not one")
    misses = int(found["misses"][0].group(1))
    if misses != len(found["miss"]):
        raise BenchError(f"the bench counted {misses} misses but printed {len(found['miss'])}")
    if [m.group(1) for m in found["scenario"]] != [s.name for s in scenarios]:
        raise BenchError("the bench did not run every scenario in order")

    # Hold the tallies to the stimulus
    lines = sum(len(s.lines) for s in scenarios)
    conversions, valid, cycles = (int(value) for value in found["checked"][0].groups())
    expected_valid = sum(x.valid for s in scenarios for x in s.lines
                         if x.reset_cycle < 0 or x.reset_cycle == 14)
    resets = sum(1 for s in scenarios for x in s.lines if x.reset_cycle >= 0)
    if conversions != sum(1 for s in scenarios for x in s.lines if x.reset_cycle < 0 or x.reset_cycle == 14):
        raise BenchError(f"the bench checked {conversions} whole conversions of {lines} lines")
    if valid != expected_valid or cycles < 16 * (conversions - 1):
        raise BenchError(f"the bench checked {valid} valid codes and {cycles} cycles")
    if int(found["resets"][0].group(1)) != resets:
        raise BenchError(f"the bench made {found['resets'][0].group(1)} resets, not {resets}")

    # Hold each calibration the bench saw end to this script's
    expected = [(s.name, *entry) for s in scenarios for entry in s.calibrations]
    offset = {}
    start = 0
    for s in scenarios:
        offset[s.name] = start
        start += len(s.lines)
    seen = [tuple(int(v) for v in m.groups()) for m in found["done"]]
    disagreements = []
    if len(seen) != len(expected):
        disagreements.append(f"the bench saw {len(seen)} calibrations end, this script {len(expected)}")
    for (name, line, trim, difference, quarters, flag), got in zip(expected, seen):
        want = (offset[name] + line, trim, difference, quarters, flag)
        if got != want:
            disagreements.append(f"scenario {name}: the bench ended line {got[0]} with trim {got[1]}, D {got[2]}, "
                                 f"correction {got[3]}, range {got[4]}; this script expects line {want[0]}, "
                                 f"trim {trim}, D {difference}, correction {quarters}, range {flag}")
    return {"misses": misses, "miss_lines": [m.group(0) for m in found["miss"]], "disagreements": disagreements,
            "conversions": conversions, "valid": valid, "cycles": cycles, "resets": resets,
            "calibrations": len(seen)}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit(f"{NAME}: SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Draw the pieces and build each scenario's expected conversions
        generator = np.random.default_rng(SEED)
        weights = draw_weights(generator)
        say(f"64 pieces off by up to {PIECE_ERROR:.2%}, trim step {STEP} counts ({STEP / LSB:.3f} LSB), "
            f"noise generator xorshift32, seed {SEED}")
        scenarios = build_scenarios(generator, weights)
        for scenario in scenarios:
            for line, trim, difference, quarters, flag in scenario.calibrations:
                say(f"scenario {scenario.name}: offset {scenario.offset / LSB:+.3f} LSB, planted "
                    f"{scenario.planted / LSB:+.3f} LSB, expects trim {trim:+d}, D {difference} "
                    f"({difference / 2**12:+.4f} LSB), correction {quarters:+d}, range {flag}")
        stimulus = folder / f"{NAME}.stimulus"
        total = write_stimulus(stimulus, weights, scenarios)
        say(f"wrote {total} conversions of {len(scenarios)} scenarios to {stimulus.name}")

        output = run_icarus(NAME, SOURCES, folder, [f"+stimulus={stimulus}"])
        result = parse(output, scenarios)
    except (BenchError, calibration.CalibrationError) as error:
        raise SystemExit(f"{NAME}: {error}") from None

    # Report
    for line in result["miss_lines"][:MISSES_SHOWN]:
        print(line, flush=True)
    if result["misses"] > MISSES_SHOWN:
        say(f"{result['misses'] - MISSES_SHOWN} more misses in {folder / (NAME + '.log')}")
    for line in result["disagreements"]:
        say(line)
    say(f"checked {result['conversions']} conversions, {result['valid']} valid codes, {result['cycles']} cycles, "
        f"{result['resets']} resets and {result['calibrations']} calibrations")
    nominal = scenarios[0].calibrations[0]
    print(f"mismatches = {result['misses'] + len(result['disagreements'])}")
    print(f"calibrations = {result['calibrations']}")
    print(f"conversions = {result['conversions']}")
    print(f"nominal_trim = {nominal[1]}")
    print(f"nominal_difference = {nominal[2]}")
    print(f"nominal_correction = {nominal[3]}")


if __name__ == "__main__":
    main()
