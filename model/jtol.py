import math

from .link import Link, LinkParams
from .logic import (BITS_HI, BITS_LO, BUSY, CHECK_EN, CTRL, ERRORS, FFE, INT_EN, LOCK_MARGIN,
                    LOCKED, LOOP_EN, OFFSET_DE, SEQ_LOCK, SLICERS, START, STATUS, RxModel)

FREQUENCY_HZ = 2e6
BITS = 200_000
STEP_UIPP = 0.05
LAST_UIPP = 2.0
POLL_CYCLES = 64
SETTLE_CYCLES = 512

# the lock test's threshold move that the training code writes
LOCK_MARGIN_CODES = 6


class JitterToleranceError(RuntimeError):
    pass


def run_amplitude(params, codes, seed, amplitude_uipp, bits=BITS, acquire=False):
    """Lock with the trained codes, start sinusoidal jitter and count errors and slips over `bits`;
    with acquire the jitter runs from the start, so the loop must also lock under it."""
    link = Link(params, seed=seed, sj_uipp=amplitude_uipp if acquire else 0.0, sj_hz=FREQUENCY_HZ, light="data")
    rx = RxModel(link)
    for index, slicer in enumerate(SLICERS):
        rx.write(OFFSET_DE + index, codes["offset"][slicer] & 0x7F)
    rx.write(FFE, codes["tap"] | codes["dly"] << 4)
    rx.write(LOCK_MARGIN, LOCK_MARGIN_CODES)
    rx.write(CTRL, CHECK_EN | START | SEQ_LOCK << 4)

    status = BUSY
    for _ in range(rx.timeout * 256 // POLL_CYCLES + 4):
        rx.wait(POLL_CYCLES)
        status = rx.read(STATUS)
        if not status & BUSY:
            break
    rx.wait(4)
    status = rx.read(STATUS)
    outcome = {"amplitude_uipp": amplitude_uipp, "locked": bool(status & LOCKED), "bits": 0,
               "errors": None, "slips": None}
    if not outcome["locked"]:
        return outcome

    rx.write(CTRL, LOOP_EN | INT_EN | CHECK_EN)
    if not acquire:
        link.start_jitter(amplitude_uipp, FREQUENCY_HZ)
    rx.wait(SETTLE_CYCLES)
    slips = link.slips
    rx.write(ERRORS, 0)
    rx.wait(math.ceil(bits / 8))
    outcome["errors"] = rx.read(ERRORS)
    outcome["slips"] = link.slips - slips
    low = rx.read(BITS_LO)
    outcome["bits"] = low | rx.read(BITS_HI) << 16
    return outcome


def _clean(outcome, bits):
    if outcome["locked"] and outcome["bits"] < bits:
        raise JitterToleranceError(f"{outcome['amplitude_uipp']} UIpp: {outcome['bits']} bits "
                                   f"checked of {bits}")
    return outcome["locked"] and outcome["errors"] == 0 and outcome["slips"] == 0


def jtol_scan(params_path, codes, seed, bits=BITS, step=STEP_UIPP, last=LAST_UIPP, acquire=False):
    """Ascend in steps of 2*step to the first failure, then try the amplitude one step below it."""
    params = LinkParams.load(params_path)
    for name in ("tap", "dly", "offset"):
        if name not in codes:
            raise JitterToleranceError(f"codes lack {name}")

    runs = []
    passed = 0.0
    for index in range(1, int(round(last / (2 * step))) + 1):
        amplitude = round(2 * step * index, 6)
        runs.append(run_amplitude(params, codes, seed, amplitude, bits, acquire))
        if not _clean(runs[-1], bits):
            below = round(amplitude - step, 6)
            runs.append(run_amplitude(params, codes, seed, below, bits, acquire))
            if _clean(runs[-1], bits):
                passed = below
            break
        passed = amplitude
    else:
        raise JitterToleranceError(f"no error up to {last} UIpp, the search did not end")
    return {"jtol_uipp": passed, "frequency_hz": FREQUENCY_HZ, "bits": bits, "step_uipp": step,
            "jitter_ps": params.jitter_ps, "slicer_noise_mv": params.slicer_noise_mv, "runs": runs}


def jtol_uipp(params_path, codes, seed, bits=BITS, acquire=False):
    return jtol_scan(params_path, codes, seed, bits, acquire=acquire)["jtol_uipp"]
