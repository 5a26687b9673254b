import json
import math
import subprocess
import sys
from pathlib import Path

from common import SimulationError, emit, run_bench, run_folder

ROOT = Path.cwd()
FLOW = ROOT / "flow" / "run_flow.py"
STAGES = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")


def read_metric(path, key):
    """One finite number from a flow metrics file."""
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    try:
        value = json.loads(path.read_text())[key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SimulationError(f"{path.name} gives no {key}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{path.name}: {key} is {value!r}")
    return float(value)


def timed_corners(report):
    """The corners named by the timing paths of a final report."""
    if not report.is_file():
        raise SimulationError(f"{report.name} is missing")
    return {line.split(":", 1)[1].strip() for line in report.read_text().splitlines()
            if line.startswith("Corner:")}


def drc_violations(report):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    if not report.is_file():
        raise SimulationError(f"{report.name} is missing")
    return sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))


def flow_figures(work):
    """Worst setup and hold slack over both corners and the routing violations of one flow run."""
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES

    missing = [corner for corner in CORNERS if corner not in timed_corners(reports / "6_finish.rpt")]
    if missing:
        raise SimulationError(f"the final report times no path at {', '.join(missing)}")

    violations = drc_violations(reports / "5_route_drc.rpt")
    counted = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if counted != violations:
        raise SimulationError(f"the router counted {counted:g} violations and its report lists {violations}")

    return {
        "setup_slack_ns": read_metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": read_metric(logs / "6_report.json", "finish__timing__hold__ws"),
        "route_violations": violations,
    }


def main():
    work = run_folder() / "orfs"

    result = subprocess.run([sys.executable, str(FLOW), str(work), "--cores", "2"])
    if result.returncode != 0:
        raise SimulationError(f"flow exit {result.returncode}, see {work / 'flow.log'}")

    for name, value in flow_figures(work).items():
        emit(name, value)


if __name__ == "__main__":
    run_bench(main, "flow")
