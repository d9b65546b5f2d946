import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "ricta_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# REPORT PARSING

def parse_corner_report(text, corners=CORNERS):
    expected = [f"{corner}_{check}_slack_ns" for corner in corners for check in ("setup", "hold")]
    expected += ["die_area_um2", "cell_area_um2"]
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+({NUMBER})\s*", line)
        if not match:
            raise ValueError(f"corner report line {number} is not 'name value': {line!r}")
        name, value = match.groups()
        if name not in expected:
            raise ValueError(f"corner report names an unknown figure {name!r}")
        if name in values:
            raise ValueError(f"corner report gives {name} twice")
        values[name] = float(value)
    missing = [name for name in expected if name not in values]
    if missing:
        raise ValueError(f"corner report lacks {', '.join(missing)}")
    return values


def parse_route_violations(log_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise ValueError("the routing log gives no violation count")
    return int(counts[-1])


def count_drc_markers(report_text):
    markers = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            markers += 1
        elif not (text.startswith("srcs:") or re.match(r"bbox = \(.*\) on Layer ", text)):
            raise ValueError(f"DRC report line {number} is not a marker field: {line!r}")
    return markers


def flow_figures(corner_values, violations, corners=CORNERS):
    setup = min(corner_values[f"{corner}_setup_slack_ns"] for corner in corners)
    hold = min(corner_values[f"{corner}_hold_slack_ns"] for corner in corners)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "area_um2": corner_values["die_area_um2"],
        "cell_area_um2": corner_values["cell_area_um2"],
    }


# Slack comes from the report that corner_report.tcl writes after the final extraction,
# one line a corner and check. The flow's own metrics, worst over both corners, and the
# router's DRC report must agree with it and with the router's log.
METRICS = {
    "setup_slack_ns": ("finish__timing__setup__ws", 0.01),
    "hold_slack_ns": ("finish__timing__hold__ws", 0.01),
    "area_um2": ("finish__design__die__area", 1.0),
}


def check_metrics(figures, metrics):
    for name, (key, tolerance) in METRICS.items():
        if key not in metrics:
            raise ValueError(f"the flow's metrics lack {key}")
        if abs(float(metrics[key]) - figures[name]) > tolerance:
            raise ValueError(f"{name} = {figures[name]} but the flow's {key} is {metrics[key]}")


def read_figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    corner_values = parse_corner_report((reports / "6_corner_slack.rpt").read_text())
    violations = parse_route_violations((logs / "5_2_route.log").read_text())
    markers = count_drc_markers((reports / "5_route_drc.rpt").read_text())
    if markers != violations:
        raise ValueError(f"the router's log gives {violations} violations and its "
                         f"report {markers}")
    figures = flow_figures(corner_values, violations)
    check_metrics(figures, json.loads((logs / "6_report.json").read_text()))
    return figures


# FLOW RUN

# The flow works on copies of flow/ricta_ctrl/ and the RTL in the run folder, and
# WORK_HOME keeps its results there too, so nothing is written into FLOW_HOME.
def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    design = work / "design"
    for folder in (design, work / "results", work / "logs", work / "reports", work / "objects"):
        if folder.exists():
            shutil.rmtree(folder)
    shutil.copytree(ROOT / "flow" / DESIGN, design)
    shutil.copy(ROOT / "rtl" / f"{DESIGN}.sv", design)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    log_path = work / "flow.log"
    started = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise RuntimeError(f"the flow stopped with status {result.returncode}; see {log_path}")
    return elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(description="ricta_ctrl through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or a temporary one)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--report-only", action="store_true",
                        help="read the figures of a finished run in --work")
    args = parser.parse_args(argv)

    folder = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    temporary = None
    if folder is None:
        temporary = tempfile.TemporaryDirectory(prefix="ricta_flow_")
        folder = Path(temporary.name)
    work = folder.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.report_only:
            elapsed = run_flow(work, args.cores)
            print(f"flow run time {elapsed / 60:.1f} minutes on {args.cores} cores in {work}",
                  file=sys.stderr)
        figures = read_figures(work)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    finally:
        if temporary is not None:
            temporary.cleanup()

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
