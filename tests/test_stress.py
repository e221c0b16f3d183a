"""Terminal voltage tests"""

import numpy as np
import pytest

from hagstone import stress
from hagstone.stress import Device, StressError

STEP_S = 10e-12


def ramp_record(points):
    """Time and values of a piecewise-linear waveform given as (ns, V) corners, on a 10 ps grid."""
    times = np.array([at for at, _ in points]) * 1e-9
    grid = np.arange(times[0], times[-1] + STEP_S / 2, STEP_S)
    return grid, np.interp(grid, times, [value for _, value in points])


def write_raw(path, time_s, vectors):
    """A binary raw file as ngspice writes it."""
    names = ["time"] + list(vectors)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {time_s.size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([time_s] + list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def test_known_waveform_gives_its_plateau_and_peak():
    # 1.2 V for 3 ns with a 1.45 V spike of 0.2 ns on top
    time_s, values = ramp_record([(0, 0), (1, 1.2), (2, 1.2), (2.1, 1.45), (2.2, 1.2), (4, 1.2), (5, 0)])
    value, start = stress.held(time_s, values)
    print(f"test_stress: held {value:.4f} V from {start * 1e9:.2f} ns, peak {values.max():.4f} V", flush=True)
    assert value == pytest.approx(1.2, abs=1e-6)
    assert 1e-9 <= start <= 3e-9
    assert values.max() == pytest.approx(1.45)


def test_pulse_shorter_than_a_nanosecond_is_not_held():
    # 1.45 V for 0.9 ns on a 1.0 V base
    time_s, values = ramp_record([(0, 1.0), (2, 1.0), (2.01, 1.45), (2.9, 1.45), (2.91, 1.0), (5, 1.0)])
    value, _ = stress.held(time_s, values)
    print(f"test_stress: a 0.9 ns pulse of 1.45 V holds {value:.4f} V", flush=True)
    assert value == pytest.approx(1.0, abs=1e-6)

    # The same pulse at 1.1 ns is held
    time_s, values = ramp_record([(0, 1.0), (2, 1.0), (2.01, 1.45), (3.11, 1.45), (3.12, 1.0), (5, 1.0)])
    value, _ = stress.held(time_s, values)
    assert value == pytest.approx(1.45, abs=1e-6)


def test_negative_voltage_counts_by_its_size():
    time_s, values = ramp_record([(0, 0), (1, -1.4), (3, -1.4), (4, 0)])
    value, _ = stress.held(time_s, values)
    assert value == pytest.approx(1.4, abs=1e-6)


def test_sign_swap_through_zero_is_not_held():
    # +1.4 V for 0.6 ns, then -1.4 V for 0.6 ns, crossing zero in 20 ps
    time_s, values = ramp_record([(0, 0), (0.99, 0), (1, 1.4), (1.6, 1.4), (1.62, -1.4), (2.22, -1.4), (2.23, 0), (3, 0)])
    value, _ = stress.held(time_s, values)
    print(f"test_stress: a sign swap holds {value:.4f} V", flush=True)
    assert value < 0.1


def worst_of(first, second):
    """The worst held pair of two devices, each with its own gate waveform."""
    time_s, low = ramp_record([(0, 0), (1, first), (4, first), (5, 0)])
    _, high = ramp_record([(0, 0), (1, second), (4, second), (5, 0)])
    vectors = {"v(a)": low, "v(b)": high}
    devices = [Device("xa.m1", "n", "0", "a", "0", "0"), Device("xb.m1", "n", "0", "b", "0", "0")]
    held, peak = stress.worst(time_s, vectors, devices)
    return held, peak


@pytest.mark.parametrize("first, second, device", [(1.2, 1.3, "xb.m1"), (1.3, 1.2, "xa.m1")])
def test_worst_is_the_larger_in_either_order(first, second, device):
    held, peak = worst_of(first, second)
    print(f"test_stress: {held.describe()}", flush=True)
    assert held.value == pytest.approx(max(first, second), abs=1e-6)
    assert held.device == device
    assert peak.device == device


def test_gate_to_bulk_counts_only_while_off():
    # Gate at 1.4 V over a channel at 0.9 V: on, so Vgb does not count and Vgs is the worst
    time_s, gate = ramp_record([(0, 0), (0.01, 1.4), (4, 1.4), (4.01, 0), (5, 0)])
    _, channel = ramp_record([(0, 0), (0.01, 0.9), (4, 0.9), (4.01, 0), (5, 0)])
    devices = [Device("xa.m1", "n", "s", "g", "s", "0")]
    held, _ = stress.worst(time_s, {"v(g)": gate, "v(s)": channel}, devices)
    assert held.value == pytest.approx(0.5, abs=1e-6)
    assert held.pair == "gs"

    # With the channel at 1.2 V the device is off, and its 1.4 V to bulk counts
    _, channel = ramp_record([(0, 0), (0.01, 1.2), (4, 1.2), (4.01, 0), (5, 0)])
    held, _ = stress.worst(time_s, {"v(g)": gate, "v(s)": channel}, devices)
    assert held.value == pytest.approx(1.4, abs=1e-6)
    assert held.pair == "gb"


def test_netlist_devices_follow_the_hierarchy():
    netlist = """* test
.subckt inner A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u $ comment
C1 A VSS 1f
.ends inner
.subckt outer IN OUT VSS
XI IN MID VSS inner
XM2 MID OUT
+ VSS VSS sg13_lv_nmos w=1u l=0.13u
XC MID VSS cap_cmim w=1u l=1u
.ends outer
.subckt top P Q VSS
XO P Q VSS outer
XM3 P Q VSS VSS sg13_lv_pmos w=1u l=0.13u
.ends top
"""
    devices = stress.stressed_devices([netlist], "top", "xtop", ["p", "q", "0"], ["outer"])
    paths = {device.path: device for device in devices}
    print(f"test_stress: {sorted(paths)}", flush=True)
    assert sorted(paths) == ["xtop.xo.xi.xm1", "xtop.xo.xm2"]
    assert paths["xtop.xo.xi.xm1"].nodes == ("p", "xtop.xo.mid", "0", "0")
    assert paths["xtop.xo.xm2"].nodes == ("xtop.xo.mid", "q", "0", "0")


def test_unknown_element_in_a_stressed_cell_fails():
    netlist = ".subckt cell A VSS\nE1 A VSS A VSS 1\n.ends cell\n"
    with pytest.raises(StressError):
        stress.stressed_devices([netlist], "cell", "x", ["a", "0"], ["cell"])


def test_record_round_trip(tmp_path):
    time_s, values = ramp_record([(0, 0), (1, 1.0), (2, 1.0)])
    path = write_raw(tmp_path / "good.raw", time_s, {"v(a)": values})
    read_time, vectors = stress.read_raw(path)
    assert np.array_equal(read_time, time_s)
    assert np.array_equal(vectors["v(a)"], values)


def test_missing_record_fails(tmp_path):
    with pytest.raises(StressError):
        stress.read_raw(tmp_path / "none.raw")


def test_truncated_record_fails(tmp_path):
    time_s, values = ramp_record([(0, 0), (1, 1.0), (2, 1.0)])
    path = write_raw(tmp_path / "cut.raw", time_s, {"v(a)": values})
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(StressError):
        stress.read_raw(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Variables: two\nBinary:\n" + b"\x00" * 64)
    with pytest.raises(StressError):
        stress.read_raw(path)


def test_record_without_a_node_fails(tmp_path):
    time_s, values = ramp_record([(0, 0), (1, 1.0), (2, 1.0)])
    path = write_raw(tmp_path / "short.raw", time_s, {"v(a)": values})
    read_time, vectors = stress.read_raw(path)
    devices = [Device("xa.m1", "n", "a", "b", "0", "0")]
    with pytest.raises(StressError):
        stress.worst(read_time, vectors, devices)


def test_bench_words_follow_the_controller():
    from benches import switch_stress
    from hagstone.model import code_decisions, driver_words, start_levels

    conversions = switch_stress.cases(1.2, 0.5)
    events = switch_stress.driver_timeline(conversions, 1.0)
    print(f"test_stress: {len(conversions)} conversions, {len(events)} control events", flush=True)

    # Hold the start pattern from time zero, with no lift of the bench's own
    assert events[0][0] == 0.0
    assert np.array_equal(events[0][1], start_levels(0)) and np.array_equal(events[0][2], start_levels(0))

    # Move as the controller does for each case's ideal code
    per_conversion = switch_stress.BITS
    for index, (_, plus, minus, swap, _) in enumerate(conversions):
        decisions = code_decisions(switch_stress.ideal_code(plus - minus, 1.0))
        moves = events[1 + index * per_conversion:1 + (index + 1) * per_conversion]
        start_ns = switch_stress.conversion_start(index)
        for decision, (at_ns, drvp, drvn) in enumerate(moves[:-1], start=1):
            assert at_ns == pytest.approx(start_ns + (4 + decision) * switch_stress.PERIOD_NS)
            expected = driver_words(decisions[:decision], swap)
            assert np.array_equal(drvp, expected[0]) and np.array_equal(drvn, expected[1])
        following = conversions[index + 1][3] if index + 1 < len(conversions) else 1 - swap
        assert np.array_equal(moves[-1][1], start_levels(following))


def test_bench_cases_put_the_over_range_pins_last():
    from benches import switch_stress

    conversions = switch_stress.cases(1.32, 0.5)
    judged = [case[4] for case in conversions]
    print(f"test_stress: cases {[case[0] for case in conversions]}", flush=True)
    assert judged[-2:] == [switch_stress.OVER_RANGE] * 2
    assert all(item == switch_stress.IN_RANGE for item in judged[:-2])
    assert conversions[-1][1:3] == (1.32, 0.0)
    assert conversions[-2][1:3] == (0.0, 0.0)
    assert {case[0] for case in conversions} == {"zero", "plus", "minus", "vss", "vdd"}

    # Keep every in-range case at the common mode
    for _, plus, minus, _, range_name in conversions:
        if range_name == switch_stress.IN_RANGE:
            assert plus + minus == pytest.approx(1.0)

    # Step each pin at the start of its conversion's track
    text = switch_stress.level_pwl([case[1] for case in conversions])
    start = switch_stress.conversion_start(2)
    assert f"{start:.4f}n 0.5 {start + 1:.4f}n 1" in text
