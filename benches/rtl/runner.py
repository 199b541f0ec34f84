import json
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TOP = "rx_logic_tb"


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise FileNotFoundError("no RTL in rtl/")
    return found + [HERE / f"{TOP}.sv"]


def build(workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    simulator = get_runner("icarus")
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                        build_dir=workdir / "sim_build", log_file=workdir / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"RTL build failed, see {workdir / 'build.log'}") from error
    return simulator


def run(test_module, testcase, params_path, options, workdir):
    """Run one cocotb test case on rx_logic and return the JSON result it wrote."""
    return run_session(test_module, [(testcase, options)], params_path, workdir)[testcase]


def run_session(test_module, tests, params_path, workdir):
    """Run test cases of one module in one simulator launch and return their results by name.

    tests is a list of (testcase, options) in the order the module defines them, which is the
    order cocotb runs them in.
    """
    workdir = Path(workdir).resolve()
    simulator = build(workdir)
    names = [name for name, _ in tests]
    session = "+".join(names)
    options_path = workdir / f"{session}.options.json"
    results_xml = workdir / f"{session}.results.xml"
    log_path = workdir / f"{session}.log"
    for name in names:
        (workdir / f"{name}.result.json").unlink(missing_ok=True)
    with open(options_path, "w") as handle:
        json.dump({"params": str(Path(params_path).resolve()) if params_path else None,
                   "tests": dict(tests)}, handle, indent=1)

    environment = {
        "RTL_OPTIONS": str(options_path),
        "RTL_RESULTS": str(workdir),
        "COCOTB_LOG_LEVEL": "WARNING",
        # no assertion rewriting: its import hook recompiles every module imported after it
        # (numpy, scipy, the model) in each simulator launch, about 12 CPU s a run
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    saved_path = list(sys.path)
    sys.path[:0] = [str(ROOT), str(HERE)]
    try:
        simulator.test(test_module=test_module, testcase=names, hdl_toplevel=TOP,
                       build_dir=workdir / "sim_build", test_dir=workdir, extra_env=environment,
                       results_xml=str(results_xml), log_file=log_path)
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"simulation of {session} failed, see {log_path}") from error
    finally:
        sys.path[:] = saved_path

    count, failed = get_results(results_xml)
    if count != len(names) or failed:
        raise RuntimeError(f"{session}: {failed} of {count} cocotb tests failed "
                           f"({len(names)} asked for), see {log_path}")
    results = {}
    for name in names:
        result_path = workdir / f"{name}.result.json"
        if not result_path.exists():
            raise RuntimeError(f"{name} wrote no result, see {log_path}")
        with open(result_path) as handle:
            results[name] = json.load(handle)
    return results
