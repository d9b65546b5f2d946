import json

import pytest

import logic
import logic_flow

REPORT = """slow_setup_slack_ns 290.6106
slow_hold_slack_ns 0.3834
fast_setup_slack_ns 290.5099
fast_hold_slack_ns 0.1282
die_area_um2 55286.1
cell_area_um2 17316.6
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 250.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 65.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_0341_ net:net224
\tbbox = (88.2200, 97.3400) - (88.4200, 97.5400) on Layer Metal2
violation type: Metal2.S
\tsrcs: net:_0112_ net:net17
\tbbox = (12.0000, 4.1000) - (12.2100, 4.3000) on Layer Metal2
"""

METRICS = {
    "finish__timing__setup__ws": 290.51,
    "finish__timing__hold__ws": 0.128199,
    "finish__design__die__area": 55286.1,
}


def report(**changes):
    lines = []
    for line in REPORT.splitlines():
        name = line.split()[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, corner_report=REPORT, route_log=ROUTE_LOG, drc_report=DRC_REPORT,
               metrics=METRICS):
    base = ("ihp-sg13g2", "ricta_ctrl", "base")
    reports = tmp_path.joinpath("reports", *base)
    logs = tmp_path.joinpath("logs", *base)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "6_corner_slack.rpt": corner_report,
        logs / "5_2_route.log": route_log,
        reports / "5_route_drc.rpt": drc_report,
        logs / "6_report.json": None if metrics is None else json.dumps(metrics),
    }
    for path, text in files.items():
        if text is not None:
            path.write_text(text)
    return tmp_path


# CORNER REPORT

def test_corner_report_known_figures():
    values = logic_flow.parse_corner_report(REPORT)
    figures = logic_flow.flow_figures(values, 0)
    assert figures["setup_slack_ns"] == pytest.approx(290.5099)
    assert figures["hold_slack_ns"] == pytest.approx(0.1282)
    assert figures["area_um2"] == pytest.approx(55286.1)
    assert figures["cell_area_um2"] == pytest.approx(17316.6)


@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_corner_either_order(slow, fast):
    values = logic_flow.parse_corner_report(report(
        slow_setup_slack_ns=slow, fast_setup_slack_ns=fast,
        slow_hold_slack_ns=fast, fast_hold_slack_ns=slow))
    figures = logic_flow.flow_figures(values, 0)
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 1.5


def test_negative_slack_keeps_its_sign():
    values = logic_flow.parse_corner_report(report(fast_hold_slack_ns="-0.0425"))
    assert logic_flow.flow_figures(values, 0)["hold_slack_ns"] == pytest.approx(-0.0425)


@pytest.mark.parametrize("text", [
    "",
    report(fast_hold_slack_ns=None),
    report(die_area_um2=None),
    report(slow_setup_slack_ns="nan"),
    report(slow_setup_slack_ns="290.6 ns"),
    report(fast_setup_slack_ns="-"),
    REPORT + "fast_hold_slack_ns 0.2\n",
    REPORT + "typ_setup_slack_ns 100\n",
    REPORT.replace(" ", ": "),
])
def test_corner_report_garbled_or_short_fails(text):
    with pytest.raises(ValueError):
        logic_flow.parse_corner_report(text)


# ROUTER

def test_route_violations_last_iteration():
    assert logic_flow.parse_route_violations(ROUTE_LOG) == 2


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        logic_flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_markers_counted():
    assert logic_flow.count_drc_markers(DRC_REPORT) == 2
    assert logic_flow.count_drc_markers("") == 0


def test_drc_report_garbled_fails():
    with pytest.raises(ValueError):
        logic_flow.count_drc_markers(DRC_REPORT + "Metal2 spacing 0.21\n")


# WHOLE RUN FOLDER

def test_run_folder_figures(tmp_path):
    figures = logic_flow.read_figures(run_folder(tmp_path))
    assert figures["violations"] == 2
    assert figures["setup_slack_ns"] == pytest.approx(290.5099)
    assert figures["hold_slack_ns"] == pytest.approx(0.1282)


@pytest.mark.parametrize("missing", ["corner_report", "route_log", "drc_report", "metrics"])
def test_run_folder_missing_report_fails(tmp_path, missing):
    with pytest.raises(OSError):
        logic_flow.read_figures(run_folder(tmp_path, **{missing: None}))


def test_router_log_and_report_disagree(tmp_path):
    with pytest.raises(ValueError):
        logic_flow.read_figures(run_folder(tmp_path, route_log=ROUTE_LOG.replace("= 2.", "= 0.")))


@pytest.mark.parametrize("key, value", [
    ("finish__timing__setup__ws", -100.1),
    ("finish__timing__hold__ws", 0.3834),
    ("finish__design__die__area", 39249.1),
])
def test_run_folder_disagrees_with_flow_metrics(tmp_path, key, value):
    with pytest.raises(ValueError):
        logic_flow.read_figures(run_folder(tmp_path, metrics={**METRICS, key: value}))


def test_run_folder_metrics_lack_a_key(tmp_path):
    metrics = dict(METRICS)
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(ValueError):
        logic_flow.read_figures(run_folder(tmp_path, metrics=metrics))


# LOGIC BENCH OUTPUT

def test_logic_figures_parsed():
    text = "limit edges in test mode: 9 windows\nfailures = 0\nnormal_checks = 39\ntest_checks = 16\n"
    assert logic.parse_figures(text, ["failures", "normal_checks", "test_checks"]) == {
        "failures": 0, "normal_checks": 39, "test_checks": 16}


@pytest.mark.parametrize("text", [
    "failures = 0\nnormal_checks = 39\n",
    "failures = 0\nfailures = 1\nnormal_checks = 39\ntest_checks = 16\n",
    "failures = x\nnormal_checks = 39\ntest_checks = 16\n",
])
def test_logic_figures_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        logic.parse_figures(text, ["failures", "normal_checks", "test_checks"])
