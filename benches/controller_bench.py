"""Controller bench around the converter model"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone.model import (  # noqa: E402
    BITS,
    PIECE_UNITS,
    PIECES,
    Parameters,
    code_decisions,
    convert,
    driver_words,
    start_levels,
    track_levels,
)

NAME = "controller_bench"
SOURCES = [ROOT / "benches" / "controller_bench.sv", ROOT / "rtl" / "sar_controller.sv"]
SEED = 20261224
VREF = 1.0
UNIT_FARADS = 3.615e-15     # one 1.5 um cap_cmim unit, typical
ERROR_LOW = 0.03
ERROR_HIGH = 0.20

# Give the plates unequal parasitics near the drawn array's share
PARASITIC_P = 31e-15
PARASITIC_N = 27e-15

# Inputs, with spare lines for the conversions around each reset
LEVELS = 200
RANGE_V = 1.1
RESETS = 32
SPARE_LINES = 3 * RESETS + 2
MARGIN_V = 2e-6
NUDGE_V = 5e-6
NUDGE_ROUNDS = 20
MISSES_SHOWN = 20

# Bit cycles 4 to 14, in which the drivers follow the decisions
FIRST_BIT_CYCLE = 4
BIT_CYCLES = 11
MAX_LINES = 1024

# Lines the SystemVerilog bench prints
LINE_PATTERNS = {
    "miss": re.compile(r"controller_bench: miss at .+"),
    "loaded": re.compile(r"controller_bench: loaded 32 pieces a side and (\d+) inputs from .+"),
    "progress": re.compile(r"controller_bench: \d+ (conversions|resets) done, \d+ misses so far"),
    "swap": re.compile(r"controller_bench: checked (\d+) conversions in swap state ([01])"),
    "resets": re.compile(r"controller_bench: checked (\d+) resets in the middle of a conversion"),
    "cycles": re.compile(r"controller_bench: checked (\d+) cycles"),
    "words": re.compile(r"controller_bench: checked (\d+) driver word pairs in track and (\d+) in bit cycles"),
    "misses": re.compile(r"controller_bench: counted (\d+) misses"),
    "end": re.compile(r"controller_bench: end of bench"),
}


class BenchError(Exception):
    pass


def say(message):
    print(f"{NAME}: {message}", flush=True)


def draw_pieces(generator):
    """Piece capacitances of both sides, each piece off by 3% to 20%, half of them low."""
    nominal = np.concatenate([PIECE_UNITS, PIECE_UNITS]) * UNIT_FARADS
    size = generator.uniform(ERROR_LOW, ERROR_HIGH, 2 * PIECES)
    sign = generator.permutation(np.repeat([1.0, -1.0], PIECES))
    pieces = nominal * (1.0 + sign * size)
    return pieces[:PIECES], pieces[PIECES:]


def model_codes(parameters, vin, state):
    return convert(parameters, vin[None, :], np.full(vin.size, state), with_noise=False)[0]


def clear_inputs(parameters, vin):
    """Nudge inputs until every comparison of the model clears zero, and give their codes.

    With noise, gain, drift and settling off, every comparison of the model moves one for one
    with the input. Codes that stay put at vin - 2 uV and vin + 2 uV in both swap states
    therefore show that each comparison at vin is more than 1 uV from zero, so the bench's
    own rounding cannot flip a decision.
    """
    vin = vin.copy()
    nudged = np.zeros(vin.size, dtype=bool)
    for _ in range(NUDGE_ROUNDS):
        codes = [model_codes(parameters, vin, state) for state in (0, 1)]
        unclear = np.zeros(vin.size, dtype=bool)
        for state in (0, 1):
            for shift in (-MARGIN_V, MARGIN_V):
                unclear |= model_codes(parameters, vin + shift, state) != codes[state]
        if not unclear.any():
            return vin, codes, int(nudged.sum())
        vin[unclear] += NUDGE_V
        nudged |= unclear
    raise BenchError(f"{int(unclear.sum())} inputs still sit within {MARGIN_V * 1e6:.0f} uV of a decision")


def pick_inputs(parameters, generator, count):
    """Inputs spread over the whole range, each jittered within its own step."""
    grid = np.linspace(-RANGE_V, RANGE_V, count)
    step = grid[1] - grid[0]
    return clear_inputs(parameters, grid + generator.uniform(-0.5, 0.5, count) * step)


def word(levels):
    return sum(int(level) << bit for bit, level in enumerate(levels))


def cycle_words(code, state):
    """DRVP and DRVN words of bit cycles 4 to 14 for the model's decisions of a code."""
    decisions = code_decisions(int(code))
    words = []
    for cycle in range(FIRST_BIT_CYCLE, FIRST_BIT_CYCLE + BIT_CYCLES):
        # Apply decision j from cycle j + 4, and none after decision 9, which moves the last piece
        drvp, drvn = driver_words(decisions[:min(cycle - FIRST_BIT_CYCLE, BITS - 1)], state)
        words.append((word(drvp), word(drvn)))
    return words


def lift_mask():
    """Pieces that the core holds at VSS in track, in either swap state."""
    return word(start_levels(0) & ~track_levels(0)) | word(start_levels(1) & ~track_levels(1))


def write_stimulus(path, parameters, vin, codes, main_lines):
    """The file that the SystemVerilog bench reads, line for line."""
    if vin.size > MAX_LINES:
        raise BenchError(f"{vin.size} lines exceed the bench's {MAX_LINES}")
    text = [f"// Controller bench stimulus, written by benches/{Path(__file__).name}",
            "// vref, parasitic_p and parasitic_n",
            f"{parameters.vref:.17e} {parameters.parasitic_p:.17e} {parameters.parasitic_n:.17e}",
            "// track words of swap states 0 and 1",
            f"{word(start_levels(0)):08x} {word(start_levels(1)):08x}",
            "// piece capacitances of P and N, piece 0 first"]
    text += [f"{p:.17e} {n:.17e}" for p, n in zip(parameters.piece_p, parameters.piece_n)]
    text += ["// main lines, resets and lines", f"{main_lines} {RESETS} {vin.size}",
             "// input, codes in swap states 0 and 1, then in each state DRVP and DRVN of cycles 4 to 14"]
    for v, c0, c1 in zip(vin, codes[0], codes[1]):
        fields = [f"{v:.17e} {c0} {c1}"]
        for state, code in ((0, c0), (1, c1)):
            words = cycle_words(code, state)
            fields += [" ".join(f"{drvp:08x}" for drvp, _ in words), " ".join(f"{drvn:08x}" for _, drvn in words)]
        text.append(" ".join(fields))
    path.write_text("\n".join(text) + "\n")


def classify_lines(output, patterns):
    """Matches of each pattern in the output, by key; a line that no pattern takes fails."""
    found = {key: [] for key in patterns}
    for line in output.splitlines():
        if not line.strip():
            continue
        for key, pattern in patterns.items():
            match = pattern.fullmatch(line.strip())
            if match:
                found[key].append(match)
                break
        else:
            raise BenchError(f"unparsed line in the simulation's output: {line.strip()!r}")
    return found


def parse(output, main_lines, resets):
    """Misses and tallies from the simulation's output; any line not understood fails."""
    found = classify_lines(output, LINE_PATTERNS)

    # Require the summary once, at the end
    if len(found["end"]) != 1 or not output.strip().endswith("end of bench"):
        raise BenchError("the simulation did not reach the end of the bench")
    for key in ("resets", "cycles", "words", "misses"):
        if len(found[key]) != 1:
            raise BenchError(f"the summary has {len(found[key])} '{key}' lines, not one")
    checked = {int(m.group(2)): int(m.group(1)) for m in found["swap"]}
    if len(found["swap"]) != 2 or sorted(checked) != [0, 1]:
        raise BenchError("the summary does not give the conversions of both swap states")

    # Hold the tallies to the stimulus
    misses = int(found["misses"][0].group(1))
    if misses != len(found["miss"]):
        raise BenchError(f"the bench counted {misses} misses but printed {len(found['miss'])}")
    resets_done = int(found["resets"][0].group(1))
    if resets_done != resets:
        raise BenchError(f"the bench made {resets_done} resets, not {resets}")
    if min(checked.values()) < main_lines // 2 or sum(checked.values()) < main_lines + resets:
        raise BenchError(f"the bench checked only {checked[0]} and {checked[1]} conversions")
    track_words, bit_words = (int(value) for value in found["words"][0].groups())
    conversions = sum(checked.values())
    if track_words < 5 * conversions or bit_words < BIT_CYCLES * conversions:
        raise BenchError(f"the bench checked only {track_words} track and {bit_words} bit-cycle word pairs "
                         f"in {conversions} conversions")
    return {
        "misses": misses,
        "miss_lines": [m.group(0) for m in found["miss"]],
        "checked": checked,
        "resets": resets_done,
        "cycles": int(found["cycles"][0].group(1)),
        "track_words": track_words,
        "bit_words": bit_words,
    }


def run_icarus(name, sources, folder, arguments):
    """Compile the sources with Icarus and run them in folder; give the run's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # Compile
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources]
    print(f"{name}: compiling {' '.join(str(path.relative_to(ROOT)) for path in sources)} "
          f"with {shutil.which('iverilog')}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")

    # Run
    print(f"{name}: simulating", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log}")
    return output


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit(f"{NAME}: SIGNOFF_DIR is not set; run this bench through signoff")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Draw the pieces
        generator = np.random.default_rng(SEED)
        piece_p, piece_n = draw_pieces(generator)
        parameters = Parameters(piece_p=piece_p, piece_n=piece_n, parasitic_p=PARASITIC_P,
                                parasitic_n=PARASITIC_N, vref=VREF)
        offset = np.concatenate([piece_p, piece_n]) / (np.concatenate([PIECE_UNITS, PIECE_UNITS]) * UNIT_FARADS) - 1
        say(f"64 pieces off by {np.abs(offset).min():.1%} to {np.abs(offset).max():.1%}, "
            f"{int((offset > 0).sum())} high and {int((offset < 0).sum())} low, seed {SEED}")

        # Pick the inputs and their model codes
        vin, codes, nudged = pick_inputs(parameters, generator, LEVELS + SPARE_LINES)
        say(f"{vin.size} inputs from {vin.min():+.4f} to {vin.max():+.4f} V, {nudged} nudged clear of a decision")
        for state in (0, 1):
            say(f"model codes in swap state {state} span {codes[state].min()} to {codes[state].max()}, "
                f"{np.unique(codes[state]).size} distinct")

        # Convert each main input in both swap states
        main_vin = np.repeat(vin[:LEVELS], 2)
        main_codes = [np.repeat(codes[state][:LEVELS], 2) for state in (0, 1)]
        lines_vin = np.concatenate([main_vin, vin[LEVELS:]])
        lines_codes = [np.concatenate([main_codes[state], codes[state][LEVELS:]]) for state in (0, 1)]
        stimulus = folder / f"{NAME}.stimulus"
        write_stimulus(stimulus, parameters, lines_vin, lines_codes, main_vin.size)
        say(f"wrote {main_vin.size} main conversions and {SPARE_LINES} spare inputs for {RESETS} resets "
            f"to {stimulus.name}")

        output = run_icarus(NAME, SOURCES, folder, [f"+stimulus={stimulus}", f"+lift_mask={lift_mask():08x}"])
        result = parse(output, main_vin.size, RESETS)
    except BenchError as error:
        raise SystemExit(f"{NAME}: {error}") from None

    # Report
    for line in result["miss_lines"][:MISSES_SHOWN]:
        print(line, flush=True)
    if result["misses"] > MISSES_SHOWN:
        say(f"{result['misses'] - MISSES_SHOWN} more misses in {folder / (NAME + '.log')}")
    say(f"checked {result['checked'][0]} conversions in swap state 0 and {result['checked'][1]} in swap "
        f"state 1, {result['resets']} resets and {result['cycles']} cycles")
    say(f"checked the drivers against the model's words in {result['track_words']} track cycles and "
        f"{result['bit_words']} bit cycles")
    print(f"failures = {result['misses']}")


if __name__ == "__main__":
    main()
