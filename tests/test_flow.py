"""Report parser of the flow bench"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    print(f"reading {name}", flush=True)
    return (CASES / name).read_text()


def test_router_count_is_taken_from_its_last_pass():
    assert flow.parse_route_violations(case("route_falling.log")) == 0
    assert flow.parse_route_violations(case("route_rising.log")) == 3


def test_router_log_cut_short_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(case("route_cut_short.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("")


def test_slack_keeps_its_sign_on_either_side():
    assert flow.parse_worst_slack(case("sta_negative_setup.log")) == (-0.879, 0.134)
    assert flow.parse_worst_slack(case("sta_negative_hold.log")) == (1.25, -0.017)


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_garbled.log", "sta_error.log", "sta_unannotated.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(case(name))


def test_design_size_leaves_out_taps():
    cells, area = flow.parse_design_size(case("report.json"))
    assert cells == 1400
    assert area == pytest.approx(14261.218)


def test_missing_or_broken_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_design_size('{"finish__design__instance__count__stdcell": 1802}')
    with pytest.raises(flow.FlowError):
        flow.parse_design_size(case("report.json")[:60])


def test_missing_run_folder_fails(tmp_path):
    print("reading reports from an empty run folder", flush=True)
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "orfs" / "logs" / "5_2_route.log")


def test_failed_flow_step_fails(tmp_path):
    print("running a flow script that stops at once", flush=True)
    script = tmp_path / "run.sh"
    script.write_text("echo 'Error: synthesis stopped'\nexit 2\n")
    with pytest.raises(flow.FlowError, match="the flow exited 2"):
        flow.run_flow(tmp_path / "run", script)
