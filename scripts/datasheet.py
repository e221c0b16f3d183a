"""Datasheet from the last runs"""

import argparse
import csv
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]

# Name where each row's figure comes from
SOURCES = {
    "convert_typ": "transistors, extracted array",
    "convert_corners": "transistors, extracted array",
    "power": "transistors, extracted array",
    "model_agreement": "model against transistors",
    "comparator_noise": "schematic, .noise estimate",
    "comparator_offset": "schematic, 30 mismatch samples",
    "dac_settle": "extracted array",
    "hold_droop": "transistors, extracted array",
    "dnl": "model, 100 seeds",
    "sndr": "model, 100 seeds",
    "sndr_stretch": "model, 100 seeds",
    "sfdr_stretch": "model, 100 seeds",
    "sndr_raw": "model, 100 seeds, raw code",
    "unit_spread": "extracted array",
    "comparator_trim_range_low": "schematic, trim sweep",
    "comparator_trim_range_high": "schematic, trim sweep",
    "comparator_trim_step": "schematic, trim sweep",
    "comparator_trim_monotonic": "schematic, trim sweep",
    "comparator_trim_residual": "schematic, 30 mismatch seeds",
    "calibration_bench": "logic simulation",
    "controller_bench": "logic simulation",
    "controller_reset": "logic simulation",
    "controller_route": "stock OpenROAD flow",
    "controller_slack_slow": "stock OpenROAD flow",
    "controller_slack_fast": "stock OpenROAD flow",
    "switch_stress_held": "transistors, extracted array",
    "switch_stress_peak": "transistors, extracted array",
    "switch_stress_overrange": "transistors, extracted array",
    "switch_third_harmonic": "one switch on an array side, transistors",
    "comparator_offset_ff_hot": "schematic, 30 mismatch samples",
    "dac_settle_residue": "extracted array",
    "dnl_ss_cold": "model, 100 seeds",
    "controller_registered": "stock OpenROAD flow",
    "controller_hold_state": "logic simulation",
    "controller_antenna": "stock OpenROAD flow",
    "controller_slew": "stock OpenROAD flow",
    "controller_capacitance": "stock OpenROAD flow",
    "controller_fanout": "stock OpenROAD flow",
}

PORTS = [
    ("VDD", "supply", "1.08 to 1.32 V"),
    ("VSS", "supply", "ground"),
    ("VREF", "input", "1.0 V reference, decoupled inside the core"),
    ("VIP, VIN", "analog input", "2 Vpp differential about 0.5 V, sampled on the top plates"),
    ("CLK", "input", "16 MHz, one conversion every 16 periods"),
    ("RST_N", "input", "low holds the converter in its hold state"),
    ("CAL", "input", "high at reset release starts the calibration, with VIP and VIN at one level"),
    ("CODE[11:0]", "output", "offset binary in quarter LSB, 2048 at zero input, the decision code less the correction in state 1"),
    ("VALID", "output", "high for the period in which CODE is new, low through the calibration"),
    ("SWAP", "output", "swap state of the conversion on CODE"),
    ("CAL_DONE", "output", "high once the calibration has ended, until reset"),
    ("CAL_RANGE", "output", "high with CAL_DONE where the trim or the correction reached its end"),
]

TIMING = [
    ("0 to 3", "track", "SAMPLE high, the top plates follow VIP and VIN"),
    ("4", "sample, decision 1", "the rising edge opens the switches"),
    ("5 to 13", "decisions 2 to 10", "one capacitor moves on each rising edge, the comparator fires on the falling edge"),
    ("14", "output", "CODE and SWAP with VALID"),
    ("15", "rotate", "the swap state toggles and the next start pattern is set"),
]


def read_values(path):
    """Rows of a signoff values table, by row and corner."""
    if not path.is_file():
        raise SystemExit(f"datasheet: {path} is missing; run signoff run signoff/hagstone_sar.toml first")
    table = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            where = line["where"].split(",")[0].strip()
            table.setdefault(line["row"], {})[where] = (float(line["value"]), line["unit"])
    return table


def read_limits(path):
    """Limits and descriptions of the specification's rows."""
    import tomllib

    rows = {}
    for spec in tomllib.loads(path.read_text())["spec"]:
        bound = f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}"
        rows[spec["name"]] = {"bound": bound, "about": spec["about"], "stretch": spec.get("stretch", False)}
    return rows


def convert_codes(log_path):
    """Levels, transistor codes, model codes and swap states from a convert bench's log."""
    text = log_path.read_text()
    measured = re.findall(r"conversion \d+ at ([-+.\d]+) V gives code (\d+) in swap state (\d)", text)
    modelled = re.findall(r"model gives code (\d+) at ([-+.\d]+) V", text)
    if len(measured) < 8 or len(modelled) != 8:
        raise SystemExit(f"datasheet: {log_path} holds {len(measured)} conversions and {len(modelled)} model codes")
    levels = [float(level) for level, _, _ in measured[:8]]
    return levels, [int(code) for _, code, _ in measured[:8]], [int(code) for code, _ in modelled]


def plot_transfer(runs, output):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for name in CORNERS:
        levels, codes, model_codes = convert_codes(runs / "convert" / name / "command.log")
        error = np.array(codes) - (512 + np.array(levels) * 512)
        model_error = np.array(model_codes) - (512 + np.array(levels) * 512)
        line = axis.plot(levels, error, "o-", label=f"{name} transistors")[0]
        axis.plot(levels, model_error, "x--", color=line.get_color(), label=f"{name} model")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("code minus ideal (LSB)")
    axis.set_title("Eight levels, transistors and model")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_linearity(record, output):
    figure, axes = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    codes = np.arange(1, 1 + len(record["dnl"]))
    for key, label in (("dnl_fixed", "swap state 0 alone"), ("dnl", "with rotation")):
        dnl = np.array(record[key])
        axes[0].plot(codes, dnl, lw=0.7, label=label)
        axes[1].plot(codes, np.cumsum(dnl), lw=0.7, label=label)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model at {record['corner']}, worst of 100 seeds (seed {record['dnl_seed']})")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def plot_spectrum(record, output):
    codes = np.array(record["tone_codes"], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / codes.size * 1e3
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(frequency, power_db, lw=0.6)
    seed = record["tone_seed"]
    axis.set_title(f"Model at {record['corner']}, seed {seed}: SNDR {record['sndr_db'][seed]:.1f} dB, "
                   f"SFDR {record['sfdr_db'][seed]:.1f} dB")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def figure_table(values, limits, run_name, origins):
    lines = ["| Row | Limit | Unit | Least | Typical | Greatest | Worst corner | Source | Run folder |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, spec in limits.items():
        corners = values.get(name, {})
        about = spec["about"].replace("|", "\\|")
        if not corners:
            lines.append(f"| {about} | {spec['bound']} | | | | | | not measured in {run_name} | |")
            continue
        numbers = {corner: value for corner, (value, _) in corners.items()}
        unit = next(iter(corners.values()))[1]
        typical = numbers.get("tt")
        worst = max(numbers, key=numbers.get) if spec["bound"].startswith("at most") else min(numbers, key=numbers.get)
        stretch = " (stretch)" if spec["stretch"] else ""
        lines.append(
            f"| {about}{stretch} | {spec['bound']} | {unit} | {min(numbers.values()):.4g} | "
            f"{'' if typical is None else f'{typical:.4g}'} | {max(numbers.values()):.4g} | {worst} | "
            f"{SOURCES.get(name, 'bench')} | `{origins.get(name, '')}` |"
        )
    return "\n".join(lines)


def long_table(path):
    if not path.is_file():
        return "No long model record was found, so this section is empty. Run `make sndr-long` to fill it."
    record = json.loads(path.read_text())
    lines = [f"Each line is {record['results'][0]['seeds']} mismatch and noise seeds of {record['samples']} points, "
             "with rotation, each seed calibrated once before its tones. The raw columns are the 10-bit code "
             "without the swap-state correction.", "",
             "| Corner | Tone (dBFS) | Frequency (kHz) | SNDR worst (dB) | SNDR median (dB) | SFDR worst (dB) | "
             "Raw SNDR worst (dB) | Raw SFDR worst (dB) | Seeds below 58 dB |", "|---|---|---|---|---|---|---|---|---|"]
    for line in record["results"]:
        misses = "" if line["seeds_below_58db"] is None else str(line["seeds_below_58db"])
        lines.append(f"| {line['corner']} | {line['amplitude_dbfs']:.0f} | {line['frequency_khz']:.1f} | "
                     f"{line['sndr_min_db']:.2f} | {line['sndr_median_db']:.2f} | {line['sfdr_min_db']:.2f} | "
                     f"{line['sndr_raw_min_db']:.2f} | {line['sfdr_raw_min_db']:.2f} | {misses} |")
    return "\n".join(lines)


def parameter_table(records):
    keys = [("attenuation", "DAC attenuation against netlist, at the four transfer levels"),
            ("sampling_gain", "held over input differential"),
            ("unit_sigma_percent", "unit capacitor sigma (%)"),
            ("comparator_noise_mv", "comparator noise, .noise estimate (mV rms)"),
            ("comparator_offset_mv", "comparator offset, no mismatch (mV)"),
            ("settle_ns", "settling of the weight-256 move to 0.5 LSB (ns)"),
            ("hold_drift_mv", "hold drift to the last decision at the held levels (mV)"),
            ("top_to_vss_ff", "top plate to VSS in the netlist (fF)")]
    lines = ["| Parameter | " + " | ".join(record["corner"] for record in records) + " |",
             "|---|" + "---|" * len(records)]
    for key, label in keys:
        cells = []
        for record in records:
            value = record["parameters"].get(key)
            if isinstance(value, list):
                cells.append(", ".join(f"{item:.4g}" for item in value))
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from the last runs")
    parser.add_argument("--signoff", nargs="+", default=["build/signoff/hagstone_sar"],
                        help="folders of signoff runs that together hold every row, the last one winning")
    parser.add_argument("--records", default="build/records/sndr_long.json")
    parser.add_argument("--run-name", required=True, help="how the signoff run was made, for the tables")
    arguments = parser.parse_args()
    folders = [ROOT / folder / "spec" for folder in arguments.signoff]
    values, origins = {}, {}
    for folder in folders:
        for row, corners in read_values(folder / "values.csv").items():
            values.setdefault(row, {}).update(corners)
            origins[row] = str(folder.parent.relative_to(ROOT))
    runs = next((folder for folder in folders if (folder / "convert").is_dir()), None)
    models = next((folder for folder in folders if (folder / "model").is_dir()), None)
    if runs is None or models is None:
        raise SystemExit("datasheet: the runs hold no convert or no model bench folder")
    limits = read_limits(ROOT / "signoff" / "hagstone_sar.limits.toml") | read_limits(ROOT / "signoff" / "hagstone_sar.toml")
    records = [json.loads((models / "model" / name / "model.json").read_text()) for name in CORNERS]

    # Draw the plots
    print("datasheet: drawing the plots", flush=True)
    plot_transfer(runs, ROOT / "doc" / "datasheet_transfer.png")
    worst_dnl = max(records, key=lambda record: record["dnl_worst_lsb"])
    plot_linearity(worst_dnl, ROOT / "doc" / "datasheet_linearity.png")
    worst_tone = min(records, key=lambda record: min(record["sndr_db"]))
    plot_spectrum(worst_tone, ROOT / "doc" / "datasheet_spectrum.png")

    # Work out gain error from the measured full scale
    full_scale = {}
    for name in CORNERS:
        match = re.search(r"^full_scale_vpp = ([\d.]+)", (runs / "convert" / name / "command.log").read_text(),
                          flags=re.MULTILINE)
        if not match:
            raise SystemExit(f"datasheet: no full scale in the {name} convert log")
        full_scale[name] = float(match.group(1))
    gain_lines = ["| Corner | Full scale (Vpp) | Gain error (%) |", "|---|---|---|"]
    gain_lines += [f"| {name} | {value:.3f} | {(value / 2.0 - 1.0) * 100:+.2f} |" for name, value in full_scale.items()]

    stamp = time.strftime("%Y-%m-%d", time.localtime(max((folder / "values.csv").stat().st_mtime for folder in folders)))
    text = f"""# hagstone-sar datasheet

This file is generated by `scripts/datasheet.py` from the last runs. Do not edit it by hand.
The figures come from {arguments.run_name}, whose tables were written on {stamp}.

hagstone-sar is a 10-bit, 1 MS/s differential SAR ADC for IHP SG13G2 with sg13_lv devices. It samples the input on the top plates of two binary MIM arrays through bootstrapped switches, and an NMOS-input StrongARM comparator decides each bit for a SystemVerilog controller. The largest capacitor of each array is a binary copy of the rest, and the controller exchanges the copy and the lower set after every conversion, so the mid-code carry error alternates in sign and cancels in the code density.

## Ports

| Port | Kind | Description |
|---|---|---|
""" + "\n".join(f"| {port} | {kind} | {text} |" for port, kind, text in PORTS) + """

## Timing

One conversion takes 16 periods of the 16 MHz clock, counted from the rising edge that starts it.

| Cycles | Phase | What happens |
|---|---|---|
""" + "\n".join(f"| {cycles} | {phase} | {text} |" for cycles, phase, text in TIMING) + f"""

## Figures

Least, typical and greatest are taken over the corners at which each row runs (tt at 1.2 V and 27 C, ss_cold at 1.08 V and -40 C, ff_hot at 1.32 V and 105 C). The logic rows run once.

{figure_table(values, limits, arguments.run_name, origins)}

## Gain

Top-plate parasitics make the measured full scale a little less than 2 Vpp. You read the gain error from the endpoint fit of the eight levels on transistors.

{chr(10).join(gain_lines)}

## Model parameters

The model bench measures these at each corner in the same run, from short block simulations.

{parameter_table(records)}

## Plots

The eight levels on transistors with the model's codes for the same swap states:

![transfer](datasheet_transfer.png)

DNL and INL of the model's worst seed at {worst_dnl['corner']}, with rotation and in one swap state alone:

![linearity](datasheet_linearity.png)

Spectrum of the model's worst seed at {worst_tone['corner']}, a -1 dBFS tone near 490 kHz in 4096 points:

![spectrum](datasheet_spectrum.png)

The drawn unit array of one side:

![layout](cdac_array.png)

## Long model records

`make sndr-long` runs the model with the parameters of the last model run at each corner.

{long_table(ROOT / arguments.records)}
"""
    (ROOT / "doc" / "datasheet.md").write_text(text)
    print("datasheet: wrote doc/datasheet.md", flush=True)


if __name__ == "__main__":
    main()
