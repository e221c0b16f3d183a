"""Sizing writer and table tests"""

import shutil
from pathlib import Path

import pytest

from hagstone.sizing import (
    BEGIN_MARKER,
    Curves,
    Size,
    SizingError,
    pair_area_um2,
    read_table,
    write_sizes,
)

CASES = Path(__file__).parent / "cases"
SIZES = {"XMA": Size(3.7, 0.5, 2), "XMB": Size(0.45, 0.13, 1)}
RON_COLUMNS = ("corner", "device", "width_um", "length_um", "vgs_v", "ron_w_kohm_um")


@pytest.fixture
def block(tmp_path):
    copy = tmp_path / "block.spice"
    shutil.copy(CASES / "sizing_block.spice", copy)
    return copy


# Writer

def test_writer_gives_the_known_sizes(block):
    print("sizing writer: two devices of a copy of the test block")
    assert write_sizes(block, SIZES)
    assert block.read_text() == (CASES / "sizing_block_sized.spice").read_text()


def test_second_run_changes_nothing(block):
    print("sizing writer: the same sizes twice")
    write_sizes(block, SIZES)
    first = block.read_bytes()
    assert not write_sizes(block, SIZES)
    assert block.read_bytes() == first


def test_writer_keeps_comments_and_other_lines(block):
    print("sizing writer: reasons and lines outside the markers")
    before = block.read_text().splitlines()
    write_sizes(block, SIZES)
    after = block.read_text().splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        assert old.partition("$")[2] == new.partition("$")[2]
        if not new.startswith(("XMA", "XMB")):
            assert old == new


def test_writer_fails_without_a_marker(block):
    print("sizing writer: no start marker")
    text = block.read_text().replace(BEGIN_MARKER + "\n", "")
    block.write_text(text)
    with pytest.raises(SizingError, match="end marker without a start"):
        write_sizes(block, SIZES)
    block.write_text(text.replace("* End of generated sizes\n", ""))
    with pytest.raises(SizingError, match="no generated lines"):
        write_sizes(block, SIZES)


def test_writer_fails_on_an_absent_device(block):
    print("sizing writer: a target for a device the file lacks")
    sizes = dict(SIZES, XMZ=Size(1.0, 0.13))
    with pytest.raises(SizingError, match="XMZ not found"):
        write_sizes(block, sizes)


def test_writer_fails_on_a_device_outside_the_markers(block):
    print("sizing writer: a target for a hand-sized device")
    sizes = dict(SIZES, XMC=Size(1.0, 0.13))
    with pytest.raises(SizingError, match="XMC not found"):
        write_sizes(block, sizes)
    assert block.read_text() == (CASES / "sizing_block.spice").read_text()


def test_writer_fails_on_a_missing_file(tmp_path):
    print("sizing writer: no design file")
    with pytest.raises(SizingError, match="design file missing"):
        write_sizes(tmp_path / "absent.spice", SIZES)


# Tables

def test_table_interpolates_in_gate_voltage_and_width():
    print("sizing table: Ron W between two gate voltages and two widths")
    table = read_table(CASES / "sizing_table.csv", RON_COLUMNS)
    curves = Curves(table, "vgs_v", "ron_w_kohm_um", corner="ss_cold", device="sg13_lv_pmos", length_um=0.13)
    assert curves(0.9, 0.5) == pytest.approx(3.0)
    assert curves(0.9, 1.0) == pytest.approx(4.5)
    assert curves(1.0, 0.75) == pytest.approx(2.5)
    with pytest.raises(SizingError, match="outside the table"):
        curves(1.2, 0.5)


def test_missing_table_fails(tmp_path):
    print("sizing table: no file")
    with pytest.raises(SizingError, match="table missing"):
        read_table(tmp_path / "resistance.csv", RON_COLUMNS)


def test_garbled_table_fails(tmp_path):
    print("sizing table: a letter in a number, a short row, a missing column")
    with pytest.raises(SizingError, match="not a number"):
        read_table(CASES / "sizing_table_garbled.csv", RON_COLUMNS)
    lines = (CASES / "sizing_table.csv").read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:3] + [lines[3].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(SizingError, match="fields"):
        read_table(short, RON_COLUMNS)
    with pytest.raises(SizingError, match="no column ft_ghz"):
        read_table(CASES / "sizing_table.csv", RON_COLUMNS + ("ft_ghz",))
    empty = tmp_path / "empty.csv"
    empty.write_text(lines[0] + "\n" + lines[1] + "\n")
    with pytest.raises(SizingError, match="no rows"):
        read_table(empty, RON_COLUMNS)


def test_pair_area_for_the_offset_target():
    print("sizing: pair area from A_VT and the offset sigma")
    assert pair_area_um2(4.0, 4.0) == pytest.approx(2.0)
    assert pair_area_um2(3.0, 2.0) == pytest.approx(4.5)
