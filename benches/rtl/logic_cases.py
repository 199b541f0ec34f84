import functools
import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray

from harness import (BUSY, CHECK_EN, CTRL, LOCK_MARGIN, LOCKED, PERIOD_NS, PI_CODE, PI_OVERRIDE, SEQ_LOCK,
                     SLICERS, START, STATUS, TIMED_OUT, TIMEOUT, TRACKING, Harness, decode_codes,
                     interpolate_trim, load_options, make_link, save_result)
from model import eye
from model.link import LinkParams
from training.hooks import load_library
from training.rtl_training import train_harness

CHECK_CYCLES = 2560
SETTLE_CYCLES = 64
WALK_CYCLES = 64


def dither(codes, span=257):
    """Largest distance in steps of the unwrapped data code from its running mean over span cycles."""
    steps = (np.diff(codes) + 32) % 64 - 32
    unwrapped = np.concatenate([[0], np.cumsum(steps)]).astype(float)
    if unwrapped.size < span:
        raise ValueError(f"dither needs at least {span} cycles, got {unwrapped.size}")
    mean = np.convolve(unwrapped, np.ones(span) / span, mode="valid")
    middle = unwrapped[span // 2: span // 2 + mean.size]
    return float(np.max(np.abs(middle - mean)))


def link_settings(case):
    return {"seed": case["seed"], "ppm": case.get("ppm", 0.0), "start_ps": case.get("start_ps", 0.0),
            "neighbours": case.get("neighbours", True), "extra_offset_mv": case.get("extra_offset_mv"),
            "inverted": case.get("inverted", False), "light": "dc"}


class CaseFailure(Exception):
    pass


async def trimmed_on_data(harness, params, case, result, light="data"):
    """Trim with the light unmodulated, set the case's codes and turn the data (or the given light) on."""
    link = make_link(params, **link_settings(case))
    harness.link = link
    await harness.reset()
    trim_taps = case.get("trim_taps", [case["tap"]])
    found, railed = await harness.trim_all(trim_taps, case["dly"])
    result["trim"] = {str(tap): codes for tap, codes in found.items()}
    if railed:
        raise CaseFailure(f"trim railed on {', '.join(railed)}")
    await harness.set_codes(case["tap"], case["dly"], interpolate_trim(found, case["tap"]))
    link.light = light
    await harness.wait(SETTLE_CYCLES)
    return link


@functools.lru_cache(maxsize=None)
def best_code(params_path, tap, dly):
    """Data interpolator code of the model's largest eye at these FFE codes, and that eye in mV."""
    params = LinkParams.load(params_path)
    heights = [eye.eye_height_mv(params, tap, dly, code) for code in range(64)]
    best = int(np.argmax(heights))
    return best, heights[best], heights


def ending(status):
    flags = [name for name, flag in (("locked", LOCKED), ("tracking", TRACKING), ("timeout", TIMED_OUT))
             if status & flag]
    return "+".join(flags) or "none"


async def watch_lock(harness, control):
    """Start the lock sequence and read STATUS on every cycle until it ends; returns the last
    STATUS, every flag seen and the cycles taken."""
    await harness.write(CTRL, control | START | SEQ_LOCK)
    await harness.wait(1)
    harness.dut.addr.value = STATUS
    harness.dut.re.value = 1
    await harness.wait(2)
    seen = 0
    cycles = 0
    while True:
        await harness.wait(1)
        status = harness.dut.rdata.value.to_unsigned()
        seen |= status
        cycles += 1
        if not status & BUSY:
            break
    harness.dut.re.value = 0
    return status, seen, cycles


async def lock_case(harness, params, case):
    result = {}
    link = await trimmed_on_data(harness, params, case, result)
    if "lock_margin" in case:
        margin = case["lock_margin"]
        threshold = LinkParams.load(params).threshold_at
        margin_mv = (threshold("do", margin) - threshold("do", 0) + threshold("de", margin) - threshold("de", 0)) / 2
        _, eye_mv, _ = best_code(params, case["tap"], case["dly"])
        result.update(eye_mv=round(eye_mv, 1), margin_mv=round(margin_mv, 1))
        if not margin_mv < eye_mv <= case["eye_over_margin"] * margin_mv:
            raise CaseFailure(f"the eye of {eye_mv:.1f} mV is not just above the margin of {margin_mv:.1f} mV")
        await harness.write(LOCK_MARGIN, margin)
    if case.get("released"):
        # held at the data crossing, then released to the loop
        held, _ = crossing_code(params, case)
        result["held_code"] = held
        await harness.write(PI_CODE, held)
        await harness.write(CTRL, PI_OVERRIDE)
        await harness.wait(WALK_CYCLES)

    status, cycles = await harness.lock()
    result["lock_cycles"] = cycles
    if not status & LOCKED:
        return {**result, "passed": False, "reason": f"not locked, STATUS {status:#06x}"}
    return await run_locked(harness, link, result)


async def run_locked(harness, link, result):
    slips_at_lock = link.slips
    harness.history = []
    errors, bits = await harness.check(CHECK_CYCLES)
    codes = harness.history
    harness.history = None
    result.update({"errors": errors, "bits": bits, "slips": link.slips - slips_at_lock,
                   "dither_steps": round(dither(codes), 2) if codes else None})
    problems = []
    if result["slips"]:
        problems.append(f"{result['slips']} slips after lock")
    if errors:
        problems.append(f"{errors} checker errors")
    if bits < 20000:
        problems.append(f"only {bits} bits checked")
    if "held_code" in result:
        code = (await harness.read(PI_CODE)) & 63
        result["code"] = code
        if abs((code - result["held_code"] + 32) % 64 - 32) < 12:
            problems.append(f"locked at code {code}, within 12 codes of the crossing")
    return {**result, "passed": not problems, "reason": "; ".join(problems)}


def crossing_code(params, case):
    """Half a UI (16 codes) from the model's largest eye at the case's FFE codes, with the eye moved
    by the data's start (64 codes a clock period of 1000 ps); returns the code and its eye in mV."""
    best, _, heights = best_code(params, case["tap"], case["dly"])
    shift = round(case.get("start_ps", 0.0) * 64 / 1000)
    held = (best + shift + 16) % 64
    return held, heights[(held - shift) % 64]


async def held_case(harness, params, case):
    result = {}
    await trimmed_on_data(harness, params, case, result)
    held, eye_mv = crossing_code(params, case)
    result.update(code=held, eye_mv=round(eye_mv, 1))
    await harness.write(PI_CODE, held)
    await harness.write(CTRL, PI_OVERRIDE)
    await harness.wait(WALK_CYCLES)
    await harness.write(TIMEOUT, case["timeout"])

    control = PI_OVERRIDE | (CHECK_EN if case["checker"] else 0)
    status, seen, cycles = await watch_lock(harness, control)
    result.update(ended=ending(status), lock_cycles=cycles)
    problems = []
    if eye_mv > 0:
        problems.append(f"the held code has a {eye_mv:.1f} mV eye in the model, so it is not the crossing")
    if seen & LOCKED:
        problems.append("locked was seen")
    if case["checker"] and not status & TIMED_OUT:
        problems.append(f"ended without time-out, STATUS {status:#06x}")
    if not case["checker"] and not status & (TIMED_OUT | TRACKING):
        problems.append(f"ended neither in tracking nor in time-out, STATUS {status:#06x}")
    return {**result, "passed": not problems, "reason": "; ".join(problems)}


async def dark_case(harness, params, case):
    await trimmed_on_data(harness, params, case, {}, light="dark")
    status, seen, cycles = await watch_lock(harness, CHECK_EN)
    result = {"ended": ending(status), "lock_cycles": cycles}
    problems = []
    if seen & (LOCKED | TRACKING):
        problems.append("locked or tracking was seen")
    if not status & TIMED_OUT:
        problems.append(f"ended without time-out, STATUS {status:#06x}")
    return {**result, "passed": not problems, "reason": "; ".join(problems)}


async def train_case(harness, params, case):
    """The C training on the RTL around the case's link; it must end in the expected failure."""
    link = make_link(params, **link_settings(case))
    harness.link = link
    await harness.reset()
    trained = await train_harness(harness, link, load_library())
    if "outcome" not in trained:
        raise CaseFailure(f"training gave no outcome: {trained.get('error')}")
    outcome = trained["outcome"]
    result = {"outcome": outcome["link"] or outcome["trim"]}
    passed = outcome["trim"] == "ok" and outcome["link"] == case["expect"]
    return {**result, "passed": passed,
            "reason": "" if passed else f"training ended in {result['outcome']}, expected {case['expect']}"}


async def rail_case(harness, params, case):
    link = make_link(params, **link_settings(case))
    harness.link = link
    await harness.reset()
    slicer = case["slicer"]
    await harness.set_codes(case["tap"], case["dly"], dict.fromkeys(SLICERS, 0))
    code, rail = await harness.trim(slicer)
    expected = case["rail_code"]
    result = {"code": code, "trim_rail": rail}
    problems = []
    if not rail:
        problems.append("STATUS.trim_rail not set")
    if code != expected:
        problems.append(f"code {code}, expected {expected}")
    return {**result, "passed": not problems, "reason": "; ".join(problems)}


def unknown_bits(dut):
    return sum(sum(1 for level in str(handle.value) if level not in "01")
               for handle in (dut.rdata, dut.codes, dut.word, dut.word_valid))


def drive_inputs(dut, mode, rng):
    ports = {"samples": 16, "addr": 6, "wdata": 16, "we": 1, "re": 1}
    for name, width in ports.items():
        handle = getattr(dut, name)
        if mode == "unknown":
            handle.value = LogicArray("X" * width)
        elif mode == "zero":
            handle.value = 0
        else:
            handle.value = rng.getrandbits(width)


async def read_register(dut, address):
    await FallingEdge(dut.clk_div4)
    dut.addr.value = address
    dut.re.value = 1
    await FallingEdge(dut.clk_div4)
    dut.re.value = 0
    return dut.rdata.value.to_unsigned()


# defined first, so that it meets the simulator's power-up state when the cases share its launch
@cocotb.test()
async def reset(dut):
    options = load_options("reset")
    rng = random.Random(options.get("seed", 1))
    Clock(dut.clk_div4, PERIOD_NS, unit="ns").start()
    unknown = 0
    checks = 0
    mismatches = []
    for mode in ("unknown", "zero", "random"):
        # asserted between clock edges, so the outputs must clear without one
        await FallingEdge(dut.clk_div4)
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        drive_inputs(dut, mode, rng)
        await Timer(1, unit="ns")
        unknown += unknown_bits(dut)
        checks += 1
        for _ in range(4):
            await FallingEdge(dut.clk_div4)
            drive_inputs(dut, mode, rng)
            unknown += unknown_bits(dut)
            checks += 1

        drive_inputs(dut, "zero" if mode == "unknown" else mode, rng)
        dut.we.value = 0
        dut.re.value = 0
        dut.rst_n.value = 1
        for _ in range(16):
            await FallingEdge(dut.clk_div4)
            if mode == "random":
                drive_inputs(dut, mode, rng)
            unknown += unknown_bits(dut)
            checks += 1

        if mode == "zero":
            vector = dut.codes.value.to_unsigned()
            if decode_codes(vector) != (0, 16, 0, 0, dict.fromkeys(SLICERS, 0)):
                mismatches.append(f"codes after reset {decode_codes(vector)}")
            for name, (address, value) in options["registers"].items():
                read = await read_register(dut, address)
                if read != value:
                    mismatches.append(f"{name} reads {read:#06x}, reset value {value:#06x}")
    save_result("reset", {"reset_unknown": unknown, "checks": checks, "register_mismatches": mismatches})


KINDS = {"lock": lock_case, "held": held_case, "dark": dark_case, "rail": rail_case, "train": train_case}


@cocotb.test()
async def cases(dut):
    options = load_options("cases")
    harness = Harness(dut)
    await harness.start()
    outcomes = []
    for case in options["cases"]:
        begin = harness.cycle
        try:
            outcome = await KINDS[case["kind"]](harness, options["params"], case)
        except CaseFailure as failure:
            outcome = {"passed": False, "reason": str(failure)}
        except Exception as error:  # noqa: BLE001
            # a failing case stays in the list; the harness recovers at the next reset
            outcome = {"passed": False, "reason": f"{type(error).__name__}: {error}"}
            harness.failure = None
        outcome.update(name=case["name"], kind=case["kind"], cycles=harness.cycle - begin)
        outcomes.append(outcome)
    save_result("cases", {"cases": outcomes})
