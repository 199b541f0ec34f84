import ctypes
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

LIBRARY = ROOT / "build" / "training" / "librxtrain.so"
SLICERS = ("de", "do", "ee", "eo")
TAPS, DELAYS, PI_READS = 16, 8, 32
OUTCOMES = {0: "ok", 1: "trim_rail", 2: "lock_timeout", 3: "sequence_stuck", 4: "not_locked",
            5: "bad_argument", 6: "link_failed"}
FAILURE_ERRORS, FAILURE_NO_SYNC, FAILURE_FLAT, FAILURE_PICKED_ERRORS = 0x01, 0x02, 0x04, 0x08

# a write takes an idle cycle and the access edge, and a read one more edge for the registered port,
# on the model and the harness alike
WRITE_CYCLES = 2
READ_CYCLES = 3

READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint8)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint16)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class TrainingError(RuntimeError):
    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


class Hooks(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Training(ctypes.Structure):
    _fields_ = [
        ("trim_low", ctypes.c_int8 * 4),
        ("trim_high", ctypes.c_int8 * 4),
        ("rail_slicer", ctypes.c_int8),
        ("rail_tap", ctypes.c_int8),
        ("tap", ctypes.c_uint8),
        ("dly", ctypes.c_uint8),
        ("offset", ctypes.c_int8 * 4),
        ("pi_code", ctypes.c_uint8),
        ("pi_reads", ctypes.c_uint8 * PI_READS),
        ("margin", ctypes.c_uint8),
        ("status", ctypes.c_uint16),
        ("errors_up", (ctypes.c_uint16 * DELAYS) * TAPS),
        ("errors_down", (ctypes.c_uint16 * DELAYS) * TAPS),
        ("best_score", ctypes.c_uint32),
        ("best_count", ctypes.c_uint16),
        ("final_errors", ctypes.c_uint16),
        ("bring_up_errors", ctypes.c_uint16),
        ("picked_errors", ctypes.c_uint16),
        ("failure", ctypes.c_uint8),
    ]


def build_library(folder):
    """Compile the training code into folder, so that a patched or stale library elsewhere never reaches a bench."""
    library = Path(folder) / "librxtrain.so"
    library.parent.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "training").glob("*.c"))
    run = subprocess.run(["gcc", "-std=c11", "-O2", "-fPIC", "-shared", "-o", str(library), *sources],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise TrainingError(f"training library did not build:\n{run.stderr}")
    return library


def load_library(path=None):
    # a bench names its own build through RX_TRAINING_LIBRARY, which the cocotb simulator inherits
    path = Path(path or os.environ.get("RX_TRAINING_LIBRARY") or LIBRARY).resolve()
    if not path.is_file():
        raise TrainingError(f"training library not found at {path}; build it with `make training`")
    library = ctypes.CDLL(str(path))
    for name in ("rx_train_trim", "rx_train_link"):
        function = getattr(library, name)
        function.argtypes = [ctypes.POINTER(Hooks), ctypes.POINTER(Training)]
        function.restype = ctypes.c_int
    library.rx_training_size.restype = ctypes.c_size_t
    library.rx_offset_at_tap.argtypes = [ctypes.c_int8, ctypes.c_int8, ctypes.c_uint]
    library.rx_offset_at_tap.restype = ctypes.c_int8
    if library.rx_training_size() != ctypes.sizeof(Training):
        raise TrainingError(f"{path}: result layout differs from training/hooks.py "
                            f"({library.rx_training_size()} against {ctypes.sizeof(Training)} bytes)")
    return library


class _Callbacks:
    # an exception inside a ctypes callback would only be printed, so the first one is kept, the
    # remaining calls return at once and the caller raises it after the entry point returns
    def __init__(self, read, write, wait):
        self.failure = None

        def on_read(context, addr):
            if self.failure is None:
                try:
                    return int(read(addr)) & 0xFFFF
                except BaseException as error:
                    self.failure = error
            return 0

        def on_write(context, addr, value):
            if self.failure is None:
                try:
                    write(addr, value)
                except BaseException as error:
                    self.failure = error

        def on_wait(context, cycles):
            if self.failure is None:
                try:
                    wait(cycles)
                except BaseException as error:
                    self.failure = error

        self.hooks = Hooks(READ(on_read), WRITE(on_write), WAIT(on_wait), None)


def run_entry(library, name, read, write, wait, training):
    callbacks = _Callbacks(read, write, wait)
    code = getattr(library, name)(ctypes.byref(callbacks.hooks), ctypes.byref(training))
    if callbacks.failure is not None:
        raise TrainingError(f"{name}: a register hook failed: {callbacks.failure!r}") \
            from callbacks.failure
    if code not in OUTCOMES:
        raise TrainingError(f"{name}: unknown return code {code}")
    return OUTCOMES[code]


def as_dict(training):
    return {
        "trim_low": dict(zip(SLICERS, training.trim_low)),
        "trim_high": dict(zip(SLICERS, training.trim_high)),
        "rail_slicer": SLICERS[training.rail_slicer] if training.rail_slicer >= 0 else None,
        "rail_tap": training.rail_tap if training.rail_tap >= 0 else None,
        "tap": training.tap,
        "dly": training.dly,
        "offset": dict(zip(SLICERS, training.offset)),
        "pi_code": training.pi_code,
        "pi_reads": list(training.pi_reads),
        "margin": training.margin,
        "status": training.status,
        "errors_up": [list(row) for row in training.errors_up],
        "errors_down": [list(row) for row in training.errors_down],
        "best_score": training.best_score,
        "best_count": training.best_count,
        "final_errors": training.final_errors,
        "bring_up_errors": training.bring_up_errors,
        "picked_errors": training.picked_errors,
        "failure": training.failure,
    }


def failure_triggers(result):
    triggers = []
    if result["failure"] & FAILURE_ERRORS:
        triggers.append(f"{result['final_errors']} errors at the final codes")
    if result["failure"] & FAILURE_NO_SYNC:
        triggers.append("checker out of sync")
    if result["failure"] & FAILURE_FLAT:
        triggers.append("no cell better than the rest")
    if result["failure"] & FAILURE_PICKED_ERRORS:
        triggers.append(f"{result['picked_errors']} errors at the picked codes before the final count")
    return triggers


def train_target(read, write, wait, set_light, library=None):
    """Trim with the light unmodulated, then bring the link up and sweep with data present.

    The result's cycles are the clk_div4 cycles that the hooks took.
    """
    library = library or load_library()
    training = Training()
    cycles = 0

    def counted_read(addr):
        nonlocal cycles
        cycles += READ_CYCLES
        return read(addr)

    def counted_write(addr, value):
        nonlocal cycles
        cycles += WRITE_CYCLES
        write(addr, value)

    def counted_wait(count):
        nonlocal cycles
        cycles += count
        wait(count)

    set_light("dc")
    trim = run_entry(library, "rx_train_trim", counted_read, counted_write, counted_wait, training)
    if trim != "ok":
        result = as_dict(training)
        result["outcome"] = {"trim": trim, "link": None}
        result["cycles"] = cycles
        raise TrainingError(f"offset trim stopped: {trim}", result)

    set_light("data")
    link = run_entry(library, "rx_train_link", counted_read, counted_write, counted_wait, training)
    result = as_dict(training)
    result["outcome"] = {"trim": trim, "link": link}
    result["cycles"] = cycles
    if link == "link_failed":
        raise TrainingError(f"link training failed: {', '.join(failure_triggers(result))}", result)
    if link != "ok":
        raise TrainingError(f"link training stopped: {link}", result)
    return result


def train_model(rx, library=None):
    def set_light(light):
        rx.link.light = light

    start = rx.cycles
    try:
        result = train_target(rx.read, rx.write, rx.wait, set_light, library)
    except TrainingError as error:
        if error.result is not None:
            error.result["cycles"] = rx.cycles - start
            error.result["slips"] = rx.link.slips
        raise
    result["cycles"] = rx.cycles - start
    result["slips"] = rx.link.slips
    return result


def train_on_model(params_path, seed, **link_options):
    from model.link import Link, LinkParams
    from model.logic import RxModel

    link = Link(LinkParams.load(params_path), seed=seed, light="dc", **link_options)
    result = train_model(RxModel(link))
    result["source"] = "model"
    return result


def train_on_rtl(params_path, seed, workdir, **link_options):
    from benches.rtl.runner import run

    options = {"seed": seed, "link": link_options}

    # the link model's small numpy products gain nothing from BLAS threads, which only burn CPU
    saved = os.environ.get("OPENBLAS_NUM_THREADS")
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    try:
        result = run("training.rtl_training", "train", str(Path(params_path).resolve()), options,
                     str(Path(workdir).resolve()))
    finally:
        if saved is None:
            del os.environ["OPENBLAS_NUM_THREADS"]
        else:
            os.environ["OPENBLAS_NUM_THREADS"] = saved
    if result.get("error"):
        raise TrainingError(f"training on the RTL failed: {result['error']}", result)
    result["source"] = "rtl"
    return result


def mismatch_steps(first, second):
    """Largest difference in steps between two trainings (tap, dly, offsets, interpolator code)."""
    differences = [abs(first["tap"] - second["tap"]), abs(first["dly"] - second["dly"])]
    differences += [abs(first["offset"][slicer] - second["offset"][slicer]) for slicer in SLICERS]
    differences.append(abs(((first["pi_code"] - second["pi_code"] + 32) % 64) - 32))
    return max(differences)
