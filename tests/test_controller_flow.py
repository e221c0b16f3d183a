"""Controller flow report tests"""

import json

import pytest

from scripts import controller_delays

from benches.controller_flow import (
    FlowError,
    antenna_violations,
    cell_count,
    check_setup,
    flow_variables,
    route_violations,
    rule_violations,
    unregistered_outputs,
    worst_slack,
    worst_slacks,
)

# Two entries in the detailed router's report format
DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:net16
\tbbox = (35.8950, 50.0800) - (36.1000, 50.2550) on Layer Metal2
violation type: Short
\tsrcs: net:_034_ net:_113_
\tbbox = (46.9400, 80.9150) - (47.1400, 81.1600) on Layer Metal2
"""

# Tail of a timing log at one corner
TIMING_LOG = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
---------------------------------------------------------------------------
                              2.208   slack (MET)

worst slack max 2.2082
worst slack min 0.4850
"""

# Rule and antenna sections of a timing log, as time_corner.tcl prints them
RULES_LOG = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_CLK/X                            8     16     -8 (VIOLATED)

max slew violation count 0
max capacitance violation count 2
max fanout violation count 1
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""


def say(message):
    print(f"test_controller_flow: {message}", flush=True)


def write_route(folder, metric, report):
    metrics = folder / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 61,
                                   "detailedroute__route__drc_errors": metric}))
    drc = folder / "5_route_drc.rpt"
    drc.write_text(report)
    return metrics, drc


def test_known_route_report(tmp_path):
    count = route_violations(*write_route(tmp_path, 2, DRC_REPORT))
    print(f"test_controller_flow: two-entry report reads {count}", flush=True)
    assert count == 2


def test_clean_route_report(tmp_path):
    assert route_violations(*write_route(tmp_path, 0, "")) == 0


@pytest.mark.parametrize("metric, report", [(0, DRC_REPORT), (4, DRC_REPORT), (1, "")])
def test_disagreeing_route_report_fails(tmp_path, metric, report):
    with pytest.raises(FlowError):
        route_violations(*write_route(tmp_path, metric, report))


@pytest.mark.parametrize("metric", ["0", None, -1, 1.5, True])
def test_garbled_route_metric_fails(tmp_path, metric):
    with pytest.raises(FlowError):
        route_violations(*write_route(tmp_path, metric, ""))


def test_garbled_route_report_fails(tmp_path):
    metrics, drc = write_route(tmp_path, 0, "")
    drc.write_text("routing report unavailable\n")
    with pytest.raises(FlowError):
        route_violations(metrics, drc)


def test_unreadable_route_metrics_fail(tmp_path):
    metrics, drc = write_route(tmp_path, 0, "")
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError):
        route_violations(metrics, drc)
    metrics.write_text('{"detailedroute__route__wirelength": 6400}')
    with pytest.raises(FlowError):
        route_violations(metrics, drc)


@pytest.mark.parametrize("missing", ["5_2_route.json", "5_route_drc.rpt"])
def test_missing_route_file_fails(tmp_path, missing):
    paths = write_route(tmp_path, 0, "")
    (tmp_path / missing).unlink()
    with pytest.raises(FlowError):
        route_violations(*paths)


def test_known_timing_log():
    setup, hold = worst_slacks(TIMING_LOG)
    print(f"test_controller_flow: setup {setup} ns, hold {hold} ns", flush=True)
    assert (setup, hold) == (pytest.approx(2.2082), pytest.approx(0.485))
    assert worst_slack(TIMING_LOG) == pytest.approx(0.485)


def test_worst_slack_in_both_orders():
    setup_worse = "worst slack min 0.2041\nworst slack max -0.0300\n"
    hold_worse = "worst slack max 3.8342\nworst slack min -0.0150\n"
    assert worst_slacks(setup_worse) == (pytest.approx(-0.03), pytest.approx(0.2041))
    assert worst_slack(setup_worse) == pytest.approx(-0.03)
    assert worst_slack(hold_worse) == pytest.approx(-0.015)


@pytest.mark.parametrize("log", [
    "worst slack max 2.2082\n",
    "worst slack min 0.4850\n",
    "worst slack max INF\nworst slack min 0.4850\n",
    "worst slack max 2.2082\nworst slack min nan\n",
    "worst slack max 2.2082 ns\nworst slack min 0.4850\n",
    TIMING_LOG + "worst slack min 0.1000\n",
    "",
])
def test_garbled_timing_log_fails(log):
    with pytest.raises(FlowError):
        worst_slacks(log)


def test_flow_variables():
    text = "RESULTS_DIR: /work/results\nnoise line\nLOG_DIR: /work/logs\n"
    assert flow_variables(text, ["RESULTS_DIR", "LOG_DIR"]) == {"RESULTS_DIR": "/work/results", "LOG_DIR": "/work/logs"}
    with pytest.raises(FlowError):
        flow_variables("RESULTS_DIR: /work/results\nLOG_DIR: \n", ["RESULTS_DIR", "LOG_DIR"])


def test_cell_count(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps({"finish__design__instance__count__stdcell": 304}))
    assert cell_count(metrics) == 304
    metrics.write_text(json.dumps({"finish__design__instance__count": 304}))
    with pytest.raises(FlowError):
        cell_count(metrics)
    with pytest.raises(FlowError):
        cell_count(tmp_path / "absent.json")


def test_clean_setup_passes():
    say("a setup with every driver annotated and no warning")
    assert check_setup(TIMING_LOG) == (0, 0)


@pytest.mark.parametrize("line, reason", [
    ("Warning: There are 3 unconstrained endpoints.", "endpoints without a constraint"),
    ("Warning: There is 1 unconstrained endpoint.", "one endpoint without a constraint"),
    ("Warning: There is 1 output port missing set_output_delay.", "an output without a delay"),
    ("[WARNING STA-0366] port 'COMPARE' not found.", "a port that matches nothing"),
])
def test_setup_warning_fails(line, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(FlowError):
        check_setup(line + "\n" + TIMING_LOG)


@pytest.mark.parametrize("log, reason", [
    (TIMING_LOG.replace("Found 0 unannotated", "Found 14 unannotated"), "14 unannotated drivers"),
    (TIMING_LOG.replace("Found 0 partially", "Found 2 partially"), "partly annotated drivers"),
    (TIMING_LOG.replace("Found 0 unannotated drivers.\n", ""), "no annotation report"),
    (TIMING_LOG.replace("Found 0 partially unannotated drivers.\n", ""), "no partial annotation line"),
    (TIMING_LOG + "Found 0 unannotated drivers.\n", "two annotation reports"),
])
def test_annotation_fails(log, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(FlowError):
        check_setup(log)


def test_known_rule_violations():
    counts = rule_violations(RULES_LOG)
    say(f"rule section reads {counts}")
    assert counts == {"slew": 0, "capacitance": 2, "fanout": 1}


@pytest.mark.parametrize("rule", ["slew", "capacitance", "fanout"])
def test_missing_rule_count_fails(rule):
    say(f"expecting a refusal without the {rule} count")
    log = "\n".join(line for line in RULES_LOG.splitlines() if not line.startswith(f"max {rule} violation count"))
    with pytest.raises(FlowError):
        rule_violations(log)


def test_garbled_rule_count_fails():
    with pytest.raises(FlowError):
        rule_violations(RULES_LOG.replace("max slew violation count 0", "max slew violation count none"))


def test_known_antenna_violations():
    nets, pins = antenna_violations(RULES_LOG)
    say(f"antenna section reads {nets} nets and {pins} pins")
    assert (nets, pins) == (3, 5)


@pytest.mark.parametrize("prefix", ["[INFO ANT-0002]", "[INFO ANT-0001]"])
def test_missing_antenna_section_fails(prefix):
    say(f"expecting a refusal without the {prefix} line")
    log = "\n".join(line for line in RULES_LOG.splitlines() if not line.startswith(prefix))
    with pytest.raises(FlowError):
        antenna_violations(log)
    with pytest.raises(FlowError):
        antenna_violations("")


def delay_log(skip=None, annotated=True, clock=True):
    # Put every port 1.0 ns after the clock port, DRVN[5] latest and CODE[9] earliest
    lines = [f"Found {0 if annotated else 14} unannotated drivers."]
    if clock:
        lines.append("   0.0215    0.0577    0.0282    0.0282 ^ CLK (in)")
    for ports in controller_delays.GROUP_PORTS.values():
        for port in ports:
            for edge in ("rise", "fall"):
                if port == skip:
                    continue
                arrival = 1.0282 + (0.25 if port == "DRVN[5]" else -0.125 if port == "CODE[9]" else 0.0)
                slew = 0.1 if edge == "rise" else 0.08
                lines.append(f"output {port} {edge} {arrival:.4f} {slew:.4f}")
    return "\n".join(lines) + "\n"


def test_known_output_delays():
    clock, outputs = controller_delays.parse_delays(delay_log())
    groups = controller_delays.group_delays(outputs)
    say(f"clock port at {clock} ns, drive group {groups['drive']}")
    assert clock == pytest.approx(0.0282)
    assert groups["drive"]["rise_ns"] == pytest.approx(1.25)
    assert groups["drive"]["earliest_fall_ns"] == pytest.approx(1.0)
    assert groups["status"]["earliest_rise_ns"] == pytest.approx(0.875)
    assert groups["sample"]["fall_slew_ns"] == pytest.approx(0.08)


@pytest.mark.parametrize("log, reason", [
    (delay_log(skip="COMPARE"), "a port left out"),
    (delay_log(annotated=False), "unannotated drivers"),
    (delay_log(clock=False), "no clock port arrival"),
    (delay_log().replace("Found 0 unannotated drivers.\n", ""), "no annotation report"),
    (delay_log() + "output SAMPLE rise 1.0 0.1\n", "a port reported twice"),
    (delay_log() + "output SAMPLE rise has 0 paths\n", "a port without a path"),
    (delay_log().replace("output VALID fall 1.0282", "output VALID fall n/a"), "a garbled arrival"),
])
def test_bad_delay_log_fails(log, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(FlowError):
        controller_delays.parse_delays(log)


def test_liberty_slew_fraction(tmp_path):
    liberty = tmp_path / "cells.lib"
    thresholds = "".join(f"  slew_{side}_threshold_pct_{edge} : {value};\n"
                         for side, value in (("lower", 20), ("upper", 80)) for edge in ("rise", "fall"))
    liberty.write_text("library (cells) {\n" + thresholds + "}\n")
    assert controller_delays.slew_fraction(liberty) == pytest.approx(0.6)
    liberty.write_text("library (cells) {\n" + thresholds.replace("upper_threshold_pct_fall : 80",
                                                                  "upper_threshold_pct_fall : 90") + "}\n")
    with pytest.raises(FlowError):
        controller_delays.slew_fraction(liberty)


# Output driver section of a timing log, as time_corner.tcl prints it
DRIVER_LOG = """output CODE[1] registered output86:sg13g2_buf_1 <- decision\\[1\\]$_DFF_P_:sg13g2_dfrbpq_1
output SAMPLE unregistered output160:sg13g2_buf_1 <- _412_:sg13g2_nor2_1
output VALID registered output161:sg13g2_buf_1 <- VALID$_DFF_P_:sg13g2_dfrbpq_1
checked the drivers of 3 output ports
"""


def test_known_output_drivers():
    ports = unregistered_outputs(DRIVER_LOG)
    say(f"driver section reads {ports} unregistered")
    assert ports == ["SAMPLE"]
    assert unregistered_outputs(DRIVER_LOG.replace(" unregistered ", " registered ")) == []


@pytest.mark.parametrize("log, reason", [
    (DRIVER_LOG.replace("checked the drivers of 3 output ports\n", ""), "no summary"),
    (DRIVER_LOG.replace("of 3 output", "of 4 output"), "a port left out"),
    (DRIVER_LOG + "output VALID registered output161:sg13g2_buf_1\n", "a port named twice"),
    (DRIVER_LOG.replace("SAMPLE unregistered", "SAMPLE maybe"), "a garbled verdict"),
    ("checked the drivers of 0 output ports\n", "no port checked"),
    ("", "no section"),
])
def test_bad_driver_section_fails(log, reason):
    say(f"expecting a refusal for {reason}")
    with pytest.raises(FlowError):
        unregistered_outputs(log)
