import functools
import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.types import LogicArray

from harness import (BUSY, CHECK_EN, CTRL, FFE, INT_EN, LOCK_MARGIN, LOCKED, LOOP_EN, LOOP_GAIN, MARGIN,
                     PERIOD_NS, PI_CODE, PI_OVERRIDE, SEQ_LOCK, SLICERS, START, STATUS, TIMED_OUT, TIMEOUT, TRACKING,
                     Harness, LinkView, decode_codes, interpolate_trim, load_options, make_link, save_result)
from loop_figures import FigureError, loop_latency, slew
from model import eye
from model import logic as copy
from model.link import LinkParams
from training.hooks import load_library
from training.rtl_training import train_harness

CHECK_CYCLES = 2560
SETTLE_CYCLES = 64
WALK_CYCLES = 64

# one lock round: raised, lowered and trained windows and the gap
ROUND_CYCLES = 3 * copy.WINDOW_CYCLES + copy.GAP_CYCLES

# latency: phase steps of half a UI at one step a vote, the integral off, each against a twin run
ONE_STEP_A_VOTE = 10
STEPS = 32
STEP_FIRST = 200
STEP_SPACING = 7
STEP_WINDOW = 48
HALF_UI_PS = 250.0

# slew: the integral saturates within 512 cycles at ki 1 and the code is judged over the next 1024
SLEW_SETTLE = 512
SLEW_CYCLES = 1024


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


class Probe(LinkView):
    """The case's link as the sample registers see it: its data and edge words can be swapped, its
    data can be delayed from a given cycle on, and every data code it is served is kept."""

    def __init__(self, link, step_at=None, step_ps=0.0):
        super().__init__(link)
        self.step_at = step_at
        self.step_ps = step_ps
        self.swapped = False
        self.codes = []

    def cycle(self, data_code, edge_code, tap, dly, off):
        if len(self.codes) == self.step_at:
            self.link.delay_data(self.step_ps)
        self.codes.append(data_code)
        data, edges = self.link.cycle(data_code, edge_code, tap, dly, off)
        return (edges, data) if self.swapped else (data, edges)


class OneSided:
    """Words in which every bit is a transition whose edge sample votes early (direction +1) or
    late (-1)."""

    light = "data"

    def __init__(self, direction):
        self.edges = 0xAA if direction > 0 else 0x55
        self.codes = []

    def cycle(self, data_code, edge_code, tap, dly, off):
        self.codes.append(data_code)
        return 0x55, self.edges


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
    result.update(lock_cycles=cycles, lock_round=cycles // ROUND_CYCLES)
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


def timed_out(status, seen, cycles):
    """A lock sequence that must end in the time-out without showing locked or tracking."""
    problems = []
    if seen & (LOCKED | TRACKING):
        problems.append("locked or tracking was seen")
    if not status & TIMED_OUT:
        problems.append(f"ended without time-out, STATUS {status:#06x}")
    return {"ended": ending(status), "lock_cycles": cycles, "passed": not problems, "reason": "; ".join(problems)}


async def dark_case(harness, params, case):
    await trimmed_on_data(harness, params, case, {}, light="dark")
    return timed_out(*await watch_lock(harness, CHECK_EN))


async def train_case(harness, params, case):
    """The C training on the RTL around the case's link; it must end in the expected failure."""
    link = make_link(params, **link_settings(case))
    harness.link = link
    await harness.reset()
    trained = await train_harness(harness, link, load_library())
    if "outcome" not in trained:
        raise CaseFailure(f"training gave no outcome: {trained.get('error')}")
    outcome = trained["outcome"]
    result = {"outcome": outcome["link"] or outcome["trim"], "loop_gain": await harness.read(LOOP_GAIN)}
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


# trim codes of the first swapped-words case at its FFE codes, which the later ones reuse
SWAPPED_TRIM = {}


async def swapped_case(harness, params, case):
    """Data and edge words swapped after trim, then the lock sequence at the bring-up codes; it must
    end in the time-out without ever showing locked."""
    link = make_link(params, **link_settings(case))
    probe = Probe(link)
    harness.link = probe
    await harness.reset()
    key = (case["tap"], case["dly"])
    if key not in SWAPPED_TRIM:
        found, railed = await harness.trim_all([case["tap"]], case["dly"])
        if railed:
            raise CaseFailure(f"trim railed on {', '.join(railed)}")
        SWAPPED_TRIM[key] = found[case["tap"]]
    await harness.set_codes(case["tap"], case["dly"], SWAPPED_TRIM[key])
    probe.swapped = True
    link.light = "data"
    await harness.wait(SETTLE_CYCLES)
    await harness.write(LOCK_MARGIN, case["lock_margin"])
    await harness.write(TIMEOUT, case["timeout"])

    # the flags hold until the next start, so STATUS at the end shows any lock
    status, cycles = await harness.lock()
    return timed_out(status, status, cycles)


def loop_setup(case, gain):
    return [(FFE, case["tap"] | case["dly"] << 4), (LOOP_GAIN, gain), (CTRL, LOOP_EN)]


async def codes_on_rtl(harness, probe, setup, cycles):
    harness.link = probe
    await harness.reset()
    for address, value in setup:
        await harness.write(address, value)
    while len(probe.codes) < cycles:
        await harness.wait(cycles - len(probe.codes))
    return probe.codes[:cycles]


def codes_on_copy(probe, setup, cycles):
    rx = copy.RxModel(probe)
    for address, value in setup:
        rx.write(address, value)
    while len(probe.codes) < cycles:
        rx.wait(1)
    return probe.codes[:cycles]


async def latency_case(harness, params, case):
    """Cycles from a half-UI step of the data to the first interpolator code that moves on it, the
    least over the steps, at one step a vote with the integral off, on the RTL and on the
    behavioural copy, which must agree."""
    steps = [(STEP_FIRST + STEP_SPACING * index, HALF_UI_PS if index % 2 == 0 else -HALF_UI_PS)
             for index in range(STEPS)]
    setup = loop_setup(case, ONE_STEP_A_VOTE | copy.KI_RESET << 4)

    def probe(step=(None, 0.0)):
        link = make_link(params, **link_settings(case))
        link.light = "data"
        return Probe(link, *step)

    found = {}
    try:
        reference = await codes_on_rtl(harness, probe(), setup, steps[-1][0] + STEP_WINDOW)
        runs = [(at, await codes_on_rtl(harness, probe((at, size)), setup, at + STEP_WINDOW)) for at, size in steps]
        found["latency"] = loop_latency(reference, runs)
        reference = codes_on_copy(probe(), setup, steps[-1][0] + STEP_WINDOW)
        runs = [(at, codes_on_copy(probe((at, size)), setup, at + STEP_WINDOW)) for at, size in steps]
        found["latency_copy"] = loop_latency(reference, runs)
    except FigureError as error:
        raise CaseFailure(str(error)) from error
    passed = found["latency"] == found["latency_copy"]
    return {**found, "passed": passed,
            "reason": "" if passed else "the behavioural copy's loop latency differs from the RTL's"}


async def slew_case(harness, params, case):
    """Steps a cycle with every vote early, and with every vote late, at the gains the training
    wrote, with the integral free and then held by a data threshold margin; the slower direction."""
    gain = (case.get("earlier") or {}).get("loop_gain")
    if gain is None:
        raise CaseFailure(f"no loop gains read back after {case['gains_from']}")
    result = {"loop_gain": gain}
    for name, held in (("slew", False), ("slew_held", True)):
        rates = []
        for direction in (1, -1):
            stub = OneSided(direction)
            setup = [(LOOP_GAIN, gain)] + ([(MARGIN, 1)] if held else []) + [(CTRL, LOOP_EN | INT_EN)]
            await codes_on_rtl(harness, stub, setup, 0)
            begin = len(stub.codes)
            await harness.wait(SLEW_SETTLE + SLEW_CYCLES)
            try:
                rates.append(direction * slew(stub.codes[begin:], SLEW_SETTLE))
            except FigureError as error:
                raise CaseFailure(str(error)) from error
        result[name] = round(min(rates), 4)
    return {**result, "passed": True, "reason": ""}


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
    await FallingEdge(dut.clk_div4)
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


KINDS = {"lock": lock_case, "held": held_case, "dark": dark_case, "rail": rail_case, "train": train_case,
         "swapped": swapped_case, "latency": latency_case, "slew": slew_case}


@cocotb.test()
async def cases(dut):
    options = load_options("cases")
    harness = Harness(dut)
    await harness.start()
    outcomes = []
    for case in options["cases"]:
        begin = harness.cycle
        if "gains_from" in case:
            case = {**case, "earlier": next((outcome for outcome in outcomes
                                             if outcome["name"] == case["gains_from"]), None)}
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
