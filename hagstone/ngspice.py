"""ngspice set-up for the project's own runs"""

import os
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FAILURE_MARKERS = ("Error", "error:", "Timestep too small", "singular matrix")


def write_spiceinit(folder):
    """One thread, no model check, and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failure(*outputs):
    """The first failure marker in ngspice's output, or None."""
    return next((marker for marker in FAILURE_MARKERS if any(marker in text for text in outputs)), None)


class NgspiceError(RuntimeError):
    """A batch run that exited with an error or printed a failure marker."""


def run_batch(folder, deck, log):
    """Run one deck in batch mode in its folder, write its log, and return the output and CPU seconds."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NgspiceError("ngspice is not on the PATH") from None

        # Wait for this process alone, since os.times adds up every child when runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / log).read_text(errors="replace")
    cpu_s = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise NgspiceError(f"ngspice exited with {process.returncode}; see {folder / log}")
    marker = failure(output)
    if marker:
        raise NgspiceError(f"ngspice reported '{marker}'; see {folder / log}")
    return output, cpu_s
