"""ngspice set-up tests"""

import pytest

from hagstone.ngspice import OSDI, NgspiceError, failure, run_batch, write_spiceinit


def test_failure_names_the_first_marker():
    assert failure("Note: ok\n", "doAnalyses: TRAN:  Timestep too small; time = 9e-06") == "Timestep too small"
    assert failure("Error: incomplete or empty netlist") == "Error"


def test_clean_output_has_no_failure():
    assert failure("Note: Simulation executed from .control section\n", "") is None


def test_spiceinit_loads_every_model(tmp_path):
    write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    print(f"test_ngspice: {lines}", flush=True)
    assert lines[0] == "set num_threads=1"
    assert [line.rsplit("/", 1)[-1] for line in lines if line.startswith("osdi ")] == OSDI


def test_run_batch_fails_on_a_broken_deck(tmp_path):
    print("test_ngspice: a deck with an unknown device must fail", flush=True)
    write_spiceinit(tmp_path)
    (tmp_path / "broken.sp").write_text("broken deck\nX1 a b no_such_subcircuit\n.tran 1n 10n\n.end\n")
    with pytest.raises(NgspiceError):
        run_batch(tmp_path, "broken.sp", "broken.log")
    assert (tmp_path / "broken.log").is_file()


def test_run_batch_returns_the_output(tmp_path):
    write_spiceinit(tmp_path)
    (tmp_path / "divider.sp").write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output, cpu_s = run_batch(tmp_path, "divider.sp", "divider.log")
    print(f"test_ngspice: {cpu_s:.2f} s of CPU", flush=True)
    assert "v(b) = 5.000000e-01" in output and cpu_s >= 0.0
