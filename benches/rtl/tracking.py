import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runner import run  # noqa: E402


def ppm_tracking(params_path, codes, workdir, bits=1_000_000, ppm=(300.0, -300.0), seed=11, start_ps=137.0):
    """Lock the RTL on the link model with given codes, then run at each frequency offset.

    codes holds tap, dly and offset ({"de", "do", "ee", "eo"}, two's complement codes), trained
    elsewhere; nothing is trimmed. Each entry of the returned list gives ppm, locked, lock_cycles,
    and after lock the bits run, checked_bits, errors and slips (from the link's counter).
    """
    for key in ("tap", "dly", "offset"):
        if key not in codes:
            raise KeyError(f"codes: {key} missing")
    options = {"codes": codes, "bits": int(bits), "ppm": list(ppm), "seed": seed, "start_ps": start_ps}
    runs = run("tracking_cases", "tracking", params_path, options, workdir)["runs"]
    if len(runs) != len(ppm):
        raise RuntimeError("tracking: a frequency offset returned no result")
    return runs
