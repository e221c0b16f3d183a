"""ngspice set-up tests"""

from hagstone.ngspice import OSDI, failure, write_spiceinit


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
