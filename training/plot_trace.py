#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.link import Link, LinkParams  # noqa: E402
from model.logic import CTRL, FFE, RxModel  # noqa: E402
from training import hooks  # noqa: E402

CYCLE_US = 4e-3


def traced_training(params_path, seed):
    link = Link(LinkParams.load(params_path), seed=seed, light="dc")
    rx = RxModel(link, trace=True)
    marks = {}
    write = rx.write

    def logged_write(addr, value):
        if addr == CTRL and value & 0x08 and (value >> 4) & 3 == 2:
            marks.setdefault("lock", rx.cycles)
        if addr == FFE and "lock" in marks and value & 15 == 0:
            marks.setdefault("sweep", rx.cycles)
        write(addr, value)

    def set_light(light):
        link.light = light

    result = hooks.train_target(rx.read, logged_write, rx.wait, set_light)
    marks["end"] = rx.cycles
    return rx, result, marks


def plot(rx, result, marks, title, path):
    time = np.arange(len(rx.trace_codes)) * CYCLE_US
    # the code wraps modulo 64, so it is drawn unwrapped around its final value
    steps = (np.diff(np.array(rx.trace_codes)) + 32) % 64 - 32
    codes = np.r_[0, np.cumsum(steps)]
    codes += rx.trace_codes[-1] - codes[-1]
    errors = np.array(rx.trace_errors)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.8), dpi=100)
    upper.plot(time, codes, lw=0.4, color="tab:blue")
    upper.set_ylabel("PI code")
    lower.plot(time, errors, lw=0.4, color="tab:red")
    lower.set_yscale("symlog", linthresh=1)
    lower.set_ylabel("ERRORS")
    lower.set_xlabel("time (µs)")

    spans = [("trim", 0, marks["lock"]), ("lock", marks["lock"], marks["sweep"]),
             ("sweep", marks["sweep"], marks["end"])]
    for name, start, stop in spans:
        for axis in (upper, lower):
            axis.axvline(start * CYCLE_US, color="0.6", lw=0.6)
        upper.text((start + stop) / 2 * CYCLE_US, 0.95, name, ha="center", va="top", fontsize=7,
                   transform=upper.get_xaxis_transform())
    upper.set_title(f"{title}: tap {result['tap']}, dly {result['dly']}, "
                    f"PI code {result['pi_code']}", fontsize=8)
    for axis in (upper, lower):
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
    lower.xaxis.label.set_size(8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "link_tt.json"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "training_trace.png"))
    arguments = parser.parse_args()

    rx, result, marks = traced_training(arguments.params, arguments.seed)
    params = LinkParams.load(arguments.params)
    title = f"model at {params.corner}, {Path(arguments.params).name}, seed {arguments.seed}"
    plot(rx, result, marks, title, arguments.out)
    print(f"{arguments.out}: {marks['end']} cycles, tap {result['tap']}, dly {result['dly']}, "
          f"PI code {result['pi_code']}, margin {result['margin']}")


if __name__ == "__main__":
    main()
