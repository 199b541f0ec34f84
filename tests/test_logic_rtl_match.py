import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.rtl.runner import run  # noqa: E402
from model.link import Link, synthetic_params  # noqa: E402
from model.logic import RxModel  # noqa: E402
from training.rtl_training import Recorder, exercise  # noqa: E402


def test_behavioural_copy_repeats_the_rtl(tmp_path):
    params = tmp_path / "synthetic.json"
    synthetic_params().save(params)
    rtl = run("training.rtl_training", "exercise_logic", params, {"seed": 4}, tmp_path / "rtl")

    link = Recorder(Link(synthetic_params(), seed=4, light="dc"))
    rx = RxModel(link)

    def set_light(light):
        link.light = light

    log = exercise(rx.read, rx.write, rx.wait, set_light)
    calls = [list(call) for call in link.calls]
    assert len(calls) == len(rtl["calls"])
    first = next((index for index, (ours, theirs) in enumerate(zip(calls, rtl["calls"]))
                  if ours != theirs), None)
    assert first is None, f"cycle {first}: model {calls[first]}, RTL {rtl['calls'][first]}"
    assert log == rtl["log"]
    assert log[40] != 0
