"""Error and noise model"""

from dataclasses import replace

import numpy as np
import pytest

from hagstone import model
from hagstone.measure import code_density_dnl

UNIT = 3.6e-15
SET_INDEX = np.arange(model.PIECES) % model.SET_PIECES


def ideal(**changes):
    pieces = model.PIECE_UNITS * UNIT
    parameters = model.Parameters(piece_p=pieces.copy(), piece_n=pieces.copy(), parasitic_p=0.0, parasitic_n=0.0)
    return replace(parameters, **changes)


def ramp_dnl(parameters, rotation):
    vin = model.ramp(parameters)
    swap = model.alternating_swap(vin.size) if rotation else np.zeros(vin.size, dtype=int)
    codes = model.convert(parameters, vin[None, :], swap, with_noise=False)[0]
    return code_density_dnl(codes, model.BITS, minimum_hits=64)


def mid_code(dnl):
    # Entry i of a code-density DNL is code i + 1
    return dnl[510], dnl[511]


def test_ideal_model_gives_ideal_codes():
    print("model: ideal array over the whole range in both swap states")
    # Keep a quarter LSB off every code edge
    vin = np.linspace(-0.99, 0.99, 4001) + 0.25 * 2.0 / model.CODES
    for swap in (0, 1):
        codes = model.convert(ideal(), vin[None, :], swap, with_noise=False)[0]
        assert np.array_equal(codes, model.ideal_codes(vin))


def test_driver_words_exchange_roles_and_start_levels():
    print("model: driver words of the all-ones code in both states")
    drvp, drvn = model.driver_words([True] * 10, 0)
    assert not drvp[:16].any() and drvn[:16].all()
    state0 = model.start_levels(0)
    state1 = model.start_levels(1)
    assert state0[model.HALF_A] and not state1[model.HALF_A]
    assert np.array_equal(state0, ~state1)
    drvp, drvn = model.driver_words([True] * 10, 1)
    assert not drvp[16:].any() and drvn[16:].all()


def test_one_copy_piece_off_cancels_at_mid_code_with_rotation_only():
    print("model: copy set's 64-unit a half 1% high on the P side")
    pieces = model.PIECE_UNITS * UNIT * np.where(np.arange(model.PIECES) == 0, 1.01, 1.0)
    parameters = ideal(piece_p=pieces)
    rotated = mid_code(ramp_dnl(parameters, rotation=True))
    fixed = mid_code(ramp_dnl(parameters, rotation=False))
    print(f"model: DNL at 511 and 512 {rotated} with rotation, {fixed} in state 0 alone")
    assert max(abs(value) for value in rotated) < 0.02
    assert max(abs(value) for value in fixed) > 0.5


def test_a_against_b_mismatch_cancels_with_rotation_only():
    print("model: a halves 0.1% high and b halves 0.1% low on the P side")
    scale = np.where(SET_INDEX < 7, 1.001, np.where(SET_INDEX < 14, 0.999, 1.0))
    parameters = ideal(piece_p=model.PIECE_UNITS * UNIT * scale)
    rotated = mid_code(ramp_dnl(parameters, rotation=True))
    fixed = mid_code(ramp_dnl(parameters, rotation=False))
    print(f"model: DNL at 511 and 512 {rotated} with rotation, {fixed} in state 0 alone")
    assert max(abs(value) for value in rotated) < 0.02
    assert fixed[0] < -0.2 and fixed[1] > 0.2


@pytest.mark.parametrize("sigma", [0.0, None, float("nan"), 0.5, 0.0056, 0.0078, 0.0133, 0.0033])
def test_missing_zero_or_implausible_sigma_fails(sigma):
    print(f"model: unit sigma {sigma} must stop the model")
    parameters = ideal(unit_capacitance=UNIT, unit_sigma=sigma)
    with pytest.raises(ValueError):
        model.draw_pieces(parameters, [0])


@pytest.mark.parametrize("sigma", [0.0058, 0.0067, 0.0076])
def test_sigma_near_the_kits_passes(sigma):
    print(f"model: unit sigma {sigma} against the kit's {model.kit_unit_sigma():.5f}")
    assert model.kit_unit_sigma() == pytest.approx(0.01 / 1.5)
    model.check_sigma(ideal(unit_capacitance=UNIT, unit_sigma=sigma))


def test_mismatch_draws_follow_sigma_and_seed():
    print("model: piece spread against unit sigma over 2000 seeds")
    parameters = ideal(unit_capacitance=UNIT, unit_sigma=0.0067)
    piece_p, _ = model.draw_pieces(parameters, range(2000))
    relative = piece_p[:, 0] / (64 * UNIT) - 1.0
    assert relative.std() == pytest.approx(0.0067 / 8, rel=0.1)
    again, _ = model.draw_pieces(parameters, [7])
    assert np.array_equal(again[0], piece_p[7])


def test_ideal_tone_reaches_quantization_limit():
    print("model: -1 dBFS coherent tone through the ideal model")
    parameters = ideal(comparator_noise=0.0)
    codes = model.convert(parameters, model.tone(parameters)[None, :], model.alternating_swap(model.TONE_SAMPLES),
                          with_noise=False)[0]
    from hagstone.measure import coherent_spectrum

    spectrum = coherent_spectrum(codes.astype(float), model.TONE_CYCLES)
    limit = 6.02 * model.BITS + 1.76 + model.TONE_DBFS
    print(f"model: SNDR {spectrum.sndr_db:.2f} dB against {limit:.2f} dB")
    assert spectrum.sndr_db == pytest.approx(limit, abs=0.2)


def test_comparator_noise_lowers_sndr():
    print("model: 1 mV rms comparator noise against none")
    parameters = ideal(unit_capacitance=UNIT, unit_sigma=0.0067)
    quiet = model.tone_by_seed(replace(parameters, comparator_noise=0.0), [0])[0][0].sndr_db
    noisy = model.tone_by_seed(replace(parameters, comparator_noise=1e-3), [0])[0][0].sndr_db
    print(f"model: {quiet:.2f} dB quiet, {noisy:.2f} dB noisy")
    assert 53.0 < noisy < quiet - 3.0


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        model.convert(ideal(), np.zeros((1, 4)), 0, with_noise=True)


def test_parameter_record_round_trip_and_refusal():
    print("model: parameters through a JSON record")
    parameters = ideal(unit_capacitance=UNIT, unit_sigma=0.0067, leak_levels=np.array([0.1, 0.9]))
    record = model.parameters_record(parameters)
    again = model.parameters_from_record(record)
    assert np.array_equal(again.piece_p, parameters.piece_p) and again.unit_sigma == parameters.unit_sigma
    del record["unit_sigma"]
    with pytest.raises(ValueError):
        model.parameters_from_record(record)


def test_sampling_error_keeps_slope_and_curvature_only():
    print("model: sampled error table with a line, a square and a delay")
    levels = np.linspace(0.0, 1.0, 41)
    slopes = np.linspace(-3e6, 3e6, 21)
    delay = 0.3e-9
    line = -0.011 - 0.002 * levels[:, None] + 0.0 * slopes[None, :]
    square = 1e-4 * (levels[:, None] - 0.5) ** 3
    table = line + square - delay * slopes[None, :]
    parameters = ideal(sampling_levels=levels, sampling_slopes=slopes, sampling_errors=table)
    vin = np.array([-0.8, 0.0, 0.8])
    held_still = model.sampling_error(parameters, vin, np.zeros(3))
    moving = model.sampling_error(parameters, vin, np.full(3, 2e6))
    print(f"model: still {held_still}, moving {moving}")
    assert np.max(np.abs(held_still)) < 2e-5
    assert np.allclose(moving - held_still, -delay * 2e6, atol=1e-7)


def lift_group(swap):
    return model.start_levels(swap) & ~model.track_levels(swap)


def mid_code_edge(parameters, swap, span=0.01, steps=50):
    """Input at which the noiseless model steps from code 511 to 512, by bisection."""
    low, high = -span, span
    for _ in range(steps):
        middle = 0.5 * (low + high)
        code = model.convert(parameters, np.array([[middle]]), swap, with_noise=False)[0, 0]
        low, high = (low, middle) if code >= 512 else (middle, high)
    return 0.5 * (low + high)


def test_lift_group_is_the_msb_sets_vref_half():
    print("model: lift groups of both swap states")
    assert list(np.flatnonzero(lift_group(0))) == [0]
    assert list(np.flatnonzero(lift_group(1))) == [23]
    assert model.PIECE_UNITS[lift_group(0)].sum() == model.PIECE_UNITS[lift_group(1)].sum() == 64
    assert model.roles(0)[0][0] == 0 and model.roles(1)[0][model.HALF_B] == 23


def test_lift_with_equal_sides_moves_no_code(monkeypatch):
    print("model: pieces 1% apart from each other but equal on both sides, with and without the lift")
    generator = np.random.default_rng(7)
    pieces = model.PIECE_UNITS * UNIT * (1.0 + 0.01 * generator.standard_normal(model.PIECES))
    parameters = ideal(piece_p=pieces.copy(), piece_n=pieces.copy(), parasitic_p=20e-15, parasitic_n=20e-15)
    vin = model.ramp(parameters, 20000)
    swap = model.alternating_swap(vin.size)
    lifted = model.convert(parameters, vin[None, :], swap, with_noise=False)[0]
    monkeypatch.setattr(model, "lift_steps", lambda piece_p, *rest: (np.zeros(len(np.atleast_2d(piece_p))),) * 2)
    unlifted = model.convert(parameters, vin[None, :], swap, with_noise=False)[0]
    print(f"model: {np.count_nonzero(lifted != unlifted)} of {vin.size} codes differ")
    assert np.array_equal(lifted, unlifted)


@pytest.mark.parametrize("side, swap", [("p", 0), ("n", 0), ("p", 1)])
def test_heavier_lift_group_gives_its_offset(side, swap):
    heavier = np.where(lift_group(swap), 1.001, 1.0)
    parameters = ideal(**{f"piece_{side}": model.PIECE_UNITS * UNIT * heavier})

    # Expect the lift's difference, which the MSB decision sees at mid-scale
    lift = model.PIECE_UNITS[lift_group(swap)].sum() * UNIT
    total = model.PIECE_UNITS.sum() * UNIT
    difference = parameters.vref * (1.001 * lift / (total + 0.001 * lift) - lift / total)
    expected_lsb = (difference if side == "p" else -difference) / parameters.lsb
    offset_lsb = -mid_code_edge(parameters, swap) / parameters.lsb
    print(f"model: {side.upper()} side's lift group 0.1% heavier in state {swap}, offset {offset_lsb:+.4f} LSB,"
          f" expected {expected_lsb:+.4f} LSB")
    assert abs(expected_lsb) == pytest.approx(0.125 * 0.875 * 1e-3 / parameters.lsb, rel=1e-3)
    assert offset_lsb == pytest.approx(expected_lsb, rel=0.01)


def test_hold_drift_reads_the_lifted_plate_levels():
    print("model: drift of 5 LSB only for plates between 0.14 and 0.17 V, input -0.94 V")
    parameters = ideal()
    band = dict(leak_levels=np.array([0.0, 0.14, 0.145, 0.165, 0.17, 2.0]))
    lifted_band = replace(parameters, leak_drift=np.array([0.0, 0.0, 5.0, 5.0, 0.0, 0.0]) * parameters.lsb, **band)
    vin = np.array([[-0.94]])
    plain = model.convert(parameters, vin, 0, with_noise=False)[0, 0]
    drifted = model.convert(lifted_band, vin, 0, with_noise=False)[0, 0]
    print(f"model: code {plain} without drift, {drifted} with drift at the lifted P plate of 0.155 V")
    assert drifted - plain >= 3

    # Leave a plate at its sampled level of 0.03 V alone
    unlifted_band = replace(lifted_band, leak_levels=np.array([0.0, 0.01, 0.02, 0.04, 0.05, 2.0]))
    assert model.convert(unlifted_band, vin, 0, with_noise=False)[0, 0] == plain


def test_lift_rises_about_an_eighth_of_the_reference():
    print("model: the lift of equal sides raises both plates by 64 of 512 units")
    parameters = ideal()
    for swap in (0, 1):
        lift_p, lift_n = model.lift_steps(parameters.piece_p, parameters.piece_n, parameters.parasitic_p,
                                          parameters.parasitic_n, parameters.vref, swap)
        expected = parameters.vref * 64 * UNIT / parameters.total_p
        print(f"model: state {swap} lift {lift_p[0] * 1e3:.2f} mV on P, {lift_n[0] * 1e3:.2f} mV on N")
        assert lift_p[0] == pytest.approx(expected, rel=1e-9)
        assert lift_n[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("scale, expected_dbc", [(1.6e-3, -80.0), (3.2e-3, -73.98)])
def test_sampled_third_harmonic_of_a_cubic_error(scale, expected_dbc):
    # Each side errs by scale times the cube of its swing, so the differential error of a
    # full-scale tone carries scale / 16 of the tone at its third harmonic
    levels = np.linspace(0.0, 1.0, 201)
    slopes = np.array([-1e7, 1e7])
    table = np.repeat((scale * (levels - 0.5) ** 3)[:, None], 2, axis=1)
    parameters = ideal(sampling_levels=levels, sampling_slopes=slopes, sampling_errors=table)
    harmonic = model.sampled_harmonic_dbc(parameters, 3)
    print(f"model: cubic error {scale:g} V/V^3, third harmonic {harmonic:.3f} dBc, expected {expected_dbc} dBc")
    assert harmonic == pytest.approx(expected_dbc, abs=0.05)


def code_edge(parameters, code, swap=0, span=1.5, steps=50):
    """Input at which the noiseless model reaches code, by bisection."""
    low, high = -span, span
    for _ in range(steps):
        middle = 0.5 * (low + high)
        reached = model.convert(parameters, np.array([[middle]]), swap, with_noise=False)[0, 0] >= code
        low, high = (low, middle) if reached else (middle, high)
    return 0.5 * (low + high)


@pytest.mark.parametrize("offset_lsb", [0.37, -0.81])
def test_comparator_offset_moves_every_edge_against_it(offset_lsb):
    print(f"model: comparator term of {offset_lsb:+.2f} LSB")
    parameters = ideal()
    offset = offset_lsb * parameters.lsb
    shifted = replace(parameters, comparator_offset=offset)
    for code in (1, 512, 700, 1023):
        moved = (code_edge(shifted, code) - code_edge(parameters, code)) / parameters.lsb
        print(f"model: edge of code {code} moved {moved:+.4f} LSB")
        assert moved == pytest.approx(-offset_lsb, abs=1e-3)


@pytest.mark.parametrize("residue", [0.004, 0.008])
def test_settling_residue_holds_the_plate_short_of_its_step(residue):
    # The MSB move takes the plates half the reference apart, so the comparator sees the second
    # decision's plate residue times that step short, and the code 768 edge moves down by it
    print(f"model: settling residue {residue}")
    parameters = ideal()
    settled = code_edge(parameters, 768)
    unsettled = code_edge(replace(parameters, settle_residue=residue), 768)
    expected = -residue * 0.5 * parameters.vref
    print(f"model: edge of code 768 moved {(unsettled - settled) * 1e3:+.4f} mV, expected {expected * 1e3:+.4f} mV")
    assert unsettled - settled == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("slope", [0.002, -0.004])
def test_hold_drift_moves_the_last_decision_by_the_whole_drift(slope):
    # A drift proportional to each plate's level gives slope times the held differential at the
    # last decision, so an LSB edge near 0.9 V moves against it by that much
    print(f"model: plate drift {slope} V/V")
    parameters = ideal()
    levels = np.array([0.0, 2.0])
    drifted = replace(parameters, leak_levels=levels, leak_drift=slope * levels)
    code = 973
    edge = code_edge(parameters, code)
    moved = code_edge(drifted, code) - edge
    lift = 64 * UNIT * parameters.vref / parameters.total_p
    expected = -slope * edge
    print(f"model: edge of code {code} at {edge:.4f} V moved {moved * 1e3:+.4f} mV, expected {expected * 1e3:+.4f} mV"
          f" (lift {lift * 1e3:.1f} mV on both plates)")
    assert moved == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("temperature_k", [300.0, 1200.0])
def test_sampled_noise_is_kt_over_c_of_both_plates(temperature_k):
    # Differential kT/C of two plates of C each is 2kT/C. The array here is 2 fF a side, so the
    # noise spans one to two LSB and the codes' variance is its square plus a twelfth of an LSB.
    print(f"model: kT/C at {temperature_k} K on 2 fF plates")
    pieces = model.PIECE_UNITS * 2e-15 / model.PIECE_UNITS.sum()
    parameters = ideal(piece_p=pieces.copy(), piece_n=pieces.copy(), temperature_k=temperature_k)
    expected = np.sqrt(2.0 * model.BOLTZMANN * temperature_k / 2e-15)
    vin = np.full(40000, 100.5 * parameters.lsb)
    codes = model.convert(parameters, vin[None, :], 0, generator=np.random.default_rng(11))[0]
    measured = np.sqrt(max(codes.var() - 1.0 / 12.0, 0.0)) * parameters.lsb
    print(f"model: code spread {measured * 1e3:.3f} mV rms, expected {expected * 1e3:.3f} mV rms")
    assert measured == pytest.approx(expected, rel=0.08)


def test_full_scale_shrinks_with_the_top_plate_parasitic():
    print("model: full scale of the ideal array and of one with 2% of its capacitance on the top plate")
    parameters = ideal()
    assert model.full_scale_vpp(parameters) == pytest.approx(2.0 * parameters.vref, rel=1e-6)
    parasitic = 0.02 * model.PIECE_UNITS.sum() * UNIT
    loaded = ideal(parasitic_p=parasitic, parasitic_n=parasitic)
    expected = 2.0 * parameters.vref / (1.0 + 0.02)
    print(f"model: {model.full_scale_vpp(loaded):.5f} V against {expected:.5f} V")
    assert model.full_scale_vpp(loaded) == pytest.approx(expected, rel=2e-3)
    assert np.max(np.abs(model.tone(loaded))) == pytest.approx(0.5 * expected * 10 ** (-1 / 20), rel=2e-3)

