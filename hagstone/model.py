"""Error and noise model of the converter"""

from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np

BITS = 10
CODES = 2**BITS
PIECES = 32
SET_PIECES = 16

# Units of each piece in one set: a halves, b halves, then u and d
SET_UNITS = np.array([64, 32, 16, 8, 4, 2, 1, 64, 32, 16, 8, 4, 2, 1, 1, 1])
PIECE_UNITS = np.concatenate([SET_UNITS, SET_UNITS])
HALF_A = 0
HALF_B = 7
UNIT_U = 14
UNIT_D = 15

# State 0 starts the a halves and u at VREF, state 1 the b halves and d
START_STATE0 = np.array([True] * 7 + [False] * 7 + [True, False])

# Pieces 0 to 15 are the copy set, 16 to 31 the lower set
COPY_SET = slice(0, SET_PIECES)
LOWER_SET = slice(SET_PIECES, PIECES)

# MIM unit and the kit's matching
# The mismatch deck draws 500 units, so its sigma scatters by about 3% about the kit's.
UNIT_SIDE_UM = 1.5
MIM_MATCHING_UM = 0.01
SIGMA_TOLERANCE = 0.15

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 1e6

# Judge the switch's harmonics on a coherent full-scale tone near 490 kHz
TONE_SAMPLES_SHORT = 1024
TONE_CYCLES_SHORT = 501


def start_levels(swap):
    """Bottom-plate levels of all 32 pieces at the start of a conversion (True is VREF)."""
    one_set = START_STATE0 if swap == 0 else ~START_STATE0
    return np.concatenate([one_set, one_set])


def roles(swap):
    """Piece indices of the set in the MSB role and of the set in the lower role."""
    copy = np.arange(SET_PIECES)
    lower = copy + SET_PIECES
    return (copy, lower) if swap == 0 else (lower, copy)


def lift_piece(swap):
    """The piece that lifts the held plates, the MSB set's 64-unit VREF half."""
    msb_set, _ = roles(swap)
    return msb_set[HALF_A if swap == 0 else HALF_B]


def track_levels(swap):
    """Bottom-plate levels of all 32 pieces in track (True is VREF).

    The controller holds the start pattern, but the core's gated drivers keep the lift piece at
    VSS while SAMPLE is high and raise it once the switch gates are down.
    """
    levels = start_levels(swap).copy()
    levels[lift_piece(swap)] = False
    return levels


def driver_words(decisions, swap):
    """DRVP and DRVN after the moves of the given decisions (decision 1 first, True when P is higher)."""
    decisions = [bool(d) for d in decisions]
    drvp = start_levels(swap).copy()
    drvn = start_levels(swap).copy()
    msb_set, lower_set = roles(swap)
    vref_unit = lower_set[UNIT_U if swap == 0 else UNIT_D]

    # Move the whole MSB set on decision 1
    if len(decisions) >= 1:
        drvp[msb_set] = not decisions[0]
        drvn[msb_set] = decisions[0]

    # Move the half pairs of weights 128 to 2 on decisions 2 to 8
    for j in range(2, min(len(decisions), 8) + 1):
        pair = lower_set[[HALF_A + j - 2, HALF_B + j - 2]]
        drvp[pair] = not decisions[j - 1]
        drvn[pair] = decisions[j - 1]

    # Drop the VREF unit on the higher side on decision 9
    if len(decisions) >= 9:
        drvp[vref_unit] = not decisions[8]
        drvn[vref_unit] = decisions[8]
    return drvp, drvn


def code_decisions(code):
    """The ten decisions of a code, decision 1 first."""
    return [bool((code >> (BITS - 1 - bit)) & 1) for bit in range(BITS)]


@dataclass
class Parameters:
    """Everything the model needs of one corner; capacitances in farads, voltages in volts."""

    piece_p: np.ndarray                    # 32 piece capacitances, P side, top to bottom plate
    piece_n: np.ndarray                    # 32 piece capacitances, N side
    parasitic_p: float                     # rest of the P top plate's capacitance in the netlist
    parasitic_n: float
    vref: float = 1.0
    vcm: float = 0.5
    attenuation_levels: np.ndarray = field(default_factory=lambda: np.array([0.0]))
    attenuation: np.ndarray = field(default_factory=lambda: np.array([1.0]))
    sampling_gain: float = 1.0             # held differential over input differential
    sampling_offset: float = 0.0           # held differential at zero input
    comparator_offset: float = 0.0         # added to P minus N before the decision
    comparator_noise: float = 0.0          # rms, each decision
    temperature_k: float = 300.15
    settle_residue: float = 0.0            # share of the last move not settled at the next decision
    leak_levels: np.ndarray = field(default_factory=lambda: np.array([0.5]))   # held plate levels
    leak_drift: np.ndarray = field(default_factory=lambda: np.array([0.0]))    # drift to the last decision
    sampling_levels: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))   # plate levels of the table
    sampling_slopes: np.ndarray = field(default_factory=lambda: np.array([-1.0, 1.0]))  # source slopes, V/s
    sampling_errors: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))      # one side's error, level by slope
    piece_units: np.ndarray = field(default_factory=lambda: PIECE_UNITS.copy())
    unit_capacitance: float = 0.0
    unit_sigma: float = 0.0                # relative sigma of one unit
    trim_step: float = 0.0                 # comparator threshold a trim word, mean over the word's range
    source: str = "model"

    @property
    def total_p(self):
        return float(np.sum(self.piece_p)) + self.parasitic_p

    @property
    def total_n(self):
        return float(np.sum(self.piece_n)) + self.parasitic_n

    @property
    def lsb(self):
        return 2.0 * self.vref / CODES


def parameters_record(parameters):
    """The parameters as plain numbers and lists, for a JSON record."""
    return {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in asdict(parameters).items()}


def parameters_from_record(record):
    """Parameters from a record that parameters_record wrote; a missing or unknown key is refused."""
    names = {item.name for item in fields(Parameters)}
    if set(record) != names:
        raise ValueError(f"parameter record differs in {sorted(set(record) ^ names)}")
    values = {key: np.array(value, dtype=float) if isinstance(value, list) else value for key, value in record.items()}
    values["piece_units"] = values["piece_units"].astype(int)
    return Parameters(**values)


def kit_unit_sigma(side_um=UNIT_SIDE_UM):
    """The kit's relative sigma of a square MIM unit, 1% um over the square root of its area."""
    return MIM_MATCHING_UM / side_um


def check_sigma(parameters):
    """Refuse a unit sigma that is missing, zero or more than 15% from the kit's figure."""
    sigma = parameters.unit_sigma
    if sigma is None or not np.isfinite(sigma) or sigma <= 0.0:
        raise ValueError(f"unit sigma is {sigma}: the mismatch deck gave no spread, so no mismatch would be modelled")
    expected = kit_unit_sigma()
    if abs(sigma / expected - 1.0) > SIGMA_TOLERANCE:
        raise ValueError(f"unit sigma is {sigma:.4%}, more than {SIGMA_TOLERANCE:.0%} from the kit's "
                         f"{expected:.4%}: the mismatch deck is wrong")


def draw_pieces(parameters, seeds):
    """Piece capacitances of both sides for each seed, each piece the sum of its own unit draws."""
    check_sigma(parameters)
    piece_p = np.empty((len(seeds), PIECES))
    piece_n = np.empty((len(seeds), PIECES))
    spread = parameters.unit_sigma * parameters.unit_capacitance * np.sqrt(parameters.piece_units)
    for row, seed in enumerate(seeds):
        generator = np.random.default_rng([20261224, int(seed)])
        piece_p[row] = parameters.piece_p + spread * generator.standard_normal(PIECES)
        piece_n[row] = parameters.piece_n + spread * generator.standard_normal(PIECES)
    return piece_p, piece_n


def move_steps(piece_p, piece_n, parasitic_p, parasitic_n, vref, swap):
    """Top-plate steps of the nine moves, for each row of piece capacitances.

    Returns four arrays of shape (rows, 9): the P plate's fall and the N plate's rise when the
    decision finds P higher, and the P plate's rise and the N plate's fall when it finds N higher.
    """
    piece_p = np.atleast_2d(piece_p)
    piece_n = np.atleast_2d(piece_n)
    start = start_levels(swap)
    msb_set, lower_set = roles(swap)
    total_p = piece_p.sum(axis=1) + parasitic_p
    total_n = piece_n.sum(axis=1) + parasitic_n

    # Group the pieces that each move can switch
    groups = [msb_set]
    groups += [lower_set[[HALF_A + j, HALF_B + j]] for j in range(7)]
    groups += [np.array([lower_set[UNIT_U if swap == 0 else UNIT_D]])]

    steps = np.zeros((4, piece_p.shape[0], 9))
    for move, group in enumerate(groups):
        at_vref = group[start[group]]
        at_vss = group[~start[group]]
        steps[0, :, move] = vref * piece_p[:, at_vref].sum(axis=1) / total_p
        steps[1, :, move] = vref * piece_n[:, at_vss].sum(axis=1) / total_n
        steps[2, :, move] = vref * piece_p[:, at_vss].sum(axis=1) / total_p
        steps[3, :, move] = vref * piece_n[:, at_vref].sum(axis=1) / total_n

    # Keep the unit move to the VREF unit on one side
    steps[1, :, 8] = 0.0
    steps[2, :, 8] = 0.0
    return steps


def lift_steps(piece_p, piece_n, parasitic_p, parasitic_n, vref, swap):
    """Both plates' step when the lift group rises from the track pattern to the start pattern.

    Returns two arrays of shape (rows,), the P and N plates' rise, for each row of piece capacitances.
    """
    piece_p = np.atleast_2d(piece_p)
    piece_n = np.atleast_2d(piece_n)
    group = start_levels(swap) & ~track_levels(swap)
    total_p = piece_p.sum(axis=1) + parasitic_p
    total_n = piece_n.sum(axis=1) + parasitic_n
    return vref * piece_p[:, group].sum(axis=1) / total_p, vref * piece_n[:, group].sum(axis=1) / total_n


def side_error(parameters, level, slope):
    """One side's sampled error at plate levels and source slopes, 1-D arrays, bilinear in the table."""
    levels, slopes, table = parameters.sampling_levels, parameters.sampling_slopes, parameters.sampling_errors
    level = np.clip(np.asarray(level, dtype=float), levels[0], levels[-1])
    slope = np.clip(np.asarray(slope, dtype=float), slopes[0], slopes[-1])
    by_slope = np.stack([np.interp(level, levels, table[:, k]) for k in range(len(slopes))], axis=-1)
    column = np.clip(np.searchsorted(slopes, slope) - 1, 0, len(slopes) - 2)
    weight = (slope - slopes[column]) / (slopes[column + 1] - slopes[column])
    index = np.arange(level.size)
    return (1.0 - weight) * by_slope[index, column] + weight * by_slope[index, column + 1]


def sampling_error(parameters, vin, slope):
    """Differential sampled error beyond the transfer run's line, for inputs vin moving at slope V/s.

    The transfer run gives the held level's gain and offset from held inputs, so the static line
    of this table is taken out and only its curvature and its slope terms are added.
    """
    vin = np.asarray(vin, dtype=float)
    slope = np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
    shape = vin.shape
    vin, slope = vin.ravel(), slope.ravel()

    def differential(inputs, slopes):
        return (side_error(parameters, parameters.vcm + 0.5 * inputs, 0.5 * slopes)
                - side_error(parameters, parameters.vcm - 0.5 * inputs, -0.5 * slopes))

    grid = np.linspace(-parameters.vref, parameters.vref, 41)
    line = np.polyfit(grid, differential(grid, np.zeros_like(grid)), 1)
    return (differential(vin, slope) - np.polyval(line, vin)).reshape(shape)


def sampled_harmonic_dbc(parameters, harmonic=3, samples=TONE_SAMPLES_SHORT, cycles=TONE_CYCLES_SHORT):
    """A harmonic of the sampled error of a full-scale tone, in dB below the tone.

    The tone spans the whole input range at 1 MS/s, and the error beyond the transfer run's line
    is taken at each sample's level and slope.
    """
    amplitude = tone_amplitude(parameters, 0.0)
    vin = tone(parameters, samples, cycles, dbfs=0.0)
    slope = tone_slope(parameters, samples, cycles, dbfs=0.0)
    error = sampling_error(parameters, vin, slope)

    # Read the harmonic's bin where it folds into the record
    spectrum = np.abs(np.fft.rfft(error)) * 2.0 / samples
    folded = (harmonic * cycles) % samples
    folded = min(folded, samples - folded)
    return 20.0 * np.log10(max(spectrum[folded], 1e-300) / amplitude)


def attenuation_at(parameters, held):
    """Effective DAC attenuation at a held differential, interpolated from the transistor run."""
    return np.interp(held, parameters.attenuation_levels, parameters.attenuation)


def convert(parameters, vin, swap, piece_p=None, piece_n=None, generator=None, with_noise=True, slope=None,
            threshold=None):
    """Codes of differential inputs vin, shape (rows, samples), one row a set of piece capacitances.

    swap gives each sample's swap state. Noise is drawn from generator when with_noise is set.
    slope, the input's rate of change at each sampling edge in V/s, adds the sampled error of the
    switch run; held inputs leave it out. threshold, in volts and shaped like the codes or
    broadcast to them, raises the comparator's threshold at each conversion, as the offset trim
    does; None leaves it out.
    """
    piece_p = parameters.piece_p[None, :] if piece_p is None else np.atleast_2d(piece_p)
    piece_n = parameters.piece_n[None, :] if piece_n is None else np.atleast_2d(piece_n)
    vin = np.atleast_2d(np.asarray(vin, dtype=float))
    swap = np.broadcast_to(np.asarray(swap, dtype=int), vin.shape[-1:])
    rows, samples = piece_p.shape[0], vin.shape[1]
    vin = np.broadcast_to(vin, (rows, samples))
    if with_noise and generator is None:
        raise ValueError("noise needs a seeded generator")
    if threshold is not None:
        threshold = np.broadcast_to(np.asarray(threshold, dtype=float), (rows, samples))

    # Sample, with kT/C of both plates
    held = parameters.sampling_offset + parameters.sampling_gain * vin
    if slope is not None:
        held = held + sampling_error(parameters, vin[0], slope)[None, :]
    if with_noise:
        total = 0.5 * (parameters.total_p + parameters.total_n)
        ktc = np.sqrt(2.0 * BOLTZMANN * parameters.temperature_k / total)
        held = held + ktc * generator.standard_normal((rows, samples))
    scale = attenuation_at(parameters, held)
    state_one = swap == 1

    # Lift both plates after sampling
    # Only the two sides' difference reaches the held differential, and it is zero when they match.
    lifts = [lift_steps(piece_p, piece_n, parameters.parasitic_p, parameters.parasitic_n, parameters.vref, state)
             for state in (0, 1)]
    lift_p = scale * np.where(state_one[None, :], lifts[1][0][:, None], lifts[0][0][:, None])
    lift_n = scale * np.where(state_one[None, :], lifts[1][1][:, None], lifts[0][1][:, None])
    held = held + lift_p - lift_n

    # Spread the hold drift over the decisions, at the lifted plate levels
    plate_p = parameters.vcm + 0.5 * vin + lift_p
    plate_n = parameters.vcm - 0.5 * vin + lift_n
    drift = (np.interp(plate_p, parameters.leak_levels, parameters.leak_drift)
             - np.interp(plate_n, parameters.leak_levels, parameters.leak_drift))

    # Take both swap states' steps
    steps = [move_steps(piece_p, piece_n, parameters.parasitic_p, parameters.parasitic_n, parameters.vref, state)
             for state in (0, 1)]

    plate = held.copy()
    code = np.zeros((rows, samples), dtype=int)
    last_step = np.zeros((rows, samples))
    for bit in range(BITS):
        seen = plate - parameters.settle_residue * last_step + drift * (bit + 1) / BITS
        seen = seen + parameters.comparator_offset
        if threshold is not None:
            seen = seen - threshold
        if with_noise and parameters.comparator_noise > 0.0:
            seen = seen + parameters.comparator_noise * generator.standard_normal((rows, samples))
        decision = seen > 0.0
        code = (code << 1) | decision
        if bit == BITS - 1:
            break

        # Step the plates for this decision
        step = np.zeros((rows, samples))
        for state in (0, 1):
            p_fall, n_rise, p_rise, n_fall = (steps[state][k][:, bit][:, None] for k in range(4))
            higher = -(p_fall + n_rise)
            lower = p_rise + n_fall
            mask = state_one if state == 1 else ~state_one
            step = np.where(mask[None, :], np.where(decision, higher, lower), step)
        step = scale * step
        plate = plate + step
        last_step = step
    return code


def ideal_codes(vin, vref=1.0):
    """Codes of an ideal 10-bit converter over +-vref."""
    vin = np.asarray(vin, dtype=float)
    return np.clip(np.floor(vin / (2.0 * vref) * CODES + CODES / 2), 0, CODES - 1).astype(int)


def alternating_swap(samples, first=0):
    """Swap states of consecutive conversions."""
    return (np.arange(samples) + first) % 2


def nominal(parameters):
    """The same corner with every random term off."""
    return replace(parameters, comparator_noise=0.0)


# Records of the model bench
DNL_SAMPLES = 2**18
DNL_OVERRANGE = 1.05
TONE_SAMPLES = 4096
TONE_CYCLES = 2003
TONE_DBFS = -1.0
SEED_CHUNK = 10


def ramp(parameters, samples=DNL_SAMPLES):
    """A linear ramp a little past full scale, for code density."""
    span = DNL_OVERRANGE * parameters.vref
    return np.linspace(-span, span, samples)


def transition(parameters, code, swap, steps=40):
    """The input at which the noiseless model's code reaches code, by bisection."""
    low, high = -1.5 * parameters.vref, 1.5 * parameters.vref
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if convert(parameters, np.array([[middle]]), swap, with_noise=False)[0, 0] >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def full_scale_vpp(parameters):
    """The model's differential full scale, from its first and last code transitions in both states."""
    spans = [transition(parameters, CODES - 1, swap) - transition(parameters, 1, swap) for swap in (0, 1)]
    return float(np.mean(spans)) * CODES / (CODES - 2)


def tone_amplitude(parameters, dbfs):
    """Peak amplitude at dbfs of the model's own full scale."""
    return 0.5 * full_scale_vpp(parameters) * 10.0 ** (dbfs / 20.0)


def tone(parameters, samples=TONE_SAMPLES, cycles=TONE_CYCLES, dbfs=TONE_DBFS):
    """A coherent tone at dbfs of the model's full scale."""
    amplitude = tone_amplitude(parameters, dbfs)
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    return amplitude * np.sin(phase + 0.1)


def tone_slope(parameters, samples=TONE_SAMPLES, cycles=TONE_CYCLES, dbfs=TONE_DBFS):
    """The tone's rate of change at each sampling edge, V/s."""
    amplitude = tone_amplitude(parameters, dbfs)
    omega = 2.0 * np.pi * cycles / samples * SAMPLE_RATE
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    return amplitude * omega * np.cos(phase + 0.1)


def seed_codes(parameters, seeds, vin, rotation=True, with_noise=True, purpose=0, slope=None, trims=None):
    """Codes of one record for each seed, rows in seed order, the seeds taken a chunk at a time.

    trims, one trim word a seed, sets each seed's comparator trim; None leaves the trim at zero.
    """
    seeds = list(seeds)
    swap = alternating_swap(len(vin)) if rotation else np.zeros(len(vin), dtype=int)
    codes = np.empty((len(seeds), len(vin)), dtype=int)
    for start in range(0, len(seeds), SEED_CHUNK):
        chunk = seeds[start:start + SEED_CHUNK]
        piece_p, piece_n = draw_pieces(parameters, chunk)
        generator = np.random.default_rng([20261224, purpose, *chunk])
        threshold = None
        if trims is not None:
            threshold = (np.asarray(trims[start:start + len(chunk)], dtype=float) * parameters.trim_step)[:, None]
        codes[start:start + len(chunk)] = convert(parameters, vin[None, :], swap, piece_p, piece_n,
                                                  generator=generator, with_noise=with_noise, slope=slope,
                                                  threshold=threshold)
    return codes


# Draw the calibration's noise apart from every record's
CALIBRATION_PURPOSE = 9000


@dataclass
class SeedCalibrations:
    """What the controller's calibration leaves in each seed's converter."""

    trim: np.ndarray          # searched trim word
    difference: np.ndarray    # D, state 1's code sum less state 0's over the sweep
    correction: np.ndarray    # quarter LSB taken from state 1's codes
    cal_range: np.ndarray     # the range flag


def calibrate_seeds(parameters, seeds, with_noise=True):
    """Run the controller's calibration on each seed's converter, with both inputs at one level."""
    from hagstone import calibration

    if not parameters.trim_step > 0.0:
        raise ValueError(f"trim step is {parameters.trim_step}: the calibration needs the trim's measured step")
    seeds = list(seeds)
    results = []
    for start in range(0, len(seeds), SEED_CHUNK):
        chunk = seeds[start:start + SEED_CHUNK]
        piece_p, piece_n = draw_pieces(parameters, chunk)
        generator = np.random.default_rng([20261224, CALIBRATION_PURPOSE, *chunk])
        oracle = calibration.model_oracle(parameters, parameters.trim_step, piece_p, piece_n, generator, with_noise)
        results.append(calibration.calibrate(oracle, rows=len(chunk)))
    return SeedCalibrations(*(np.concatenate([getattr(result, name) for result in results])
                              for name in ("trim", "difference", "correction", "cal_range")))


def calibrated_codes(parameters, seeds, vin, calibrations, with_noise=True, purpose=0, slope=None):
    """The 12-bit codes and the 10-bit decision codes of a record, each seed with its calibration."""
    from hagstone import calibration

    codes = seed_codes(parameters, seeds, vin, True, with_noise, purpose, slope, trims=calibrations.trim)
    fine = calibration.correct(codes, alternating_swap(len(vin)), calibrations.correction)
    return fine, codes


def dnl_by_seed(parameters, seeds, rotation=True, with_noise=True):
    """DNL of every inner code from code density, one row a seed."""
    from hagstone.measure import code_density_dnl

    codes = seed_codes(parameters, seeds, ramp(parameters), rotation, with_noise, purpose=1)
    return np.array([code_density_dnl(row, BITS, minimum_hits=64) for row in codes])


def tone_by_seed(parameters, seeds, with_noise=True):
    """Spectrum figures of the coherent tone, one a seed."""
    from hagstone.measure import coherent_spectrum

    codes = seed_codes(parameters, seeds, tone(parameters), True, with_noise, purpose=2, slope=tone_slope(parameters))
    return [coherent_spectrum(row.astype(float), TONE_CYCLES) for row in codes], codes


def calibrated_spectra(parameters, seeds, vin, cycles, calibrations, with_noise=True, purpose=0, slope=None):
    """Spectrum figures of a coherent record on the calibrated 12-bit codes and on the raw 10-bit codes."""
    from hagstone import calibration
    from hagstone.measure import coherent_spectrum

    fine, raw = calibrated_codes(parameters, seeds, vin, calibrations, with_noise, purpose, slope)
    fine_spectra = [coherent_spectrum(row / 2.0**calibration.FRACTION_BITS, cycles) for row in fine]
    raw_spectra = [coherent_spectrum(row.astype(float), cycles) for row in raw]
    return fine_spectra, raw_spectra, fine


def calibrated_tone_by_seed(parameters, seeds, calibrations, with_noise=True):
    """Spectrum figures of the tone on the calibrated 12-bit codes and on the raw 10-bit codes."""
    return calibrated_spectra(parameters, seeds, tone(parameters), TONE_CYCLES, calibrations, with_noise, purpose=2,
                              slope=tone_slope(parameters))


def code_position(parameters, level, swap, span=None, steps=40):
    """The model's code at a level with its place between the code's edges, as a real number.

    The edges are found by bisection on the noiseless model, so 42.8 means the level sits 80% of
    the way from the lower edge of code 42 to the upper one.
    """
    span = 2.0 * parameters.lsb if span is None else span
    code = int(convert(parameters, np.array([[level]]), swap, with_noise=False)[0, 0])

    def edge(outward):
        inside, outside = level, level + outward * span
        for _ in range(steps):
            middle = 0.5 * (inside + outside)
            if convert(parameters, np.array([[middle]]), swap, with_noise=False)[0, 0] == code:
                inside = middle
            else:
                outside = middle
        return 0.5 * (inside + outside)

    low, high = edge(-1.0), edge(+1.0)
    return code + (level - low) / (high - low)
