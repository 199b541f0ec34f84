#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

# the link model's small products gain nothing from BLAS threads, which only burn CPU
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
from runner import run_session  # noqa: E402
from training.hooks import build_library  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "link_tt.json"
TAP, DLY = 12, 3
FIGURES = ("ended", "outcome", "lock_cycles", "lock_round", "errors", "bits", "slips", "dither_steps", "code",
           "held_code", "eye_mv", "margin_mv", "loop_gain", "latency", "latency_copy", "slew", "slew_held", "cycles")

# reset values of the register map
REGISTERS = {
    "CTRL": (0x00, 0x0000), "STATUS": (0x01, 0x0000), "PI_CODE": (0x02, 0x0000), "FFE": (0x03, 0x0000),
    "OFFSET_DE": (0x04, 0x0000), "OFFSET_DO": (0x05, 0x0000), "OFFSET_EE": (0x06, 0x0000),
    "OFFSET_EO": (0x07, 0x0000), "LOOP_GAIN": (0x08, 0x0017), "TIMEOUT": (0x09, 0x0040),
    "ERRORS": (0x0A, 0x0000), "BITS_LO": (0x0B, 0x0000), "BITS_HI": (0x0C, 0x0000), "ONES": (0x0D, 0x0000),
    "ONES_SEL": (0x0E, 0x0000), "FREQ": (0x0F, 0x0000), "MARGIN": (0x10, 0x0000),
    "LOCK_MARGIN": (0x11, 0x000C),
}

# path offsets that move with the tap code, in mV at tap codes 0 and 15
TAP_OFFSETS = [
    {"de": [18.0, -12.0], "do": [-15.0, 20.0], "ee": [10.0, -22.0], "eo": [-8.0, 16.0]},
    {"de": [-25.0, 5.0], "do": [12.0, -18.0], "ee": [-14.0, 9.0], "eo": [22.0, -6.0]},
]


def lock_cases():
    cases = []
    for index in range(12):
        case = {
            "name": f"lock_{index + 1:02d}",
            "kind": "lock",
            "seed": 101 + index,
            "start_ps": round(index * 4000.0 / 12 + 37.0, 1),
            "ppm": [0.0, 300.0, -300.0][index % 3],
            "tap": TAP if index % 2 == 0 else 8,
            "dly": DLY,
        }
        if index % 3 == 2 or index == 4:
            case["extra_offset_mv"] = TAP_OFFSETS[index % 2]
            case["trim_taps"] = [0, 15]
        cases.append(case)
    return cases


def crossing_cases():
    # the interpolator held half a UI from the model's eye centre, with the checker on and off, and
    # the same start released to the loop
    start = {"seed": 211, "start_ps": 1200.0, "tap": TAP, "dly": DLY}
    return [
        {"name": "crossing_checked", "kind": "held", **start, "checker": True, "timeout": 12},
        {"name": "crossing_open", "kind": "held", **start, "checker": False, "timeout": 12},
        {"name": "crossing_released", "kind": "lock", **start, "released": True},
    ]


def other_cases():
    # an eye at the bring-up codes of at most 1.4 times the lock margin, which fails unless the
    # words decided at the moved thresholds are kept out of the trained window
    small_eye = {"name": "small_eye", "kind": "lock", "seed": 221, "start_ps": 500.0, "tap": 8, "dly": 4,
                 "lock_margin": 26, "eye_over_margin": 1.4}
    inverted = {"name": "inverted_train", "kind": "train", "seed": 231, "inverted": True,
                "expect": "lock_timeout"}
    dark = {"name": "dark", "kind": "dark", "seed": 201, "tap": TAP, "dly": DLY, "neighbours": True}
    rails = [
        {"name": "rail_positive", "kind": "rail", "seed": 202, "tap": TAP, "dly": DLY, "slicer": "de",
         "extra_offset_mv": {"de": [300.0, 300.0]}, "rail_code": 63},
        {"name": "rail_negative", "kind": "rail", "seed": 203, "tap": TAP, "dly": DLY, "slicer": "eo",
         "extra_offset_mv": {"eo": [-300.0, -300.0]}, "rail_code": -64},
    ]
    return [small_eye, inverted, dark] + rails


def swapped_cases():
    # data and edge words swapped after trim, at the training's bring-up codes, margin and time-out;
    # every start at 0 ppm, where a single trained window can pass, and two at each frequency offset
    runs = [(0.0, start) for start in (0.0, 137.0, 400.0, 800.0, 1500.0)]
    runs += [(300.0, 137.0), (300.0, 1500.0), (-300.0, 0.0), (-300.0, 800.0)]
    cases = []
    for index, (ppm, start) in enumerate(runs):
        cases.append({"name": f"swapped_{index + 1:02d}", "kind": "swapped", "seed": 241 + index, "ppm": ppm,
                      "start_ps": start, "tap": 8, "dly": 4, "lock_margin": 6, "timeout": 0x40})
    return cases


def loop_cases():
    # the slew takes the gains that the training case read back
    return [{"name": "loop_latency", "kind": "latency", "seed": 261, "start_ps": 137.0, "tap": TAP, "dly": DLY},
            {"name": "loop_slew", "kind": "slew", "gains_from": "inverted_train"}]


def loop_figures(outcomes):
    """The loop rows' figures from their cases; a case that gave none leaves its figure out."""
    figures = {}
    named = {outcome["name"]: outcome for outcome in outcomes}
    for case, key, figure in (("loop_latency", "latency", "loop_latency_cycles"),
                              ("loop_latency", "latency_copy", "loop_latency_copy_cycles"),
                              ("loop_slew", "slew", "slew_steps_per_cycle"),
                              ("loop_slew", "slew_held", "slew_held_steps_per_cycle")):
        value = named.get(case, {}).get(key)
        if value is not None:
            figures[figure] = value
    return figures


def report(cases, outcomes, reset):
    """Lines for the log and the three figures; a case missing from the outcomes is an error."""
    if [outcome.get("name") for outcome in outcomes] != [case["name"] for case in cases]:
        raise SystemExit("logic: the case list came back incomplete")
    if not isinstance(reset.get("reset_unknown"), int) or "register_mismatches" not in reset:
        raise SystemExit("logic: the reset test returned no count")
    outcomes = outcomes + [{"name": "reset", "passed": reset["reset_unknown"] == 0
                            and not reset["register_mismatches"],
                            "reason": "; ".join(reset["register_mismatches"])
                            or f"{reset['reset_unknown']} unknown output bits"}]
    lines = []
    for outcome in outcomes:
        figures = " ".join(f"{key} {outcome[key]}" for key in FIGURES if outcome.get(key) is not None)
        verdict = "pass" if outcome["passed"] is True else f"FAIL {outcome.get('reason', '')}"
        lines.append(f"# {outcome['name']:14s} {verdict}  {figures}")
    lines += [f"{name} = {value}" for name, value in loop_figures(outcomes).items()]
    lines.append(f"cases = {len(outcomes)}")
    lines.append(f"failures = {sum(outcome['passed'] is not True for outcome in outcomes)}")
    lines.append(f"reset_unknown = {reset['reset_unknown']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic around the link model in cocotb and Icarus")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--only", help="comma-separated case names")
    arguments = parser.parse_args(argv)
    if not Path(arguments.params).is_file():
        raise SystemExit(f"logic: no link parameters at {arguments.params}")

    cases = lock_cases() + crossing_cases() + other_cases() + swapped_cases() + loop_cases()
    if arguments.only:
        chosen = set(arguments.only.split(","))
        cases = [case for case in cases if case["name"] in chosen]

    # the training case runs the bench's own build of the training code
    os.environ["RX_TRAINING_LIBRARY"] = str(build_library(Path(arguments.workdir) / "training"))
    results = run_session("logic_cases", [("reset", {"seed": 7, "registers": REGISTERS}), ("cases", {"cases": cases})],
                          arguments.params, arguments.workdir)
    print("\n".join(report(cases, results["cases"]["cases"], results["reset"])))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(use.ru_utime + use.ru_stime for use in usage):.1f}")


if __name__ == "__main__":
    main()
