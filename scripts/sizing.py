"""Device sizing from swept tables"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import sizing  # noqa: E402
from hagstone.ngspice import KIT, NgspiceError, run_batch, write_spiceinit  # noqa: E402
from hagstone.sizing import SizingError  # noqa: E402

OUT = ROOT / "build" / "sizing"
PARALLEL_RUNS = 2

# Sweep grid
GATE_STEP_V = 0.005
DRAIN_STEP_V = 0.01
RON_DRAIN_V = 0.02
INVERTER_WIDTHS_UM = (0.15, 0.3, 0.6, 1.2)
INVERTER_LOADS_FF = (2.0, 5.0, 10.0)
INVERTER_STAGES = 6
MISMATCH_INSTANCES = 400
MISMATCH_WIDTH_UM = 1.0
MISMATCH_SEED = 1

# Design targets
# Common mode of the top plates, the input pair's gate voltage in every corner
COMMON_MODE_V = 0.5
# Reference level, the output PMOS's gate drive
REFERENCE_V = 1.0
# Design target of the comparator's offset sigma, half the specification's 6 mV
OFFSET_TARGET_MV = 3.0
# Offset sigma of the latch and the clocked devices, which the pair's share leaves room for
# Measured at tt as the part of comparator_offset that does not scale with the pair's area.
OFFSET_REST_MV = 1.0
# Design target of the comparator's noise at ff_hot, half the specification's 0.5 mV
NOISE_TARGET_MV = 0.25
# Excess noise factor over 4kT/gm for the pair, with the latch's share folded in
NOISE_EXCESS = 1.0
# Integration node capacitance, 55 fF of cap_cmim plus junctions, latch gates and wire
INTEGRATION_CAP_FF = 70.0
# Integration time at ss_cold, an eighth of the 20 ns decision budget, so a small input
# still resolves well before the bridge reads the latch
INTEGRATION_TARGET_NS = 2.5
# Widest finger of the input pair, drawn with an even count for a common-centroid layout
PAIR_FINGER_UM = 4.0
# Tail and switch length
SWITCH_LENGTH_UM = 0.13
# Largest driven piece at ss_cold, 64 units of 3.6 fF at cap wcs (1.1 times), the drawn
# array's extracted bottom-plate wiring of a 64-unit piece, and 5 fF of driver drains
PIECE_WIRE_FF = 190.0
PIECE_CAP_FF = 64 * 3.6 * 1.1 + PIECE_WIRE_FF + 5.0
# Design limit on the settle of the largest move at ss_cold, from the plan's budget
SETTLE_LIMIT_NS = 25.0
# Settle target with a margin of 5 against the limit, for VREF ringing and the residue
# that lands on the weight-128 codes
SETTLE_TARGET_NS = 5.0
# Plan's limit on the driver's RC into the largest piece
DRIVER_RC_LIMIT_NS = 4.0
# Settling to 0.5 LSB of the 0.48 V differential top-plate step
SETTLE_TIME_CONSTANTS = float(np.log(0.48 / 0.98e-3))
# Pre-inverter delay at ss_cold, small against the settle target
PRE_DELAY_TARGET_NS = 0.5
# Wire on the pre-inverter's output
PRE_WIRE_FF = 1.0
# Narrowest device
MIN_WIDTH_UM = 0.15


def model_lines(section, temp):
    return f".lib {KIT / 'models' / 'cornerMOSlv.lib'} {section}\n.temp {temp}\n"


def instance_name(width_um, length_um):
    return f"xw{width_um:g}l{length_um:g}".replace(".", "p")


def geometries():
    return [(width, length) for width in sizing.WIDTHS_UM for length in sizing.LENGTHS_UM]


def operating_vectors(device, names):
    vectors = []
    for width, length in geometries():
        path = f"@n.{instance_name(width, length)}.n{device}"
        vectors += [f"{path}[{name}]" for name in names]
    return " ".join(vectors)


# Device sweep deck
def device_deck(corner, device):
    section, vdd, temp = sizing.CORNERS[corner]
    sign = -1 if device.endswith("pmos") else 1
    gate_stop = sign * vdd
    lines = [f"{device} sweep at {corner}", model_lines(section, temp).rstrip()]
    lines.append("VG gate 0 0")
    lines.append(f"VD drain 0 {sign * vdd / 2}")
    for width, length in geometries():
        lines.append(f"{instance_name(width, length).upper()} drain gate 0 0 {device} w={width}u l={length}u ng=1")
    vectors = operating_vectors(device, ["ids", "gm", "cgg", "vth"])
    currents = operating_vectors(device, ["ids"])
    lines += [
        ".control",
        f"save {vectors}",
        f"dc vg 0 {gate_stop} {sign * GATE_STEP_V}",
        f"wrdata transfer.dat {vectors}",
        f"alter vd dc={sign * RON_DRAIN_V}",
        f"save {currents}",
        f"dc vg 0 {gate_stop} {sign * GATE_STEP_V}",
        f"wrdata resistance.dat {currents}",
        f"alter vg dc={gate_stop}",
        f"dc vd 0 {gate_stop} {sign * DRAIN_STEP_V}",
        f"wrdata output.dat {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Inverter chain deck
def inverter_deck(corner):
    section, vdd, temp = sizing.CORNERS[corner]
    lines = [f"inverter delay at {corner}", model_lines(section, temp).rstrip()]
    lines.append(f"VDD vdd 0 {vdd}")
    lines.append(f"VIN in 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)")
    nodes = []
    for wi, width in enumerate(INVERTER_WIDTHS_UM):
        for ci, load in enumerate(INVERTER_LOADS_FF):
            previous = "in"
            for stage in range(INVERTER_STAGES):
                node = f"c{wi}_{ci}_{stage}"
                lines.append(f"XP{node} {node} {previous} vdd vdd sg13_lv_pmos w={2 * width}u l={SWITCH_LENGTH_UM}u")
                lines.append(f"XN{node} {node} {previous} 0 0 sg13_lv_nmos w={width}u l={SWITCH_LENGTH_UM}u")
                lines.append(f"CL{node} {node} 0 {load}f")
                nodes.append(node)
                previous = node
    saved = " ".join(f"v({node})" for node in nodes)
    lines += [
        ".option method=gear reltol=1e-4",
        ".control",
        f"save {saved}",
        "tran 2p 10n",
        f"wrdata inverter.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", nodes


# Mismatch deck
def mismatch_deck(densities_ua):
    section, vdd, temp = sizing.CORNERS["tt"]
    lines = ["sg13_lv_nmos threshold mismatch at tt", model_lines("mos_tt_mismatch", temp).rstrip()]
    lines.append(f".option seed={MISMATCH_SEED}")
    nodes = []
    for length, density in zip(sizing.LENGTHS_UM, densities_ua):
        current = density * MISMATCH_WIDTH_UM
        for k in range(MISMATCH_INSTANCES):
            node = f"g{instance_name(MISMATCH_WIDTH_UM, length)[2:]}_{k}"
            lines.append(f"I{node} 0 {node} {current:.6g}u")
            lines.append(f"X{node} {node} {node} 0 0 sg13_lv_nmos w={MISMATCH_WIDTH_UM}u l={length}u")
            nodes.append(node)
    saved = " ".join(f"v({node})" for node in nodes)
    lines += [".control", "op", f"wrdata mismatch.dat {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def run_deck(name, text):
    folder = OUT / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    try:
        run_batch(folder, f"{name}.sp", f"{name}.log")
    except NgspiceError as error:
        raise SizingError(f"{name}: {error}") from None
    seconds = time.monotonic() - start
    print(f"sizing: {name} done in {seconds:.1f} s", flush=True)
    return folder


def read_columns(path, count):
    """Values of a wrdata file, whose every second column repeats the sweep."""
    if not path.is_file():
        raise SizingError(f"{path}: the simulation wrote no record")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SizingError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], data[:, 1::2]


# Tables from the sweeps
def device_rows(corner, device, folder):
    count = len(geometries())
    gate, transfer = read_columns(folder / "transfer.dat", 4 * count)
    gate_ron, resistance = read_columns(folder / "resistance.dat", count)
    drain, output = read_columns(folder / "output.dat", count)
    gmid, ron, out = [], [], []
    for k, (width, length) in enumerate(geometries()):
        current, gm, cgg, vth = (np.abs(transfer[:, 4 * k + j]) for j in range(4))
        for vgs, i_d, g, c, v in zip(np.abs(gate), current, gm, cgg, vth):
            if i_d <= 0 or c <= 0:
                raise SizingError(f"{corner} {device} w={width}u l={length}u: no current or no gate capacitance "
                                  f"at {vgs:.3f} V")
            gm_cgg = g / c
            gmid.append((corner, device, width, length, vgs, i_d / width * 1e6, g / i_d, c / width * 1e15,
                         gm_cgg * 1e-9, gm_cgg / (2 * np.pi) * 1e-9, v))
        for vgs, i_d in zip(np.abs(gate_ron), np.abs(resistance[:, k])):
            if i_d > 0:
                ron.append((corner, device, width, length, vgs, RON_DRAIN_V / i_d * width * 1e-3))
        for vds, i_d in zip(np.abs(drain), np.abs(output[:, k])):
            out.append((corner, device, width, length, vds, i_d / width * 1e6))
    return gmid, ron, out


def crossing(time_s, values, level, after_s):
    above = values > level
    for index in np.nonzero((time_s[1:] > after_s) & (above[1:] != above[:-1]))[0]:
        t0, t1 = time_s[index], time_s[index + 1]
        v0, v1 = values[index], values[index + 1]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise SizingError(f"no crossing of {level:.3f} V after {after_s * 1e9:.1f} ns")


def inverter_rows(corner, folder, nodes):
    _, vdd, _ = sizing.CORNERS[corner]
    time_s, values = read_columns(folder / "inverter.dat", len(nodes))
    rows = []
    index = 0
    for width in INVERTER_WIDTHS_UM:
        for load in INVERTER_LOADS_FF:
            chain = values[:, index:index + INVERTER_STAGES]
            index += INVERTER_STAGES
            stage_ps = []
            for start in (1e-9, 5e-9):
                times = [crossing(time_s, chain[:, stage], vdd / 2, start) for stage in range(INVERTER_STAGES)]
                stage_ps.append(np.diff(times) * 1e12)

            # Time stages 3 and 4, whose input edges are shaped and whose loads are equal
            # The rising input edge makes stage 3 rise and stage 4 fall, the falling edge the reverse.
            rise_ps = float(stage_ps[0][2] + stage_ps[1][3]) / 2
            fall_ps = float(stage_ps[0][3] + stage_ps[1][2]) / 2
            rows.append((corner, width, load, (rise_ps + fall_ps) / 2, rise_ps, fall_ps))
    return rows


def mismatch_rows(folder, nodes, densities):
    _, values = read_columns(folder / "mismatch.dat", len(nodes))
    gates = values[0].reshape(len(sizing.LENGTHS_UM), MISMATCH_INSTANCES)
    rows = []
    for length, density, vgs in zip(sizing.LENGTHS_UM, densities, gates):
        sigma_mv = float(np.std(vgs, ddof=1)) * 1e3
        if sigma_mv <= 0:
            raise SizingError(f"mismatch at l={length}u: sigma is zero, the mismatch section did not load")
        rows.append(("tt", "sg13_lv_nmos", length, MISMATCH_WIDTH_UM, density, MISMATCH_INSTANCES,
                     float(np.mean(vgs)), sigma_mv, sigma_mv * np.sqrt(MISMATCH_WIDTH_UM * length)))
    return rows


GMID_COLUMNS = ("corner", "device", "width_um", "length_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "cgg_ff_per_um",
                "gm_cgg_per_ns", "ft_ghz", "vth_v")
RON_COLUMNS = ("corner", "device", "width_um", "length_um", "vgs_v", "ron_w_kohm_um")
OUTPUT_COLUMNS = ("corner", "device", "width_um", "length_um", "vds_v", "id_ua_per_um")
INVERTER_COLUMNS = ("corner", "width_um", "load_ff", "delay_ps", "rise_ps", "fall_ps")
MISMATCH_COLUMNS = ("corner", "device", "length_um", "width_um", "id_ua_per_um", "instances", "vgs_mean_v",
                    "sigma_vgs_mv", "avt_mv_um")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def sweep():
    """Run every deck, two at a time, and write the tables."""
    start = time.monotonic()
    jobs = {}
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        for corner in sizing.CORNERS:
            for device in DEVICES:
                name = f"{device.split('_')[-1]}_{corner}"
                jobs[(corner, device)] = pool.submit(run_deck, name, device_deck(corner, device))
        inverter_nodes = {}
        for corner in sizing.CORNERS:
            text, inverter_nodes[corner] = inverter_deck(corner)
            jobs[("inverter", corner)] = pool.submit(run_deck, f"inverter_{corner}", text)
        gmid, ron, output = [], [], []
        for corner in sizing.CORNERS:
            for device in DEVICES:
                rows = device_rows(corner, device, jobs[(corner, device)].result())
                gmid += rows[0]
                ron += rows[1]
                output += rows[2]
        inverter = []
        for corner in sizing.CORNERS:
            inverter += inverter_rows(corner, jobs[("inverter", corner)].result(), inverter_nodes[corner])

    # Bias each length at the common mode of tt
    table = {name: np.array([row[i] for row in gmid]) if name not in sizing.TEXT_COLUMNS else [row[i] for row in gmid]
             for i, name in enumerate(GMID_COLUMNS)}
    densities = []
    for length in sizing.LENGTHS_UM:
        rows = sizing.select(table, corner="tt", device="sg13_lv_nmos", width_um=MISMATCH_WIDTH_UM, length_um=length)
        densities.append(sizing.interpolate(rows, "vgs_v", "id_ua_per_um", COMMON_MODE_V))
    text, nodes = mismatch_deck(densities)
    mismatch = mismatch_rows(run_deck("mismatch_tt", text), nodes, densities)

    sizing.write_table(OUT / "gmid.csv", GMID_COLUMNS, gmid)
    sizing.write_table(OUT / "resistance.csv", RON_COLUMNS, ron)
    sizing.write_table(OUT / "output.csv", OUTPUT_COLUMNS, output)
    sizing.write_table(OUT / "inverter.csv", INVERTER_COLUMNS, inverter)
    sizing.write_table(OUT / "mismatch.csv", MISMATCH_COLUMNS, mismatch)
    children = os.times()
    cpu_s = children.children_user + children.children_system
    print(f"sizing: tables written to {OUT.relative_to(ROOT)} in {time.monotonic() - start:.1f} s of wall time, "
          f"{cpu_s:.1f} s of ngspice CPU", flush=True)


def read_tables():
    return {
        "gmid": sizing.read_table(OUT / "gmid.csv", GMID_COLUMNS),
        "resistance": sizing.read_table(OUT / "resistance.csv", RON_COLUMNS),
        "output": sizing.read_table(OUT / "output.csv", OUTPUT_COLUMNS),
        "inverter": sizing.read_table(OUT / "inverter.csv", INVERTER_COLUMNS),
        "mismatch": sizing.read_table(OUT / "mismatch.csv", MISMATCH_COLUMNS),
    }


def ceil_to(value, step):
    return round(np.ceil(value / step - 1e-9) * step, 6)




# Comparator input pair and tail
def pick_comparator(tables):
    gmid, output = tables["gmid"], tables["output"]
    nmos = "sg13_lv_nmos"
    notes = []

    # Pick the length from the current density at ss_cold
    densities = {}
    for length in sizing.LENGTHS_UM:
        curves = sizing.Curves(gmid, "vgs_v", "id_ua_per_um", corner="ss_cold", device=nmos, length_um=length)
        densities[length] = curves(COMMON_MODE_V, PAIR_FINGER_UM)
    length = max(densities, key=densities.get)
    listed = ", ".join(f"{d:.2f} at {l:g}u" for l, d in densities.items())
    notes.append(f"pair length {length:g} um, the most current: ID/W at Vgs {COMMON_MODE_V} V and ss_cold is "
                 f"{listed} uA/um")

    # Pick the area from the offset target
    mismatch = sizing.select(tables["mismatch"], length_um=length)
    avt = float(mismatch["avt_mv_um"][0])
    share = np.sqrt(OFFSET_TARGET_MV**2 - OFFSET_REST_MV**2)
    area = sizing.pair_area_um2(avt, share)
    notes.append(f"pair area {area:.2f} um2 a device: A_VT {avt:.2f} mV um at {length:g}u from "
                 f"{int(mismatch['instances'][0])} seeded samples, for {share:.2f} mV of the {OFFSET_TARGET_MV:g} mV "
                 f"sigma beside {OFFSET_REST_MV:g} mV of latch")

    # Search the narrowest pair, then the narrowest tail, that meet noise and speed
    curves = {}
    for corner in ("ss_cold", "ff_hot"):
        curves[corner] = (
            sizing.Curves(gmid, "vgs_v", "id_ua_per_um", corner=corner, device=nmos, length_um=length),
            sizing.Curves(gmid, "vgs_v", "gm_id_per_v", corner=corner, device=nmos, length_um=length),
            sizing.Curves(output, "vds_v", "id_ua_per_um", corner=corner, device=nmos, length_um=SWITCH_LENGTH_UM),
        )
    _, vdd_slow, _ = sizing.CORNERS["ss_cold"]
    _, vdd_fast, temp_fast = sizing.CORNERS["ff_hot"]
    width = ceil_to(area / length, 0.1)
    while width <= 40:
        fingers = 2 * int(np.ceil(width / (2 * PAIR_FINGER_UM) - 1e-9))
        finger = width / fingers
        for tail_width in np.arange(MIN_WIDTH_UM, 4.0 + 1e-9, 0.05):
            tail_width = round(float(tail_width), 3)
            slow = sizing.pair_bias(*curves["ss_cold"], COMMON_MODE_V, width, finger, tail_width)
            t_int = sizing.integration_ns(slow.side_current_ua, INTEGRATION_CAP_FF, vdd_slow)
            if t_int > INTEGRATION_TARGET_NS:
                continue
            fast = sizing.pair_bias(*curves["ff_hot"], COMMON_MODE_V, width, finger, tail_width)
            noise = sizing.comparator_noise_mv(fast.gm_id, INTEGRATION_CAP_FF, vdd_fast, temp_fast, NOISE_EXCESS)
            if noise > NOISE_TARGET_MV:
                break
            notes.append(f"pair width {width:g} um with ng={fingers}, tail {tail_width:g} um: at ss_cold the tail "
                         f"node sits at {slow.source_v * 1e3:.0f} mV, {slow.side_current_ua:.1f} uA a side, "
                         f"integration {t_int:.2f} ns against {INTEGRATION_TARGET_NS:g} ns")
            notes.append(f"at ff_hot the tail node sits at {fast.source_v * 1e3:.0f} mV, {fast.side_current_ua:.1f} uA "
                         f"a side, gm/ID {fast.gm_id:.1f}, noise estimate {noise:.3f} mV against {NOISE_TARGET_MV:g} mV")
            pair = sizing.Size(width, length, fingers)
            sizes = {"XMT": sizing.Size(tail_width, SWITCH_LENGTH_UM), "XMIP": pair, "XMIN": pair}
            return sizes, notes
        width = round(width + 0.1, 6)
    raise SizingError("no pair width up to 40 um meets the noise and speed targets")


# Reference driver
def pick_driver(tables):
    notes = []
    _, vdd, _ = sizing.CORNERS["ss_cold"]

    # Pick the output widths from the on-resistance at ss_cold
    tau_ns = min(DRIVER_RC_LIMIT_NS, (SETTLE_TARGET_NS - PRE_DELAY_TARGET_NS) / SETTLE_TIME_CONSTANTS)
    ron_target = tau_ns * 1e-9 / (PIECE_CAP_FF * 1e-15) / 1e3
    notes.append(f"driver RC {tau_ns:.2f} ns into {PIECE_CAP_FF:.0f} fF, so at most {ron_target:.2f} kohm: "
                 f"{SETTLE_TIME_CONSTANTS:.2f} time constants and {PRE_DELAY_TARGET_NS:g} ns of pre-inverter "
                 f"within {SETTLE_TARGET_NS:g} ns, against the {SETTLE_LIMIT_NS:g} ns limit")
    widths = {}
    load = PRE_WIRE_FF
    for device, drive in (("sg13_lv_pmos", REFERENCE_V), ("sg13_lv_nmos", vdd)):
        ron_w = sizing.Curves(tables["resistance"], "vgs_v", "ron_w_kohm_um", corner="ss_cold", device=device,
                              length_um=SWITCH_LENGTH_UM)
        width = MIN_WIDTH_UM
        while ron_w(drive, width) / width > ron_target:
            width = round(width + 0.05, 6)
        widths[device] = width
        notes.append(f"{device} output {width:g} um: Ron W {ron_w(drive, width):.3f} kohm um at |Vgs| {drive:g} V "
                     f"and ss_cold, {ron_w(drive, width) / width:.2f} kohm")
        gate = sizing.Curves(tables["gmid"], "vgs_v", "cgg_ff_per_um", corner="ss_cold", device=device,
                             length_um=SWITCH_LENGTH_UM)
        load += width * gate(vdd, width)

    # Pick the pre-inverter from its delay into the output gates
    # The table's stages also drive a copy of themselves, so the delay read here is a bound.
    for width in INVERTER_WIDTHS_UM:
        rows = sizing.select(tables["inverter"], corner="ss_cold", width_um=width)
        delay_ps = sizing.interpolate(rows, "load_ff", "delay_ps", max(load, min(INVERTER_LOADS_FF)))
        if delay_ps <= PRE_DELAY_TARGET_NS * 1e3:
            notes.append(f"pre-inverter {width:g} um NMOS and {2 * width:g} um PMOS: {delay_ps:.0f} ps at ss_cold "
                         f"into {load:.1f} fF of output gates and wire, against {PRE_DELAY_TARGET_NS * 1e3:.0f} ps")
            sizes = {
                "XMPPRE": sizing.Size(2 * width, SWITCH_LENGTH_UM),
                "XMNPRE": sizing.Size(width, SWITCH_LENGTH_UM),
                "XMPOUT": sizing.Size(widths["sg13_lv_pmos"], SWITCH_LENGTH_UM),
                "XMNOUT": sizing.Size(widths["sg13_lv_nmos"], SWITCH_LENGTH_UM),
            }
            return sizes, notes
    raise SizingError(f"no pre-inverter in the table meets {PRE_DELAY_TARGET_NS} ns into {load:.1f} fF")


# Summary of the tables
def write_summary(tables):
    lines = [f"# Device tables at |Vgs| {COMMON_MODE_V} V and full gate drive, width 1 um", "",
             "| corner | device | L um | ID/W uA/um | gm/ID 1/V | ft GHz | Vth V | Ron W kohm um at VDD |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, (_, vdd, _) in sizing.CORNERS.items():
        for device in DEVICES:
            for length in sizing.LENGTHS_UM:
                match = {"corner": corner, "device": device, "length_um": length}
                row = [sizing.Curves(tables["gmid"], "vgs_v", name, **match)(COMMON_MODE_V, 1.0)
                       for name in ("id_ua_per_um", "gm_id_per_v", "ft_ghz", "vth_v")]
                ron_w = sizing.Curves(tables["resistance"], "vgs_v", "ron_w_kohm_um", **match)(vdd, 1.0)
                lines.append(f"| {corner} | {device} | {length:g} | {row[0]:.2f} | {row[1]:.1f} | {row[2]:.2f} | "
                             f"{row[3]:.3f} | {ron_w:.2f} |")
    lines += ["", "# Inverter delay per stage, PMOS twice the NMOS, L 0.13 um", "",
              "| corner | NMOS width um | " + " | ".join(f"{load:g} fF ps" for load in INVERTER_LOADS_FF) + " |",
              "|---|---|" + "---|" * len(INVERTER_LOADS_FF)]
    for corner in sizing.CORNERS:
        for width in INVERTER_WIDTHS_UM:
            rows = sizing.select(tables["inverter"], corner=corner, width_um=width)
            delays = [sizing.interpolate(rows, "load_ff", "delay_ps", load) for load in INVERTER_LOADS_FF]
            lines.append(f"| {corner} | {width:g} | " + " | ".join(f"{d:.0f}" for d in delays) + " |")
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")


DESIGNS = {
    "design/strongarm.spice": pick_comparator,
    "design/ref_driver.spice": pick_driver,
}


def main():
    parser = argparse.ArgumentParser(description="Sweep the device tables and write the sizes")
    parser.add_argument("--reuse", action="store_true", help="pick from the tables in build/sizing without sweeping")
    arguments = parser.parse_args()
    start = time.monotonic()

    # Sweep the tables
    if arguments.reuse:
        print(f"sizing: reusing the tables in {OUT.relative_to(ROOT)}", flush=True)
    else:
        sweep()
    tables = read_tables()
    write_summary(tables)

    # Pick the sizes and write them
    report = []
    for design, pick in DESIGNS.items():
        sizes, notes = pick(tables)
        changed = sizing.write_sizes(ROOT / design, sizes)
        report.append(f"{design}: {'rewritten' if changed else 'unchanged'}")
        report += [f"  {device} w={sizing.format_um(size.w)} l={sizing.format_um(size.l)} ng={size.ng}"
                   for device, size in sizes.items()]
        report += [f"  {note}" for note in notes]
    (OUT / "sizes.txt").write_text("\n".join(report) + "\n")
    for line in report:
        print(f"sizing: {line}", flush=True)
    print(f"sizing: done in {time.monotonic() - start:.1f} s of wall time", flush=True)


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        raise SystemExit(f"sizing: {error}")
