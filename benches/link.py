#!/usr/bin/env python3
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

# the link model's small products gain nothing from BLAS threads, which only burn CPU
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
import lane  # noqa: E402
import lanemeas  # noqa: E402
from model import eye  # noqa: E402
from model.jtol import jtol_scan  # noqa: E402
from model.measure import measure, neighbour_crosstalk  # noqa: E402
from training import hooks  # noqa: E402
from tracking import ppm_tracking  # noqa: E402

SEED = 7
PPM_BITS = 1_000_000


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def trained_codes(result):
    return {"tap": int(result["tap"]), "dly": int(result["dly"]), "pi_data": int(result["pi_code"]),
            "offset": {slicer: int(result["offset"][slicer]) for slicer in hooks.SLICERS}}


def print_training_length(target, result):
    # the outcome beside the clk_div4 cycles that the training took
    result = result or {}
    outcome = result.get("outcome") or {}
    print(f"# training on the {target}: {outcome.get('link') or outcome.get('trim') or 'no outcome'}, "
          f"{result.get('cycles', 'unknown')} cycles")
    if "cycles" in result:
        print(f"training_{target}_cycles = {result['cycles']}")


def model_figures(params, codes, skew):
    found = eye.eye(params, codes["tap"], codes["dly"], codes["pi_data"], skew_ps=skew)
    return {"eye_height_mv": round(found["height_mv"], 2), "eye_width_ui": round(found["width_ui"], 3),
            "eye_best_offset_ps": round(found["centre_offset_ps"])}


def instant_error_ps(params, codes, result):
    # signed error of the worse data slicer, model against lane, both from the bench clock source
    errors = []
    for slicer, figure in (("de", "ckd_decision_ps"), ("do", "ckdb_decision_ps")):
        model = float(params.clock_ps[slicer][codes["pi_data"]])
        errors.append((model - result[figure] + 500) % 1000 - 500)
    return max(errors, key=abs)


def aperture_s(params):
    if "clock_aperture_ps" not in params.figures:
        raise BenchError("the clock measurement gave no slicer aperture")
    return params.figures["clock_aperture_ps"] * 1e-12


def run_lane(env, codes, folder, aperture, edge_shift=0):
    vdd = float(env["SIGNOFF_VDD"])
    tstop = lane.SETTLE + (lane.WORDS + 0.5) * lane.WORD
    probes = (["v(clk_div4)", "v(xvic.ffe_p)", "v(xvic.ffe_n)", "v(xvic.ckd)", "v(xvic.ckdb)", "i(vsup_vic)"]
              + lane.DATA + lane.EDGES)
    (folder / "lane.sp").write_text(lane.deck(env, codes, tstop, probes, edge_shift))
    run = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "lane.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-3000:] + run.stderr[-3000:])
        raise BenchError("lane: ngspice failed, see lane.log")
    time, wave = lanemeas.read_wrdata(folder / "lane.txt", probes)
    judged = lane.judged_corner(env["SIGNOFF_CORNER"], lane.front_end_extracted())
    result = lane.figures(time, wave, vdd, tstop, judged, aperture)
    if edge_shift:
        received, edges = lane.result_streams(time, wave, vdd)
        result["edge_shift_codes"] = edge_shift
        result["edge_vs_previous_errors"] = lanemeas.edge_lag_errors(received, edges, 1)
        result["edge_vs_same_errors"] = lanemeas.edge_lag_errors(received, edges, 0)
    return result, judged


def main():
    parser = argparse.ArgumentParser(description="link model, training and transistor lane at one corner")
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--edge-shift", type=int, default=0,
                        help="interpolator codes added to the edge clock, for the pairing check outside sign-off")
    args = parser.parse_args()
    if args.edge_shift:
        lane.standalone(ROOT / "build" / f"lane_edge_{args.edge_shift:+d}")
    env = lane.environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    start = cpu_seconds()
    if lane.front_end_extracted():
        lane.check_extraction(Path(env["SIGNOFF_NETLIST"]).read_text())

    # block runs at this corner, then the model
    os.environ["RX_TRAINING_LIBRARY"] = str(hooks.build_library(folder))
    params = measure(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "measure", float(env["SIGNOFF_VDD"]),
                     corner)
    params_path = folder / "link.json"
    params.save(params_path)
    print(f"measure_cpu_s = {cpu_seconds() - start:.1f}")

    # the same training code on the RTL around the model; in the model bench a training that ends in
    # a failure outcome is the bench's figure, and the figures that need its codes are not printed
    try:
        rtl = hooks.train_on_rtl(params_path, SEED, folder / "rtl_training")
    except hooks.TrainingError as error:
        if args.mode != "model":
            raise
        print(f"link: training on the RTL: {error}", file=sys.stderr)
        print_training_length("rtl", error.result)
        print("training_failures = 1")
        return
    print_training_length("rtl", rtl)
    codes = trained_codes(rtl)
    (folder / "codes.json").write_text(json.dumps(codes, indent=1))

    # the crosstalk again with the neighbours on the trained codes, as the lane runs them; the
    # trainings keep the first terms, and every figure below takes these
    params = neighbour_crosstalk(params, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "measure",
                                 float(env["SIGNOFF_VDD"]), corner, codes["tap"], codes["dly"])
    judged_path = folder / "link_judged.json"
    params.save(judged_path)
    print(f"neighbour_crosstalk_peak_mv = {params.figures['crosstalk_peak_mv']}")
    print(f"neighbour_cpu_s = {params.figures['cpu_s'].get('neighbours', 0.0)}")
    skew = eye.worst_skew(params, codes["tap"], codes["dly"], codes["pi_data"])
    codes["neighbour_skew_ps"] = [float(value) for value in skew]
    print(f"trained_tap = {codes['tap']}")
    print(f"trained_dly = {codes['dly']}")
    print(f"trained_pi_code = {codes['pi_data']}")
    for slicer in hooks.SLICERS:
        print(f"trained_offset_{slicer} = {codes['offset'][slicer]}")
    print(f"neighbour_skew1_ps = {skew[0]:.0f}")
    print(f"neighbour_skew2_ps = {skew[1]:.0f}")
    model = model_figures(params, codes, skew)

    if args.mode == "model":
        try:
            alone = hooks.train_on_model(params_path, SEED)
        except hooks.TrainingError as error:
            print(f"link: training on the model: {error}", file=sys.stderr)
            print_training_length("model", error.result)
            print("training_failures = 1")
            return
        print_training_length("model", alone)
        print("training_failures = 0")
        print(f"training_mismatch_steps = {hooks.mismatch_steps(alone, rtl)}")
        print(f"eye_height_mv = {model['eye_height_mv']}")
        runs = ppm_tracking(str(judged_path), codes, str(folder / "rtl_ppm"), bits=PPM_BITS)
        for entry in runs:
            sign = "plus" if entry["ppm"] > 0 else "minus"
            print(f"ppm_{sign}_locked = {int(bool(entry['locked']))}")
            print(f"ppm_{sign}_slips = {entry['slips']}")
            print(f"ppm_{sign}_errors = {entry['errors']}")
        if not all(entry["locked"] for entry in runs):
            raise BenchError("the RTL did not lock at one of the frequency offsets")
        print(f"ppm_slips = {sum(entry['slips'] for entry in runs)}")
        print(f"ppm_bits = {min(entry['bits'] for entry in runs)}")

        for entry in runs:
            print(f"ppm_{'plus' if entry['ppm'] > 0 else 'minus'}_dither_steps = {entry['dither_steps']}")
        print(f"dither_steps = {max(entry['dither_steps'] for entry in runs)}")
        # jitter started once the loop is locked, and jitter that the lock sequence must also meet
        tolerance = jtol_scan(judged_path, codes, SEED)
        acquired = jtol_scan(judged_path, codes, SEED, acquire=True)
        print(f"jtol_uipp = {tolerance['jtol_uipp']}")
        print(f"jtol_acquire_uipp = {acquired['jtol_uipp']}")
        print(f"jtol_bits = {tolerance['bits']}")
        print(f"jtol_frequency_hz = {tolerance['frequency_hz']:.0f}")
        print(f"jtol_random_jitter_ps = {tolerance['jitter_ps']}")
        print(f"jtol_slicer_noise_mv = {tolerance['slicer_noise_mv']}")
    else:
        result, judged = run_lane(env, codes, folder, aperture_s(params), args.edge_shift)
        if not judged:
            print("lane: the front end is not extracted, so the extracted rows at this corner get no figure")
        for name, value in result.items():
            print(f"{name} = {value}")
        lane_eye = result["eye_height_mv" if judged else "schematic_eye_height_mv"]
        for name, value in model.items():
            print(f"model_{name} = {value}")
        print(f"model_eye_error_pct = {abs(model['eye_height_mv'] - lane_eye) / lane_eye * 100:.1f}")
        print(f"sampling_instant_error_ps = {instant_error_ps(params, codes, result):.1f}")
    print(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, hooks.TrainingError, lanemeas.MeasurementError) as error:
        raise SystemExit(f"link: {error}")
