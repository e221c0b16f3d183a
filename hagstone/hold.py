"""Hold run of the whole core"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hagstone.model import BITS, PIECES, code_decisions, driver_words, ideal_codes, start_levels
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "design" / "sar_core.spice"

# Time one conversion as the converter does, after a hold of two periods
PERIOD_NS = 62.5
RAMP_NS = 10.0
FIRST_START_NS = 2 * PERIOD_NS
CLOCK_EDGE_NS = 1.0
CLOCK_OHM = 50
INPUT_OHM = 50

# Switch the controls as the routed controller's flip-flops do
CONTROL_DELAY_NS = 0.8
CONTROL_EDGE_NS = 0.15
CONTROL_OHM = 500

# Cycles of the conversion
SAMPLE_CYCLE = 4
FIRST_MOVE_CYCLE = 5
RETURN_CYCLE = 14

# Swap the inputs across the range once the switches are open
# Both reads then see the same input, so the switch's feedthrough from its input stays out of the loss.
SWAP_AFTER_NS = 5.0
SWAP_EDGE_NS = 2.0

# Read at a reset phase, CLK high, and take the rate over the 10 ns before it
READ_NS = 28.0
RATE_SPAN_NS = 10.0

# Check the track, the moves and the return
TRACK_READ_NS = 2.0
TRACK_LIMIT_V = 2e-3
RESIDUE_LIMIT_V = 50e-3
RETURN_LIMIT_V = 50e-3

# Sample the P plate here by default, and the N plate mirrored about the common mode
PLATE_V = 0.03

# Take small charges to 0.1 fC, not the default 10 fC
# Each plate's loss stays within 3 uV at tt and 10 uV at ff_hot of a gear run at reltol 1e-5,
# chgtol 1e-18 and a 0.5 ns step, in a sixth of its time. Trap at reltol 1e-4 came within 4 uV at
# ff_hot in 1.7 times the time of this. The default chgtol kept the loss at tt but moved both
# reads by up to 90 uV.
OPTIONS = "method=trap reltol=3e-4 chgtol=1e-16"
MAX_STEP_NS = 2.0

DECK = "hold.sp"
RECORD = "hold.dat"
LOG = "hold.log"
COLUMNS = ("topp", "topn", "lift", "vip_source", "vin_source")
LSB_V = 2.0 / 2**BITS


class HoldRunError(RuntimeError):
    """A hold run that failed or gave no readable plates."""


def cycle_ns(cycle):
    """Rising clock edge that starts a cycle of the conversion."""
    return FIRST_START_NS + cycle * PERIOD_NS


def sample_edge_ns():
    return cycle_ns(SAMPLE_CYCLE) + CONTROL_DELAY_NS + CONTROL_EDGE_NS / 2


def first_read_ns():
    return cycle_ns(SAMPLE_CYCLE) + READ_NS


def second_read_ns():
    return cycle_ns(RETURN_CYCLE) + READ_NS


def stop_ns():
    return second_read_ns() + 2.0


def plate_code(plate, vref, vcm):
    """Ideal code of the input that the plates track, P at plate and N mirrored about vcm."""
    return int(ideal_codes(2.0 * (plate - vcm), vref))


def driver_events(choices):
    """Driver words after each control edge, as (cycle, P words, N words), from the start pattern.

    The controller holds the start pattern through reset and track. The core's lift drivers keep
    pieces 0 and 23 at VSS while SAMPLE is high, so the words carry no lift of their own.
    """
    start = start_levels(0)
    events = [(None, start, start)]
    for decision in range(1, BITS):
        drvp, drvn = driver_words(choices[:decision], 0)
        events.append((FIRST_MOVE_CYCLE + decision - 1, drvp, drvn))
    events.append((RETURN_CYCLE, start, start))
    return events


def step_pwl(edges, high_v, initial):
    """PWL text of a control that switches after each clock edge with short edges."""
    points = [(0.0, high_v if initial else 0.0)]
    level = initial
    for cycle, high in edges:
        if high == level:
            continue
        at_ns = cycle_ns(cycle) + CONTROL_DELAY_NS
        points += [(at_ns, high_v if level else 0.0), (at_ns + CONTROL_EDGE_NS, high_v if high else 0.0)]
        level = high
    return " ".join(f"{at:.4f}n {value:.6g}" for at, value in points)


def input_pwl(before, after):
    """PWL text of an input that ramps up with the supply and swaps once the switches are open."""
    swap_ns = cycle_ns(SAMPLE_CYCLE) + SWAP_AFTER_NS
    points = [(0.0, 0.0), (RAMP_NS, before), (swap_ns, before), (swap_ns + SWAP_EDGE_NS, after)]
    return " ".join(f"{at:.4f}n {value:.6g}" for at, value in points)


def write_deck(folder, header, netlist, vdd, vref, vcm, plate=PLATE_V, options=OPTIONS, max_step_ns=MAX_STEP_NS):
    """Write the deck of one run and return its path."""
    code = plate_code(plate, vref, vcm)
    events = driver_events(code_decisions(code))

    # Track in cycles 0 to 3, compare in cycles 4 to 13
    sample = [(0, True), (SAMPLE_CYCLE, False)]
    compare = [(SAMPLE_CYCLE, True), (RETURN_CYCLE, False)]
    controls = [f"VSAMPLE SAMPLE_SOURCE 0 pwl({step_pwl(sample, vdd, False)})",
                f"RSAMPLE SAMPLE_SOURCE SAMPLE {CONTROL_OHM}",
                f"VCOMPARE COMPARE_SOURCE 0 pwl({step_pwl(compare, vdd, False)})",
                f"RCOMPARE COMPARE_SOURCE COMPARE {CONTROL_OHM}"]

    # Move the drivers as the controller does for this input
    for side, column in (("P", 1), ("N", 2)):
        for piece in range(PIECES):
            edges = [(event[0], bool(event[column][piece])) for event in events[1:]]
            initial = bool(events[0][column][piece])
            controls.append(f"VDRV{side}{piece} DRV{side}{piece}_SOURCE 0 pwl({step_pwl(edges, vdd, initial)})")
            controls.append(f"RDRV{side}{piece} DRV{side}{piece}_SOURCE DRV{side}{piece} {CONTROL_OHM}")
    saves = " ".join(f"v({name})" for name in ("xcore.topp", "xcore.topn", "xcore.lift", "vip_source", "vin_source"))

    deck = f"""* hagstone-sar hold run
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {CORE}

* Ramp the supply from zero, then hold for {FIRST_START_NS - RAMP_NS:g} ns so the boost capacitors charge
VSUPPLY VDD 0 pwl(0 0 {RAMP_NS}n {vdd})
VGROUND VSS 0 0

* Feed the reference through its package
VREFERENCE VREF_SOURCE 0 pwl(0 0 {RAMP_NS}n {vref})
RREFERENCE VREF_SOURCE VREF_PACKAGE 1
LREFERENCE VREF_PACKAGE VREF 1n

* Track P at {plate:g} V and N at {2 * vcm - plate:g} V, then swap them across the range
VINPUT_P VIP_SOURCE 0 pwl({input_pwl(plate, 2 * vcm - plate)})
VINPUT_N VIN_SOURCE 0 pwl({input_pwl(2 * vcm - plate, plate)})
RINPUT_P VIP_SOURCE VIP {INPUT_OHM}
RINPUT_N VIN_SOURCE VIN {INPUT_OHM}

* Clock with {CLOCK_EDGE_NS:g} ns edges through {CLOCK_OHM} ohm
VCLOCK CLK_SOURCE 0 pulse(0 {vdd} 0 {CLOCK_EDGE_NS}n {CLOCK_EDGE_NS}n {PERIOD_NS / 2 - CLOCK_EDGE_NS}n {PERIOD_NS}n)
RCLOCK CLK_SOURCE CLK {CLOCK_OHM}

* Stand in for the controller, moving to the ideal decisions of code {code} in swap state 0
* Each control switches {CONTROL_DELAY_NS} ns after the clock edge with {CONTROL_EDGE_NS} ns edges, through {CONTROL_OHM} ohm.
{chr(10).join(controls)}

XCORE VDD VSS VREF VIP VIN CLK SAMPLE COMPARE
+ {' '.join(f'DRVP{i}' for i in range(PIECES))}
+ {' '.join(f'DRVN{i}' for i in range(PIECES))}
+ COMP COMPB VSS VSS VSS VSS VSS VSS VSS sar_core

.option {options}
.tran 0.1n {stop_ns():.4f}n 0 {max_step_ns}n
.control
set numdgt=15
save {saves}
run
wrdata {RECORD} {saves}
.endc
.end
"""
    path = Path(folder) / DECK
    path.write_text(deck)
    return path


@dataclass
class Plate:
    """One plate's reads, in volts and seconds."""

    side: str
    source: float          # its input just before the sampling edge
    tracked: float         # the plate just before the sampling edge
    lifted: float          # the first read, lift settled
    returned: float        # the second read, after the ten decisions and the return
    rate: float            # V/s over the span before the first read
    before_read_s: float   # from the lift instant to the first read

    @property
    def early(self):
        """Change from the lift instant to the first read, from the rate."""
        return self.rate * self.before_read_s

    @property
    def moved(self):
        """Change from the lift instant to the second read."""
        return self.returned - self.lifted + self.early

    def line(self):
        return f"{self.side} plate from {self.lifted:.6f} V, moved {self.moved * 1e3:.4f} mV"


@dataclass
class HoldResult:
    plate_v: float
    lift_s: float
    residue: float         # P minus N after the last move
    p: Plate
    n: Plate
    cpu_s: float = 0.0

    @property
    def plates(self):
        return (self.p, self.n)

    @property
    def drift_lsb(self):
        """The larger plate's loss in LSB."""
        return max(abs(self.p.moved), abs(self.n.moved)) / LSB_V

    @property
    def differential_lsb(self):
        return (self.p.moved - self.n.moved) / LSB_V


def read_record(path, plate=PLATE_V):
    """Both plates' reads from a wrdata record of TOPP, TOPN, LIFT and both sources."""
    path = Path(path)
    if not path.is_file():
        raise HoldRunError(f"{path}: the simulation wrote no record")

    # Read the columns
    if not path.read_text(errors="replace").strip():
        raise HoldRunError(f"{path}: the record is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise HoldRunError(f"{path}: the record is garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(COLUMNS):
        raise HoldRunError(f"{path}: expected time and value columns of {', '.join(COLUMNS)}, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise HoldRunError(f"{path}: the record holds a value that is not a number")
    time_s = data[:, 0]
    if np.any(np.diff(time_s) <= 0) or any(not np.array_equal(time_s, data[:, 2 * k]) for k in range(len(COLUMNS))):
        raise HoldRunError(f"{path}: the time columns differ or do not increase")
    vectors = dict(zip(COLUMNS, data[:, 1::2].T))

    # Check that the run reached its end
    if time_s[-1] < (stop_ns() - 1.0) * 1e-9:
        raise HoldRunError(f"{path}: the transient stopped early at {time_s[-1] * 1e9:.1f} ns of {stop_ns():.1f} ns")

    def at(name, at_ns):
        return float(np.interp(at_ns * 1e-9, time_s, vectors[name]))

    # Find the lift instant, LIFT crossing half its swing after the sampling edge
    edge_ns, read_ns = sample_edge_ns(), first_read_ns()
    rate_ns = read_ns - RATE_SPAN_NS
    lift = vectors["lift"]
    half = 0.5 * (np.max(lift) + np.min(lift))
    window = (time_s > edge_ns * 1e-9) & (time_s < rate_ns * 1e-9)
    rising = np.flatnonzero(window[1:] & (lift[:-1] < half) & (lift[1:] >= half))
    if np.ptp(lift) < 0.5 or rising.size != 1:
        raise HoldRunError(f"{path}: LIFT did not rise once between the sampling edge and {rate_ns:.1f} ns")
    k = rising[0]
    lift_s = float(time_s[k] + (half - lift[k]) * (time_s[k + 1] - time_s[k]) / (lift[k + 1] - lift[k]))

    # Read each plate before the edge, after the lift and after the return
    track_ns = edge_ns - TRACK_READ_NS
    plates = []
    for side, name, source in (("P", "topp", "vip_source"), ("N", "topn", "vin_source")):
        plates.append(Plate(
            side=side,
            source=at(source, track_ns),
            tracked=at(name, track_ns),
            lifted=at(name, read_ns),
            returned=at(name, second_read_ns()),
            rate=(at(name, read_ns) - at(name, rate_ns)) / (RATE_SPAN_NS * 1e-9),
            before_read_s=read_ns * 1e-9 - lift_s,
        ))
    residue = at("topp", cycle_ns(RETURN_CYCLE) - 1.0) - at("topn", cycle_ns(RETURN_CYCLE) - 1.0)
    result = HoldResult(plate_v=plate, lift_s=lift_s, residue=residue, p=plates[0], n=plates[1])

    # Check the track, the moves and the return
    for side in result.plates:
        if abs(side.tracked - side.source) > TRACK_LIMIT_V:
            raise HoldRunError(f"{path}: the {side.side} plate tracked to {side.tracked:.4f} V, not its input at"
                               f" {side.source:.4f} V")
        if abs(side.returned - side.lifted) > RETURN_LIMIT_V:
            raise HoldRunError(f"{path}: the {side.side} plate came back to {side.returned:.4f} V, not near"
                               f" {side.lifted:.4f} V")
    if abs(residue) > RESIDUE_LIMIT_V:
        raise HoldRunError(f"{path}: the plates differ by {residue * 1e3:.1f} mV after the last move, so the moves"
                           " did not follow the input")
    return result


def run_hold(folder, header, netlist, vdd, vref, vcm, plate=PLATE_V, options=OPTIONS, max_step_ns=MAX_STEP_NS):
    """Sample, lift, run the ten decisions and return, and read both plates' loss."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (header, netlist, CORE):
        if not Path(name).is_file():
            raise HoldRunError(f"{name} is missing")

    # Clear the last run's record
    (folder / RECORD).unlink(missing_ok=True)

    # Write and run the deck
    write_spiceinit(folder)
    deck = write_deck(folder, header, netlist, vdd, vref, vcm, plate, options, max_step_ns)
    try:
        _, cpu_s = run_batch(folder, deck.name, LOG)
    except NgspiceError as error:
        raise HoldRunError(str(error)) from None

    # Read the plates
    result = read_record(folder / RECORD, plate)
    result.cpu_s = cpu_s
    return result


def report(result, name="hold"):
    """Log lines of one run, each beginning with name."""
    lines = [f"{name}: plate {result.plate_v:g} V, lift at {result.lift_s * 1e9:.2f} ns,"
             f" reads at {first_read_ns():.2f} and {second_read_ns():.2f} ns, ngspice {result.cpu_s:.1f} s of CPU"]
    for side in result.plates:
        lines.append(f"{name}: {side.side} tracked {side.tracked:.6f} V against {side.source:.6f} V,"
                     f" first read {(side.lifted - side.tracked) * 1e3:.2f} mV above it")
        lines.append(f"{name}: {side.side} read {side.lifted:.6f} V, then {side.returned:.6f} V,"
                     f" rate {side.rate * 1e-3:.3f} mV/us, adding {side.early * 1e6:.2f} uV for the"
                     f" {side.before_read_s * 1e9:.2f} ns from the lift to the first read")
    lines.append(f"{name}: residue after the last move {result.residue * 1e3:.2f} mV")
    return lines


def header_levels(header):
    """The corner's vdd, vref and vcm from the .param lines of its header."""
    text = Path(header).read_text()
    levels = []
    for name in ("vdd", "vref", "vcm"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", text, flags=re.MULTILINE)
        if not match:
            raise HoldRunError(f"{header}: no .param {name}")
        levels.append(float(match.group(1)))
    return tuple(levels)
