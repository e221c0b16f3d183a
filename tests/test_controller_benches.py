"""Controller, reset and calibration bench readers"""

import numpy as np
import pytest

from benches import calibration_bench, controller_bench, controller_reset
from benches.controller_bench import BenchError
from hagstone.model import PIECE_UNITS, Parameters, driver_words, start_levels, track_levels

MAIN_LINES = 4
RESETS = 2

BENCH_SUMMARY = [
    "controller_bench: checked 4 conversions in swap state 0",
    "controller_bench: checked 3 conversions in swap state 1",
    "controller_bench: checked 2 resets in the middle of a conversion",
    "controller_bench: checked 120 cycles",
    "controller_bench: checked 40 driver word pairs in track and 80 in bit cycles",
]

RESET_SUMMARY = [
    "controller_reset: checked 93 output bits at 7 points in reset and 68 after release",
]


def say(message):
    print(f"test_controller_benches: {message}", flush=True)


def bench_output(misses, counted=None, summary=BENCH_SUMMARY, end=True):
    lines = ["controller_bench: loaded 32 pieces a side and 9 inputs from stimulus"]
    lines += [f"controller_bench: miss at {100 + i}.00 ns, cycle 14, swap 1: CODE 3, expected 4 for input "
              f"0.1 V (line {i})" for i in range(misses)]
    lines += summary
    lines += [f"controller_bench: counted {misses if counted is None else counted} misses"]
    if end:
        lines += ["controller_bench: end of bench"]
    return "\n".join(lines) + "\n"


def reset_output(names, counted=None, summary=RESET_SUMMARY, end=True, wrong=(), counted_wrong=None):
    lines = [f"controller_reset: unknown {name} at 41.25 ns, reset held, 1 edges in" for name in names]
    lines += [f"controller_reset: wrong {name} at 72.50 ns, reset held, 2 edges in" for name in wrong]
    lines += summary
    lines += [f"controller_reset: counted {len(names) if counted is None else counted} unknown output bits"]
    lines += [f"controller_reset: counted {len(wrong) if counted_wrong is None else counted_wrong} "
              "output bits off the hold state in reset"]
    if end:
        lines += ["controller_reset: end of test"]
    return "\n".join(lines) + "\n"


def test_bench_counts_misses():
    say("reading a bench output with no miss and one with three")
    clean = controller_bench.parse(bench_output(0), MAIN_LINES, RESETS)
    assert clean["misses"] == 0
    assert clean["checked"] == {0: 4, 1: 3}
    assert controller_bench.parse(bench_output(3), MAIN_LINES, RESETS)["misses"] == 3


@pytest.mark.parametrize("output, reason", [
    (bench_output(2, counted=1), "a count below the misses printed"),
    (bench_output(0, counted=2), "a count above the misses printed"),
    (bench_output(0, end=False), "no end marker"),
    (bench_output(0, summary=BENCH_SUMMARY[1:]), "no tally of swap state 0"),
    (bench_output(0, summary=BENCH_SUMMARY[:2] + BENCH_SUMMARY[3:]), "no tally of resets"),
    (bench_output(0).replace("checked 2 resets", "checked 1 resets"), "a reset too few"),
    (bench_output(0).replace("checked 3 conversions", "checked 1 conversions"), "too few conversions"),
    (bench_output(0) + "controller_bench: end of bench\n", "two end markers"),
    (bench_output(0).replace("checked 120 cycles", "checked 12O cycles"), "a garbled tally"),
    (bench_output(0, summary=BENCH_SUMMARY[:3]), "no tally of driver words"),
    (bench_output(0).replace("and 80 in bit cycles", "and 76 in bit cycles"), "a bit cycle left unchecked"),
    (bench_output(0).replace("40 driver word pairs", "34 driver word pairs"), "a track cycle left unchecked"),
    ("ERROR: controller_bench.sv:156: $fscanf argument 5 is not assignable.\n" + bench_output(0),
     "a simulator error"),
    ("", "no output"),
])
def test_bench_refuses_bad_output(output, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(BenchError):
        controller_bench.parse(output, MAIN_LINES, RESETS)


def test_reset_names_unknown_bits():
    say("reading a reset output with no unknown bit and one with two")
    assert controller_reset.parse(reset_output([]))["unknown"] == []
    assert controller_reset.parse(reset_output(["SWAP", "DRVP[3]"]))["unknown"] == ["SWAP", "DRVP[3]"]


def test_reset_names_bits_off_the_hold_state():
    say("reading a reset output with COMPARE and SAMPLE off the hold state")
    result = controller_reset.parse(reset_output([], wrong=["COMPARE", "SAMPLE"]))
    assert result["wrong"] == ["COMPARE", "SAMPLE"]
    assert result["unknown"] == []


@pytest.mark.parametrize("output, reason", [
    (reset_output(["SWAP"], counted=0), "a count below the bits named"),
    (reset_output([], counted=1), "a count above the bits named"),
    (reset_output(["SWAP", "SWAP"]), "a bit named twice"),
    (reset_output([], end=False), "no end marker"),
    (reset_output([], summary=[]), "no tally of checks"),
    (reset_output([]).replace("7 points in reset", "0 points in reset"), "no check in reset"),
    (reset_output([]).replace("68 after release", "0 after release"), "no check after release"),
    (reset_output([]).replace("93 output bits", "92 output bits"), "a bit left out"),
    (reset_output([], wrong=["COMPARE"], counted_wrong=0), "a count below the wrong bits named"),
    (reset_output([], wrong=["COMPARE", "COMPARE"]), "a wrong bit named twice"),
    (reset_output([]).replace("controller_reset: counted 0 output bits off the hold state in reset\n", ""),
     "no tally of the hold state"),
    ("VCD info: dumpfile waves.vcd opened for output.\n" + reset_output([]), "a line not understood"),
    ("", "no output"),
])
def test_reset_refuses_bad_output(output, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(BenchError):
        controller_reset.parse(output)


def test_cycle_words_follow_the_model():
    # Code 0b1011001110 decides 1, 0, 1, 1, 0, 0, 1, 1, 1, 0
    say("checking the stimulus words of a code against the model's driver words")
    words = controller_bench.cycle_words(0b1011001110, 1)
    assert len(words) == controller_bench.BIT_CYCLES
    decisions = [True, False, True, True, False, False, True, True, True, False]
    for cycle, pair in zip(range(4, 15), words):
        drvp, drvn = driver_words(decisions[:min(cycle - 4, 9)], 1)
        assert pair == (controller_bench.word(drvp), controller_bench.word(drvn))
    assert words[0][0] == words[0][1] == 0xBF80BF80
    assert words[1][0] == 0xBF80BF80 & 0x0000FFFF
    assert words[-1] == words[-2]


def test_track_words_are_the_start_pattern():
    say("checking the track words: both sets at their start pattern, the lift pieces held low by the core")
    assert controller_bench.word(start_levels(0)) == 0x407F407F
    assert controller_bench.word(start_levels(1)) == 0xBF80BF80
    assert controller_bench.word(track_levels(0)) == 0x407F407E
    assert controller_bench.word(track_levels(1)) == 0xBF00BF80
    assert controller_bench.lift_mask() == 0x00800001


def test_pieces_are_off_both_ways():
    say("drawing the pieces and checking each error's size and the signs")
    piece_p, piece_n = controller_bench.draw_pieces(np.random.default_rng(controller_bench.SEED))
    error = np.concatenate([piece_p, piece_n]) / (np.concatenate([PIECE_UNITS, PIECE_UNITS])
                                                  * controller_bench.UNIT_FARADS) - 1
    assert np.all(np.abs(error) >= controller_bench.ERROR_LOW)
    assert np.all(np.abs(error) <= controller_bench.ERROR_HIGH)
    assert (error > 0).sum() == (error < 0).sum() == 32


def test_input_on_a_decision_is_nudged():
    # Zero input on an ideal array ties the first comparison exactly
    say("nudging an input that ties a comparison, and leaving one clear of every decision")
    ideal = PIECE_UNITS * controller_bench.UNIT_FARADS
    parameters = Parameters(piece_p=ideal, piece_n=ideal, parasitic_p=0.0, parasitic_n=0.0)
    vin, codes, nudged = controller_bench.clear_inputs(parameters, np.array([0.0, 0.1234567]))
    assert nudged == 1
    assert vin[0] == pytest.approx(controller_bench.NUDGE_V)
    assert vin[1] == 0.1234567
    assert codes[0][1] == codes[1][1] == 575


def small_scenarios():
    # One calibration of a converter with no offset, ending at line 8423, then one conversion
    scenario = calibration_bench.Scenario("nominal", offset=0, planted=0, seed=5)
    scenario.lines = [calibration_bench.Line(0, 1, 0, 0, 0, 0, 0, 0, 0, 0) for _ in range(8424)]
    scenario.lines[8423].valid = 1
    scenario.calibrations = [(8423, 0, 12, 0, 0)]
    return [scenario]


def calibration_output(misses=0, done="trim 0, difference 12, correction 0, range 0", end=True, counted=None):
    lines = ["calibration_bench: loaded 1 scenarios and 8424 lines from stimulus",
             "calibration_bench: scenario nominal started with offset 0, planted 0, seed 5"]
    lines += [f"calibration_bench: miss at {100 + i}.00 ns, scenario nominal, line 3, cycle 14: CODE 8, "
              "expected 12 for input 0 (swap 1)" for i in range(misses)]
    lines += [f"calibration_bench: line 8423 calibrated to {done}",
              "calibration_bench: scenario nominal done, 0 misses so far",
              "calibration_bench: checked 8424 conversions, 1 valid codes and 134780 cycles",
              "calibration_bench: checked 0 resets",
              f"calibration_bench: counted {misses if counted is None else counted} misses"]
    if end:
        lines += ["calibration_bench: end of bench"]
    return "\n".join(lines) + "\n"


def test_calibration_bench_counts_misses_and_calibrations():
    say("reading a calibration bench output with no miss and one with two")
    clean = calibration_bench.parse(calibration_output(), small_scenarios())
    assert clean["misses"] == 0 and clean["disagreements"] == [] and clean["calibrations"] == 1
    assert calibration_bench.parse(calibration_output(misses=2), small_scenarios())["misses"] == 2


def test_calibration_bench_flags_a_different_calibration():
    say("reading a calibration that ended with another D than the script's")
    result = calibration_bench.parse(calibration_output(done="trim 0, difference 13, correction 0, range 0"),
                                     small_scenarios())
    assert len(result["disagreements"]) == 1


@pytest.mark.parametrize("output, reason", [
    (calibration_output(end=False), "no end marker"),
    (calibration_output(misses=1, counted=0), "a count below the misses printed"),
    (calibration_output().replace("checked 8424 conversions", "checked 8423 conversions"), "a conversion unchecked"),
    (calibration_output().replace("1 valid codes", "0 valid codes"), "a valid code unchecked"),
    (calibration_output().replace("checked 0 resets", "checked 1 resets"), "a reset not asked for"),
    (calibration_output().replace("scenario nominal started", "scenario other started"), "a scenario missing"),
    (calibration_output().replace("difference 12", "difference x"), "an unknown difference"),
    ("", "no output"),
])
def test_calibration_bench_refuses_bad_output(output, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(BenchError):
        calibration_bench.parse(output, small_scenarios())


def test_calibration_converter_moves_do_not_depend_on_earlier_decisions():
    say("checking the bench converter's move steps against the model's driver words for all-zero decisions")
    generator = np.random.default_rng(calibration_bench.SEED)
    weights = calibration_bench.draw_weights(generator)
    converter = calibration_bench.Converter(*weights, offset=0, planted=0, seed=1)
    mask = calibration_bench.lift_mask()
    for swap in (0, 1):
        held = [bool(level) and not (mask >> k) & 1 for k, level in enumerate(start_levels(swap))]

        def plate(decisions):
            drvp, drvn = driver_words(decisions, swap)
            return (calibration_bench.side_counts(weights[0], drvp, held)
                    - calibration_bench.side_counts(weights[1], drvn, held))

        assert converter.base[swap] == plate([])
        for j in range(9):
            for d in (False, True):
                assert converter.moves[swap][j][int(d)] == plate([False] * j + [d]) - plate([False] * j)

    # Take the MSB move as about 256 LSB, and the base as the lift pieces' difference alone
    assert abs(converter.moves[0][0][1] + 256 * calibration_bench.LSB) < 256 * calibration_bench.LSB * 0.002
    assert converter.base[0] == weights[0][0] - weights[1][0]


def test_calibration_noise_generator_known_values():
    # xorshift32 from 1 gives 270369, and 4 bytes summing to 510 give no noise
    say("checking the bench's noise generator against known values")
    assert calibration_bench.next_state(1) == 270369
    assert calibration_bench.noise_of(0x80807F7F, 2) == 0
    assert calibration_bench.noise_of(0xFFFFFFFF, 2) == 1020


def test_calibration_bench_plans_five_calibrations():
    # The bench's Icarus run is the signoff row calibration_bench, which counts every calibration
    say("building the calibration bench's scenarios without running Icarus")
    generator = np.random.default_rng(calibration_bench.SEED)
    weights = calibration_bench.draw_weights(generator)
    scenarios = calibration_bench.build_scenarios(generator, weights)
    calibrations = sum(len(scenario.calibrations) for scenario in scenarios)
    conversions = sum(len(scenario.lines) for scenario in scenarios)
    say(f"{len(scenarios)} scenarios, {calibrations} calibrations, {conversions} conversions")
    assert calibrations == 5
    assert conversions > 5 * 8423
