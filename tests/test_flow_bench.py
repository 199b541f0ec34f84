import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from flow import FlowError, route_violations, slacks  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def test_slacks_keep_their_sign_and_kind():
    assert slacks(CASES / "report.json") == (-0.4125, 0.0731)


@pytest.mark.parametrize("name", ["report_no_hold.json", "report_text_slack.json", "missing.json"])
def test_slacks_refuse_an_incomplete_report(name):
    with pytest.raises(FlowError):
        slacks(CASES / name)


def test_route_violations_add_the_last_antenna_check_to_the_route_errors():
    assert route_violations(CASES / "route.json", CASES / "route.log") == 3 + 1 + 2


def test_route_violations_take_the_last_antenna_check_in_either_order():
    assert route_violations(CASES / "route.json", CASES / "route_repaired_last.log") == 3 + 4 + 5


@pytest.mark.parametrize("json_name, log_name", [("route_no_drc.json", "route.log"),
                                                 ("route.json", "route_no_antenna.log"),
                                                 ("route.json", "missing.log")])
def test_route_violations_refuse_a_missing_figure(json_name, log_name):
    with pytest.raises(FlowError):
        route_violations(CASES / json_name, CASES / log_name)
