import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("slicer_post", ROOT / "benches" / "slicer_post.py")
slicer_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slicer_post)

BRACKET = 0.05e-3
WINDOW = 0.2


def threshold_line(label, code, level):
    return f"threshold {label} {code} {level - BRACKET} {level + BRACKET} {-WINDOW} {WINDOW}"


def dac_lines(levels):
    return [threshold_line("dac", code, level) for code, level in levels.items()]


def uniform_levels(lsb, offset=1e-3, reach=None):
    levels = {code: offset + lsb * code for code in range(-8, 9)}
    levels[63] = offset + (reach[0] if reach else 63 * lsb)
    levels[-64] = offset + (reach[1] if reach else -64 * lsb)
    return levels


def write(tmp_path, lines, name="results.txt"):
    path = tmp_path / name
    path.write_text("start\n" + "\n".join(lines) + "\n")
    return path


def search(offset, lsb=2.5e-3):
    """Trial lines of the logic's trim search on a slicer whose threshold is offset + lsb * code."""
    lines = []
    u = 0
    for bit in range(6, -1, -1):
        trial = u + (1 << bit)
        one = int(offset + lsb * (trial - 64) < 0)
        lines.append(f"trial trim {trial} {one}")
        if one:
            u = trial
    one = int(offset + lsb * (u - 64) < 0)
    lines.append(f"final trim {u} {one}")
    return lines, u - 64, offset + lsb * (u - 64)


def test_dac_known_answer(tmp_path):
    levels = uniform_levels(2.5e-3)
    levels[3] += 0.6e-3
    records = slicer_post.read_results(write(tmp_path, dac_lines(levels)))
    figures = slicer_post.dac_figures(records["threshold"]["dac"])
    assert figures["step_p2_mv"] == pytest.approx(3.1)
    assert figures["step_p3_mv"] == pytest.approx(1.9)
    assert figures["step_m8_mv"] == pytest.approx(2.5)
    assert figures["step_max_mv"] == pytest.approx(3.1)
    assert figures["step_min_mv"] == pytest.approx(1.9)
    assert figures["lsb_mv"] == pytest.approx(2.5)
    assert figures["reach_pos_mv"] == pytest.approx(157.5)
    assert figures["reach_neg_mv"] == pytest.approx(-160.0)


def test_dac_reversed_steps_are_negative(tmp_path):
    records = slicer_post.read_results(write(tmp_path, dac_lines(uniform_levels(-2.5e-3))))
    figures = slicer_post.dac_figures(records["threshold"]["dac"])
    assert figures["step_min_mv"] == pytest.approx(-2.5)
    assert figures["reach_pos_mv"] < 0


@pytest.mark.parametrize("reach", [(150e-3, -130e-3), (130e-3, -150e-3)])
def test_reach_takes_the_shorter_side_in_either_order(tmp_path, reach):
    records = slicer_post.read_results(write(tmp_path, dac_lines(uniform_levels(2.5e-3, reach=reach))))
    assert slicer_post.dac_figures(records["threshold"]["dac"])["reach_mv"] == pytest.approx(130.0)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_threshold_on_its_window_edge_fails(tmp_path, edge):
    levels = uniform_levels(2.5e-3)
    lines = dac_lines(levels)
    low, high = (-WINDOW, -WINDOW + 1e-4) if edge == "low" else (WINDOW - 1e-4, WINDOW)
    lines[list(levels).index(0)] = f"threshold dac 0 {low} {high} {-WINDOW} {WINDOW}"
    records = slicer_post.read_results(write(tmp_path, lines))
    with pytest.raises(slicer_post.BenchError):
        slicer_post.dac_figures(records["threshold"]["dac"])


def test_missing_code_fails(tmp_path):
    levels = uniform_levels(2.5e-3)
    del levels[-64]
    records = slicer_post.read_results(write(tmp_path, dac_lines(levels)))
    with pytest.raises(slicer_post.BenchError):
        slicer_post.dac_figures(records["threshold"]["dac"])


@pytest.mark.parametrize("order", [1, -1])
def test_decision_time_takes_the_slower_edge_in_either_order(tmp_path, order):
    rise, fall = (300e-12, 250e-12)[::order]
    lines = [f"decision {rise} {fall}", "hysteresis 1.5e-3 1.2e-3"]
    figures = slicer_post.timing_figures(slicer_post.read_results(write(tmp_path, lines)))
    assert figures["decision_ps"] == pytest.approx(300.0)
    assert figures["decision_rise_ps"] == pytest.approx(1e12 * rise)
    assert figures["hysteresis_mv"] == pytest.approx(0.3)


def test_decision_beyond_the_period_fails(tmp_path):
    lines = ["decision 1.2e-9 2.5e-10", "hysteresis 0 0"]
    with pytest.raises(slicer_post.BenchError):
        slicer_post.timing_figures(slicer_post.read_results(write(tmp_path, lines)))


def test_search_known_answer(tmp_path):
    lines, code, residual = search(20e-3)
    assert code == -9
    lines.append(threshold_line("trim", code, residual))
    lines.append(threshold_line("untrimmed", 0, 20e-3))
    figures = slicer_post.trim_figures(slicer_post.read_results(write(tmp_path, lines)))
    assert figures["trim_code"] == -9
    assert figures["trim_offset_mv"] == pytest.approx(-2.5)
    assert figures["offset_trimmed_mv"] == pytest.approx(2.5)
    assert figures["offset_untrimmed_mv"] == pytest.approx(20.0)
    assert figures["trim_rail"] == 0


@pytest.mark.parametrize("offset, code", [(-200e-3, 63), (200e-3, -64)])
def test_search_flags_either_rail(tmp_path, offset, code):
    lines, found, residual = search(offset)
    assert found == code
    lines.append(f"threshold trim {code} -0.1 0.1 -0.2 0.2")
    figures = slicer_post.trim_figures(slicer_post.read_results(write(tmp_path, lines)))
    assert figures["trim_rail"] == 1


def test_search_that_leaves_the_rule_fails(tmp_path):
    lines, code, residual = search(20e-3)
    lines[2] = "trial trim 44 1"
    lines.append(threshold_line("trim", code, residual))
    with pytest.raises(slicer_post.BenchError):
        slicer_post.trim_figures(slicer_post.read_results(write(tmp_path, lines)))


def test_residual_at_another_code_fails(tmp_path):
    lines, code, residual = search(20e-3)
    lines.append(threshold_line("trim", code + 1, residual))
    with pytest.raises(slicer_post.BenchError):
        slicer_post.trim_figures(slicer_post.read_results(write(tmp_path, lines)))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_over_tap_codes_in_either_order(tmp_path, order):
    blocks = []
    for label, offset in (("top", 21e-3), ("bottom", -33.5e-3))[::order]:
        lines, code, residual = search(offset)
        blocks += [line.replace(" trim ", f" {label} ") for line in lines]
        blocks.append(threshold_line(label, code, residual))
    figures = slicer_post.trim_figures(slicer_post.read_results(write(tmp_path, blocks)))
    assert figures["top_offset_mv"] == pytest.approx(-1.5)
    assert figures["bottom_offset_mv"] == pytest.approx(-1.0)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.5)
    assert (figures["top_code"], figures["bottom_code"]) == (-9, 13)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "threshold dac 0 0 1e-4 -0.2 0.2\n",
        "start\nthreshold dac zero 0 1e-4 -0.2 0.2\n",
        "start\nthreshold dac 0 0 1e-4 -0.2\n",
        "start\ntrial trim 64 2\n",
        "start\ndecision 3e-10\n",
    ],
)
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(slicer_post.BenchError):
        slicer_post.read_results(path)


def test_absent_record_fails(tmp_path):
    with pytest.raises(slicer_post.BenchError):
        slicer_post.read_results(tmp_path / "absent.txt")
    with pytest.raises(slicer_post.BenchError):
        slicer_post.main(["slicer_post.py", "trim", str(tmp_path)])
