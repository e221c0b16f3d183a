"""Corner parameters"""

import math

import pytest

from hagstone import blocks, corner, controller


def test_offset_bench_sign_reaches_the_model_negated():
    print("corner: an offset of +1.5 mV, INP above INN, becomes a model term of -1.5 mV")
    terms = corner.comparator_terms(0.2e-3, 1.5e-3, full=True)
    assert terms == {"comparator_noise": 0.2e-3, "comparator_offset": -1.5e-3}
    assert corner.comparator_terms(0.2e-3, -0.7e-3, full=False) == {"comparator_noise": 0.0,
                                                                    "comparator_offset": 0.7e-3}


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_settle_window_is_the_half_period_less_the_drivers_delay(name):
    record = controller.read_delays()
    drive = record[controller.TIMING_CORNERS[name]]["drive"]
    latest = max(drive["rise_ns"], drive["fall_ns"])
    window = corner.settle_window(name)
    print(f"corner: {name} drivers arrive {latest:.4f} ns after the edge, window {window * 1e9:.4f} ns")
    assert window == pytest.approx(31.25e-9 - latest * 1e-9, rel=1e-9)
    assert 0.2 < latest < 1.5


def test_settle_window_needs_a_known_corner_and_delays(tmp_path):
    with pytest.raises(blocks.BlockRunError):
        corner.settle_window("nokit_corner")
    with pytest.raises(blocks.BlockRunError):
        corner.settle_window(None)
    with pytest.raises(blocks.BlockRunError):
        corner.settle_window("tt", delays=tmp_path / "missing.toml")


def test_settle_residue_of_a_single_pole():
    # A pole that settles 256 LSB to 0.5 LSB in 6.24 ns leaves 0.5/256 at 6.24 ns and its square at twice that
    print("corner: residue at one and two settling times")
    assert corner.settle_residue(6.24e-9, 6.24e-9) == pytest.approx(0.5 / 256, rel=1e-9)
    assert corner.settle_residue(6.24e-9, 12.48e-9) == pytest.approx((0.5 / 256) ** 2, rel=1e-9)
    assert corner.settle_residue(3.0e-9, 30.4e-9) == pytest.approx(math.exp(-30.4 / (3.0 / math.log(512))))
    for bad in [(0.0, 30e-9), (-1e-9, 30e-9), (3e-9, 0.0), (3e-9, 70e-9)]:
        with pytest.raises(blocks.BlockRunError):
            corner.settle_residue(*bad)


def test_trim_step_refuses_a_changed_word_list(tmp_path, monkeypatch):
    print("corner: the trim step's two-end run refuses a sweep deck whose word list it does not know")
    deck = (blocks.BENCHES / "comparator_trim_sweep.sp").read_text()
    changed = tmp_path / "benches"
    changed.mkdir()
    (changed / "comparator_trim_sweep.sp").write_text(deck.replace("126 127", "127"))
    monkeypatch.setattr(blocks, "BENCHES", changed)
    with pytest.raises(blocks.BlockRunError, match="word list"):
        blocks.trim_step(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", set())
