import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
from runner import run  # noqa: E402


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    return run("unit_cases", "units", None, {}, tmp_path_factory.mktemp("rtl_units"))


def test_checker_clean_prbs7(units):
    clean = units["checker"]["clean"]
    assert clean["errors"] == 0
    assert clean["bits"] > 2500
    assert clean["sync_seen"]


@pytest.mark.parametrize("case, errors", [
    ("flip_single", 1),         # one prediction error; the checker predicts from its own state
    ("flip_before_run", 3),     # ones at 125 and 126 join the run of seven: nine ones, two run errors
    ("flip_between_zeros", 6),  # six and five zeros join into twelve: five run errors
])
def test_checker_flipped_bit(units, case, errors):
    assert units["checker"][case]["errors"] == errors


def test_checker_all_zeros(units):
    zeros = units["checker"]["zeros"]
    assert not zeros["sync_seen"]
    assert zeros["bits"] > 2500
    assert zeros["errors"] == zeros["bits"]


def test_checker_all_ones(units):
    ones = units["checker"]["ones"]
    assert ones["bits"] > 2500
    assert ones["errors"] == ones["bits"]


def test_counters_saturate(units):
    assert units["checker"]["saturated"] == {"errors": 0xFFFF, "bits": 0xFFFFFFFF}


def test_ones_counter(units):
    assert units["ones"] == {"de": 1024, "do": 256, "ee": 768, "eo": 0}


@pytest.mark.parametrize("word, code, freq", [("early", 23, 48), ("late", 17, -48)])
def test_phase_detector_sign(units, word, code, freq):
    # 24 cycles of one vote from code 20: kp = 7 moves an eighth of a step a cycle, ki = 1 adds 2 to FREQ
    assert units["detector"][f"{word}_proportional"]["code"] == code
    assert units["detector"][f"{word}_proportional"]["freq"] == 0
    assert units["detector"][f"{word}_integral"]["freq"] == freq


def test_margin_moves_data_slicers_only(units):
    assert units["margin"] == {
        "10": {"de": 63, "do": 5, "ee": 30, "eo": -30 & 0x7F},
        "-10": {"de": 50, "do": -15 & 0x7F, "ee": 30, "eo": -30 & 0x7F},
        "-60": {"de": 0, "do": 0x40, "ee": 30, "eo": -30 & 0x7F},
    }


def test_words_put_the_earlier_cycle_low(units):
    words = units["words"]
    inside = [word for word in words if 0x11 <= word & 0xFF <= 0x1B]
    assert len(inside) >= 5
    assert all(word >> 8 == (word & 0xFF) + 1 for word in inside)
