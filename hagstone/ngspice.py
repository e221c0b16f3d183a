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
    before = os.times()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = os.times()
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    cpu_s = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode}; see {folder / log}")
    marker = failure(result.stdout, result.stderr)
    if marker:
        raise NgspiceError(f"ngspice reported '{marker}'; see {folder / log}")
    return output, cpu_s
