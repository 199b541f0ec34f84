import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
import logic_bench  # noqa: E402
from harness import decode_codes, interpolate_trim, interpolator_word  # noqa: E402
from logic_cases import dither  # noqa: E402
from runner import run, run_session  # noqa: E402


def vector(data, edge, tap=0, dly=0, off=(0, 0, 0, 0)):
    value = interpolator_word(data) | interpolator_word(edge) << 18 | tap << 36 | dly << 40
    for index, code in enumerate(off):
        value |= (code & 0x7F) << (43 + 7 * index)
    return value


def test_decode_known_codes():
    assert decode_codes(vector(5, 21, 12, 3, (-7, 9, -64, 63))) == (
        5, 21, 12, 3, {"de": -7, "do": 9, "ee": -64, "eo": 63})
    assert decode_codes(vector(47, 63))[:2] == (47, 63)


@pytest.mark.parametrize("data, edge, garble", [
    (40, 56, 1 << 3),    # a hole in the data thermometer
    (40, 56, 1 << 20),   # a hole in the edge thermometer
    (16, 32, 1 << 0),    # the bottom unit off in a full data thermometer
    (48, 0, 1 << 33),    # the top unit alone on in the edge thermometer
])
def test_decode_refuses_illegal_interpolator_pattern(data, edge, garble):
    with pytest.raises(ValueError):
        decode_codes(vector(data, edge) ^ garble)


@pytest.mark.parametrize("boundary", [0, 16, 32, 48])
def test_decode_takes_a_boundary_before_its_quadrant_change(boundary):
    # the quadrant lines still show the quadrant below, and the empty pair makes it the same phase
    below = (boundary // 16 - 1) % 4
    word = (interpolator_word(boundary) & 0xFFFF) | (below ^ (below >> 1)) << 16
    assert word != interpolator_word(boundary)
    assert decode_codes(word | interpolator_word((boundary + 16) % 64) << 18)[:2] == (boundary, (boundary + 16) % 64)


def test_dither_known_answers():
    ramp = [(n // 10) % 64 for n in range(3000)]
    assert dither(ramp) < 0.5
    alternating = [(5 + (3 if n % 2 else -3)) % 64 for n in range(1000)]
    assert dither(alternating) == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("high, low", [(5, -2), (2, -5)])
def test_dither_takes_the_larger_side(high, low):
    codes = np.full(1000, 30)
    codes[400] += high
    codes[700] += low
    assert dither(list(codes % 64)) == pytest.approx(max(high, -low), abs=0.05)


def test_dither_refuses_a_short_history():
    with pytest.raises(ValueError):
        dither([1, 2, 3])


def test_trim_interpolation():
    found = {0: {"de": 10, "do": -4, "ee": 0, "eo": 7}, 15: {"de": -20, "do": 11, "ee": 0, "eo": 7}}
    assert interpolate_trim(found, 12) == {"de": -14, "do": 8, "ee": 0, "eo": 7}
    assert interpolate_trim(found, 0) == found[0]
    assert interpolate_trim({12: found[0]}, 12) == found[0]


def outcome(name, passed):
    return {"name": name, "passed": passed, "reason": "" if passed else "not locked"}


def test_report_counts_failures():
    cases = [{"name": "a"}, {"name": "b"}]
    lines = logic_bench.report(cases, [outcome("a", True), outcome("b", False)],
                               {"reset_unknown": 3, "register_mismatches": []})
    assert lines[-3:] == ["cases = 3", "failures = 2", "reset_unknown = 3"]


def test_report_refuses_a_missing_case():
    with pytest.raises(SystemExit):
        logic_bench.report([{"name": "a"}, {"name": "b"}], [outcome("a", True)],
                           {"reset_unknown": 0, "register_mismatches": []})


def test_report_refuses_a_missing_reset_count():
    with pytest.raises(SystemExit):
        logic_bench.report([{"name": "a"}], [outcome("a", True)], {})


def test_bench_refuses_missing_parameters(tmp_path):
    with pytest.raises(SystemExit):
        logic_bench.main(["--params", str(tmp_path / "absent.json"), "--workdir", str(tmp_path)])


def test_runner_raises_without_a_result(tmp_path):
    with pytest.raises(RuntimeError):
        run("unit_cases", "absent", None, {}, tmp_path)


def test_session_raises_when_a_case_is_missing(tmp_path):
    with pytest.raises(RuntimeError):
        run_session("unit_cases", [("absent", {}), ("also_absent", {})], None, tmp_path)
