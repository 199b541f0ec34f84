import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
from lane import interpolator  # noqa: E402
from harness import decode_codes  # noqa: E402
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


@pytest.fixture(scope="module")
def walked(tmp_path_factory):
    return run("unit_cases", "stepper", None, {}, tmp_path_factory.mktemp("rtl_stepper"))["vectors"]


def line_changes(before, after):
    """Thermometer lines and quadrant bits that change between two registered {quad, th} words."""
    return bin((before ^ after) & 0xFFFF).count("1"), ((before ^ after) >> 16) & 3


@pytest.mark.parametrize("shift", [0, 18])
def test_quadrant_lines_change_only_on_an_edge_of_their_own(walked, shift):
    words = [(vector >> shift) & 0x3FFFF for vector in walked]
    quadrant_changes = 0
    for before, after in zip(words, words[1:]):
        units, quadrant = line_changes(before, after)
        assert units <= 1
        if quadrant:
            quadrant_changes += 1
            assert units == 0
            # bit 0 steers the pair of the low thermometer lines, bit 1 the other pair
            assert quadrant != 3
            assert (before & 0xFFFF) == (0xFFFF if quadrant == 1 else 0)
    assert quadrant_changes >= 10


def test_walk_moves_one_code_a_cycle_and_reaches_each_target(walked):
    codes = [decode_codes(vector)[0] for vector in walked]
    assert all(((later - earlier + 1) % 64) <= 2 for earlier, later in zip(codes, codes[1:]))
    assert [codes[48 * index + 47] for index in range(8)] == [40, 8, 33, 60, 2, 62, 17, 15]
