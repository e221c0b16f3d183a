"""Convert record reader tests"""

from pathlib import Path

import pytest

from hagstone.records import RecordError, read_record, table

CASE = Path(__file__).parent / "cases" / "convert_record.log"


def test_known_record():
    record = read_record(CASE)
    print(f"test_records: {record.corner} seed {record.seed}, codes {record.codes}", flush=True)
    assert (record.corner, record.seed, record.cpu_s) == ("tt", "3", 265)
    assert record.codes[0] == 51 and record.codes[-1] == 0
    assert record.swaps == [0, 1] * 5
    assert record.errors_lsb[6] == pytest.approx(0.57)
    assert record.figures["max_error_lsb"] == pytest.approx(0.57)
    assert "| +1.0000 | 1023 s0 |" in table([record], "title")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.log")


@pytest.mark.parametrize("dropped", ["conversion 4 ", "error at +0.6429", "max_error_lsb", "ngspice took", "mismatch seed"])
def test_incomplete_record_fails(tmp_path, dropped):
    lines = [line for line in CASE.read_text().splitlines() if dropped not in line]
    path = tmp_path / "cut.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_record(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.log"
    path.write_text(CASE.read_text().replace("gives code 490", "gives code four hundred"))
    with pytest.raises(RecordError):
        read_record(path)
