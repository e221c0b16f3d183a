"""Controller flow report tests"""

import json

import pytest

from benches.controller_flow import (
    FlowError,
    cell_count,
    flow_variables,
    route_violations,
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
---------------------------------------------------------------------------
                              2.208   slack (MET)

worst slack max 2.2082
worst slack min 0.4850
"""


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
