"""Model parameters of one corner"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from hagstone import blocks, controller, model
from hagstone.sampling import SamplingRunError, run_sampling
from hagstone.transfer import TransferError, run_transfer

TRANSFER_LEVELS_V = [-0.9, -0.3, 0.3, 0.9]
PERIOD_S = 62.5e-9

SETTLE_STEP_LSB = 256
SETTLE_BAND_LSB = 0.5


def netlist_cells(netlist):
    """Names of the subcircuits in the netlist that signoff hands the bench."""
    names = re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not names:
        raise blocks.BlockRunError(f"{netlist}: no subcircuit")
    return names


def header_temperature(header):
    """The corner's temperature in kelvin, from the header's .temp line."""
    match = re.search(r"^\.temp\s+(" + blocks.NUMBER + r")", Path(header).read_text(), flags=re.MULTILINE)
    if not match:
        raise blocks.BlockRunError(f"{header}: no .temp line")
    return float(match.group(1)) + 273.15


def settle_window(corner_name, delays=controller.DELAYS):
    """The DAC's time from the drivers' latest edge to the next decision, from the flow's delays."""
    if corner_name not in controller.TIMING_CORNERS:
        raise blocks.BlockRunError(f"no controller timing for corner {corner_name!r}")
    try:
        record = controller.read_delays(delays)
    except controller.ControllerError as error:
        raise blocks.BlockRunError(str(error)) from None
    drive = record[controller.TIMING_CORNERS[corner_name]]["drive"]
    return PERIOD_S / 2 - 1e-9 * max(drive["rise_ns"], drive["fall_ns"])


def settle_residue(settle_s, window_s):
    """Share of a move still unsettled at the next decision, for a single pole that meets settle_s."""
    if not settle_s > 0.0:
        raise blocks.BlockRunError(f"settling time {settle_s} s is not positive")
    if not 0.0 < window_s < PERIOD_S:
        raise blocks.BlockRunError(f"settling window {window_s} s is not within the period")
    tau = settle_s / math.log(SETTLE_STEP_LSB / SETTLE_BAND_LSB)
    return math.exp(-window_s / tau)


def comparator_terms(noise, offset, full):
    """The model's comparator terms from the benches' noise and offset.

    The offset bench gives the input INP must exceed INN by, and the model adds its term to P
    minus N before deciding, so the term is the offset's negative.
    """
    return {"comparator_noise": noise if full else 0.0, "comparator_offset": -offset}


def transfer_points(parameters, levels):
    """Each level with the driver words of its nominal code in swap state 0."""
    codes = model.convert(parameters, np.array(levels), 0, with_noise=False)[0]
    points = []
    for level, code in zip(levels, codes):
        drvp, drvn = model.driver_words(model.code_decisions(int(code)), 0)
        points.append((level, drvp, drvn))
    return points, codes


def ideal_move(parameters, drvp, drvn):
    """Differential top-plate step of a move from state 0's start pattern, from the netlist's capacitors."""
    start = model.start_levels(0).astype(float)
    step_p = parameters.vref * np.sum(parameters.piece_p * (drvp.astype(float) - start)) / parameters.total_p
    step_n = parameters.vref * np.sum(parameters.piece_n * (drvn.astype(float) - start)) / parameters.total_n
    return step_p - step_n


def apply_transfer(parameters, points, results):
    """Sampling gain and offset, and the DAC's effective attenuation against the held level."""
    levels = np.array([point[0] for point in points])
    held = np.array([result.held_p - result.held_n for result in results])
    moved = np.array([result.moved_p - result.moved_n for result in results])
    ideal = np.array([ideal_move(parameters, drvp, drvn) for _, drvp, drvn in points])
    if np.any(np.abs(ideal) < 0.1):
        raise blocks.BlockRunError("a transfer level moves the plates too little to measure attenuation")
    gain, offset = np.polyfit(levels, held, 1)
    attenuation = (moved - held) / ideal
    if not np.all((attenuation > 0.9) & (attenuation < 1.05)):
        raise blocks.BlockRunError(f"attenuation {attenuation} is implausible")
    order = np.argsort(held)
    return replace(parameters, sampling_gain=float(gain), sampling_offset=float(offset),
                   attenuation_levels=held[order], attenuation=attenuation[order])


def sampling_table(sampled, levels=41, slopes=21):
    """The switch run's fitted error on a grid of plate levels and slopes, for the model."""
    level_grid = np.linspace(sampled.level_low, sampled.level_high, levels)
    slope_grid = np.linspace(-sampled.slope_scale, sampled.slope_scale, slopes)
    table = np.array([[float(sampled.error(level, slope)) for slope in slope_grid] for level in level_grid])
    return {"sampling_levels": level_grid, "sampling_slopes": slope_grid, "sampling_errors": table}


def measure(folder, header, netlist, vdd, vref, vcm, full=True, corner_name=None):
    """Parameters of the corner from its block runs.

    Without full, only the runs that move a code of the agreement run are made: the array, the
    comparator and the transfer run. Settling leaves below 1e-6 LSB and the hold drift about
    0.05 LSB in the model bench's runs, and the agreement run has no mismatch or noise.
    """
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    cells = netlist_cells(netlist)
    temperature = header_temperature(header)
    log = {}

    # Start the runs that need no other block's figure
    # They run beside the array, comparator and transfer runs, one ngspice process each, so the
    # bench's wall time is about that of the transfer run.
    pool = ThreadPoolExecutor(max_workers=5) if full else None
    if full:
        side_runs = {
            "settle": pool.submit(blocks.settling, folder, header, netlist, cells),
            "hold": pool.submit(blocks.hold_drift, folder, header, netlist, cells),
            "sampling": pool.submit(run_sampling, folder / "sampling", header, netlist, vdd, vref, vcm),
            "unit": pool.submit(blocks.unit_sigma, folder, header),
            "trim": pool.submit(blocks.trim_step, folder, header, netlist, cells),
        }
    try:
        return corner_parameters(folder, header, netlist, vdd, vref, vcm, cells, temperature, log,
                                 side_runs if full else None, corner_name)
    finally:
        if pool is not None:
            pool.shutdown(wait=True, cancel_futures=True)


def corner_parameters(folder, header, netlist, vdd, vref, vcm, cells, temperature, log, side_runs, corner_name):
    """The body of measure, with the side runs already started when side_runs is given."""
    full = side_runs is not None

    # Read the array's capacitors
    units = blocks.netlist_units(netlist)
    pieces, parasitic = blocks.piece_capacitances(folder, header, netlist)
    log["pieces_ff"] = (pieces * 1e15).round(3).tolist()
    log["top_to_vss_ff"] = round(parasitic * 1e15, 3)
    log["units"] = units.tolist()
    if not np.array_equal(units, model.PIECE_UNITS):
        print(f"model: the netlist's pieces hold {units.tolist()} units, not the design's", flush=True)
    parameters = model.Parameters(piece_p=pieces.copy(), piece_n=pieces.copy(), parasitic_p=parasitic,
                                  parasitic_n=parasitic, vref=vref, vcm=vcm, temperature_k=temperature,
                                  piece_units=units)

    # Measure the comparator
    # Skip the noise run in the agreement run, which has no noise.
    noise = blocks.comparator_noise(folder, header, netlist, cells) if full else 0.0
    offset = blocks.comparator_offset(folder, header, netlist, cells)
    parameters = replace(parameters, **comparator_terms(noise, offset, full))
    if full:
        log["comparator_noise_mv"] = noise * 1e3
    log["comparator_offset_mv"] = offset * 1e3

    # Take the attenuation from the transistors
    points, codes = transfer_points(parameters, TRANSFER_LEVELS_V)
    try:
        results = run_transfer(folder / "transfer", header, netlist, vdd, vref, vcm, points)
    except TransferError as error:
        raise blocks.BlockRunError(f"transfer: {error}") from None
    print(f"model: transfer took {results.cpu_s:.1f} s of CPU", flush=True)
    parameters = apply_transfer(parameters, points, results)
    log["transfer_levels_v"] = TRANSFER_LEVELS_V
    log["transfer_codes"] = [int(code) for code in codes]
    log["held_diff_v"] = [result.held_p - result.held_n for result in results]
    log["moved_diff_v"] = [result.moved_p - result.moved_n for result in results]
    log["attenuation"] = parameters.attenuation.tolist()
    log["sampling_gain"] = parameters.sampling_gain
    log["sampling_offset_mv"] = parameters.sampling_offset * 1e3

    # Leave the terms below 0.1 LSB out of the agreement run
    if not full:
        return parameters, log

    # Measure settling and hold drift
    settle = side_runs["settle"].result()
    plates, drifts = side_runs["hold"].result()
    window = settle_window(corner_name)
    parameters = replace(parameters, settle_residue=settle_residue(settle, window), leak_levels=plates,
                         leak_drift=drifts)
    log["settle_ns"] = settle * 1e9
    log["settle_window_ns"] = window * 1e9
    log["settle_residue"] = parameters.settle_residue
    log["hold_plates_v"] = plates.tolist()
    log["hold_drift_mv"] = (drifts * 1e3).tolist()

    # Tabulate the sampled error of a tone
    try:
        sampled = side_runs["sampling"].result()
    except SamplingRunError as error:
        raise blocks.BlockRunError(f"sampling: {error}") from None
    parameters = replace(parameters, **sampling_table(sampled))
    log["sampling_fit_residual_uv"] = sampled.residual * 1e6
    level_part = sampled.level_part(np.linspace(sampled.level_low, sampled.level_high, 21))
    log["sampling_error_mv"] = [float(level_part.min() * 1e3), float(level_part.max() * 1e3)]

    # Measure the unit mismatch
    unit, sigma = side_runs["unit"].result()
    parameters = replace(parameters, unit_capacitance=unit, unit_sigma=sigma)
    model.check_sigma(parameters)
    log["unit_ff"] = unit * 1e15
    log["unit_sigma_percent"] = sigma * 100
    log["unit_spread_pct"] = blocks.unit_spread_pct(netlist, unit_capacitance=unit)

    # Take the offset trim's step for the calibration
    step = side_runs["trim"].result()
    parameters = replace(parameters, trim_step=step)
    log["trim_step_mv"] = step * 1e3
    return parameters, log
