"""Comparator offset left after the trim search"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import trim  # noqa: E402
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"comparator_trim: {name} is not set; run this bench through signoff")
    return value


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"comparator_trim: corner {corner}, {trim.SEEDS} mismatch seeds from the kit's mismatch sections,"
          " one decision a search step, since ngspice's devices are silent in transient", flush=True)
    try:
        text = header.read_text()
    except OSError as error:
        raise SystemExit(f"comparator_trim: {error}") from None

    # Search and measure each seed in its own run
    words, residues, total_cpu = [], [], 0.0
    wall = time.monotonic()
    for seed in range(1, trim.SEEDS + 1):
        run = folder / f"seed_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        write_spiceinit(run)
        try:
            deck = trim.seed_deck(trim.mismatch_header(text, seed), netlist, seed)
            (run / "trim.sp").write_text(deck)
            output, cpu = run_batch(run, "trim.sp", "trim.log")
            word, residue = trim.read_seed(output, f"seed {seed}")
        except (trim.TrimError, NgspiceError) as error:
            raise SystemExit(f"comparator_trim: seed {seed}: {error}") from None
        total_cpu += cpu
        words.append(word)
        residues.append(residue)
        print(f"comparator_trim: seed {seed} word {word:+d} residue {residue:+.3f} mV, {cpu:.1f} s of CPU",
              flush=True)

    # Report the sigma of the residues and the words
    try:
        sigma = trim.residual_sigma(residues)
    except trim.TrimError as error:
        raise SystemExit(f"comparator_trim: {error}") from None
    print(f"comparator_trim: {trim.SEEDS} seeds took {total_cpu:.0f} s of CPU, {time.monotonic() - wall:.0f} s of wall time",
          flush=True)
    print(f"comparator_trim: words {' '.join(f'{word:+d}' for word in words)}", flush=True)
    print(f"comparator_trim: largest residue {max(abs(value) for value in residues):.3f} mV", flush=True)
    print(f"residual_mv = {sigma:.4f}")


if __name__ == "__main__":
    main()
