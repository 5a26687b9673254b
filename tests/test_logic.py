import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from common import SimulationError  # noqa: E402
from flow import STAGES, flow_figures  # noqa: E402
from logic import read_count  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# LOGIC TESTBENCH LOGS
def test_failure_count():
    assert read_count(text("logic_bench.log"), "bench_failures") == 37


def test_unknown_count():
    assert read_count(text("logic_reset.log"), "reset_unknowns") == 12


def test_garbled_count():
    with pytest.raises(SimulationError):
        read_count(text("logic_bench_garbled.log"), "bench_failures")


def test_count_given_twice():
    with pytest.raises(SimulationError):
        read_count(text("logic_bench_twice.log"), "bench_failures")


def test_missing_count():
    with pytest.raises(SimulationError):
        read_count(text("logic_reset.log"), "bench_failures")


# FLOW REPORTS
def flow_run(folder, finish="flow_finish.rpt", report="flow_report.json",
             route="flow_route.json", drc="flow_route_drc.rpt"):
    """A flow run folder holding the given case files, or leaving out those given as None."""
    places = {
        finish: folder / "reports" / STAGES / "6_finish.rpt",
        drc: folder / "reports" / STAGES / "5_route_drc.rpt",
        report: folder / "logs" / STAGES / "6_report.json",
        route: folder / "logs" / STAGES / "5_2_route.json",
    }
    for case, place in places.items():
        place.parent.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copyfile(CASES / case, place)
    return folder


def test_flow_figures(tmp_path):
    figures = flow_figures(flow_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.352)
    assert figures["hold_slack_ns"] == pytest.approx(0.1234)
    assert figures["route_violations"] == 2


def test_clean_route(tmp_path):
    folder = flow_run(tmp_path)
    (folder / "reports" / STAGES / "5_route_drc.rpt").write_text("")
    (folder / "logs" / STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    assert flow_figures(folder)["route_violations"] == 0


def test_route_counts_disagree(tmp_path):
    folder = flow_run(tmp_path)
    (folder / "reports" / STAGES / "5_route_drc.rpt").write_text("")
    with pytest.raises(SimulationError):
        flow_figures(folder)


def test_one_corner_timed(tmp_path):
    with pytest.raises(SimulationError):
        flow_figures(flow_run(tmp_path, finish="flow_finish_fast_only.rpt"))


def test_garbled_slack(tmp_path):
    with pytest.raises(SimulationError):
        flow_figures(flow_run(tmp_path, report="flow_report_garbled.json"))


@pytest.mark.parametrize("left_out", ["finish", "report", "route", "drc"])
def test_missing_report(tmp_path, left_out):
    with pytest.raises(SimulationError):
        flow_figures(flow_run(tmp_path, **{left_out: None}))
