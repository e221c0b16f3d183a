"""ngspice set-up for the project's own runs"""

import os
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
