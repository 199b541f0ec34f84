import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
from lane import interpolator  # noqa: E402
from runner import run  # noqa: E402


def lane_map(code):
    levels = interpolator("p", code)
    thermometer = sum(levels[f"p_th{unit}"] << unit for unit in range(16))
    return thermometer, levels["p_quad0"] | levels["p_quad1"] << 1


@pytest.fixture(scope="module")
def decoded(tmp_path_factory):
    codes = run("unit_cases", "decoder", None, {}, tmp_path_factory.mktemp("rtl_decoder"))["codes"]
    assert [entry["code"] for entry in codes] == list(range(64))
    return codes


def test_data_decoder_matches_lane(decoded):
    for entry in decoded:
        assert (entry["pid_th"], entry["pid_quad"]) == lane_map(entry["code"]), entry["code"]


def test_edge_decoder_runs_16_codes_later(decoded):
    for entry in decoded:
        assert (entry["pie_th"], entry["pie_quad"]) == lane_map((entry["code"] + 16) % 64), entry["code"]
