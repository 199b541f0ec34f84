import heapq
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import Event, FallingEdge

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from lane import interpolator  # noqa: E402

PERIOD_NS = 4

CTRL = 0x00
STATUS = 0x01
PI_CODE = 0x02
FFE = 0x03
OFFSET = {"de": 0x04, "do": 0x05, "ee": 0x06, "eo": 0x07}
LOOP_GAIN = 0x08
TIMEOUT = 0x09
ERRORS = 0x0A
BITS_LO = 0x0B
BITS_HI = 0x0C
ONES = 0x0D
ONES_SEL = 0x0E
FREQ = 0x0F
MARGIN = 0x10
LOCK_MARGIN = 0x11

LOOP_EN = 1 << 0
INT_EN = 1 << 1
CHECK_EN = 1 << 2
START = 1 << 3
SEQ_TRIM = 1 << 4
SEQ_LOCK = 2 << 4
PI_OVERRIDE = 1 << 6

LOCKED = 1 << 0
TIMED_OUT = 1 << 1
PRBS_SYNC = 1 << 2
BUSY = 1 << 3
TRIM_RAIL = 1 << 4
TRACKING = 1 << 5

SLICERS = ["de", "do", "ee", "eo"]


def interpolator_word(code):
    levels = interpolator("p", code)
    thermometer = sum(levels[f"p_th{unit}"] << unit for unit in range(16))
    quadrant = levels["p_quad0"] | (levels["p_quad1"] << 1)
    return thermometer | (quadrant << 16)


# keyed by the 18 bits {quad, th} of one interpolator; at codes 0, 16, 32 and 48 one pair is empty and
# the quadrant lines may still hold the quadrant below for a cycle, which gives the same phase
INTERPOLATOR_CODES = {interpolator_word(code): code for code in range(64)}
for boundary in range(0, 64, 16):
    below = (boundary // 16 - 1) % 4
    INTERPOLATOR_CODES[(interpolator_word(boundary) & 0xFFFF) | ((below ^ (below >> 1)) << 16)] = boundary


def signed7(value):
    return value - 128 if value & 0x40 else value


def decode_codes(vector):
    """Interpolator, FFE and offset codes from the bench's 71-bit output vector."""
    data_code = INTERPOLATOR_CODES.get(vector & 0x3FFFF)
    edge_code = INTERPOLATOR_CODES.get((vector >> 18) & 0x3FFFF)
    if data_code is None or edge_code is None:
        raise ValueError(f"interpolator pattern is not a legal code: {vector & ((1 << 36) - 1):#011x}")
    tap = (vector >> 36) & 0xF
    dly = (vector >> 40) & 0x7
    off = {name: signed7((vector >> (43 + 7 * index)) & 0x7F) for index, name in enumerate(SLICERS)}
    return data_code, edge_code, tap, dly, off


class LinkError(RuntimeError):
    pass


class LinkView:
    """A link seen through a bench's own wrapper, with the light passed through."""

    def __init__(self, link):
        self.link = link

    @property
    def light(self):
        return self.link.light

    @light.setter
    def light(self, value):
        self.link.light = value


class Harness:
    """Clock, reset, register hooks and the link model served once a cycle."""

    def __init__(self, dut, link=None):
        self.dut = dut
        self.link = link
        self.cycle = 0
        self.history = None
        self.failure = None
        self._waiters = []
        self._order = 0
        self._running = False

    # clock and reset
    async def start(self):
        # the clock toggles in the simulator's C layer, not in a Python task every half period
        Clock(self.dut.clk_div4, PERIOD_NS, unit="ns", impl="gpi").start()
        self.dut.rst_n.value = 0
        self.dut.samples.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        self.dut.we.value = 0
        self.dut.re.value = 0
        await FallingEdge(self.dut.clk_div4)
        if not self._running:
            self._running = True
            cocotb.start_soon(self._serve())

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        self.dut.we.value = 0
        self.dut.re.value = 0
        await self.wait(cycles)
        self.dut.rst_n.value = 1
        await self.wait(4)

    # register hooks
    async def wait(self, cycles):
        event = Event()
        self._order += 1
        heapq.heappush(self._waiters, (self.cycle + max(int(cycles), 1), self._order, event))
        await event.wait()
        if self.failure is not None:
            raise self.failure

    async def write(self, addr, value):
        await self.wait(1)
        self.dut.addr.value = addr
        self.dut.wdata.value = value & 0xFFFF
        self.dut.we.value = 1
        await self.wait(1)
        self.dut.we.value = 0

    async def read(self, addr):
        await self.wait(1)
        self.dut.addr.value = addr
        self.dut.re.value = 1
        await self.wait(1)
        self.dut.re.value = 0
        await self.wait(1)
        return self.dut.rdata.value.to_unsigned()

    async def read_bits(self):
        low = await self.read(BITS_LO)
        return low | (await self.read(BITS_HI)) << 16

    # per-cycle service on the falling edge, where d and e launch in the chip
    async def _serve(self):
        dut = self.dut
        falling = FallingEdge(dut.clk_div4)
        codes = dut.codes
        samples = dut.samples
        waiters = self._waiters
        last_vector = None
        decoded = None
        while True:
            await falling
            self.cycle += 1
            link = self.link
            if link is not None and self.failure is None:
                try:
                    vector = codes.value.to_unsigned()
                    if vector != last_vector:
                        decoded = decode_codes(vector)
                        last_vector = vector
                    data, edges = link.cycle(*decoded)
                    # d and e only feed the sample registers, so an immediate write is seen at the
                    # same rising edge as a deposit and saves the simulator a read-write callback
                    samples.value = Immediate(data | (edges << 8))
                    if self.history is not None:
                        self.history.append(decoded[0])
                except Exception as error:  # noqa: BLE001
                    self.failure = LinkError(f"cycle {self.cycle}: {error}")
                    self.failure.__cause__ = error
            while waiters and (waiters[0][0] <= self.cycle or self.failure is not None):
                heapq.heappop(waiters)[2].set()

    # sequences that training and the benches share
    async def wait_idle(self, poll=64, limit=1 << 20):
        waited = 0
        while True:
            status = await self.read(STATUS)
            if not status & BUSY:
                return status
            if waited > limit:
                raise TimeoutError("sequence still busy")
            await self.wait(poll)
            waited += poll

    async def trim(self, slicer):
        await self.write(ONES_SEL, SLICERS.index(slicer))
        await self.write(CTRL, START | SEQ_TRIM)
        await self.wait(4)
        status = await self.wait_idle()
        code = signed7((await self.read(OFFSET[slicer])) & 0x7F)
        return code, bool(status & TRIM_RAIL)

    async def trim_all(self, taps, dly):
        """Trim every slicer at each tap code; returns {tap: {slicer: code}} and the slicers that railed."""
        found = {}
        railed = []
        for tap in taps:
            await self.write(FFE, tap | (dly << 4))
            found[tap] = {}
            for slicer in SLICERS:
                code, rail = await self.trim(slicer)
                found[tap][slicer] = code
                if rail:
                    railed.append(f"{slicer}@{tap}")
        return found, railed

    async def set_codes(self, tap, dly, offsets):
        await self.write(FFE, tap | (dly << 4))
        for slicer in SLICERS:
            await self.write(OFFSET[slicer], offsets[slicer] & 0x7F)

    async def lock(self, control=CHECK_EN):
        """Run the lock sequence; returns STATUS at its end and the cycles it took."""
        begin = self.cycle
        await self.write(CTRL, control | START | SEQ_LOCK)
        await self.wait(4)
        status = await self.wait_idle(poll=16)
        return status, self.cycle - begin

    async def check(self, cycles):
        """Clear the checker, run, and return (errors, bits)."""
        await self.write(ERRORS, 0)
        await self.wait(cycles)
        errors = await self.read(ERRORS)
        return errors, await self.read_bits()


def interpolate_trim(found, tap):
    """Offset codes for a tap code, linear between the codes trimmed at the lowest and highest taps."""
    taps = sorted(found)
    if len(taps) == 1:
        return dict(found[taps[0]])
    low, high = taps[0], taps[-1]
    weight = (tap - low) / (high - low)
    return {slicer: math.floor(found[low][slicer] + weight * (found[high][slicer] - found[low][slicer]) + 0.5)
            for slicer in SLICERS}


# options in, results out, both as JSON files named by the runner
def load_options(testcase):
    with open(os.environ["RTL_OPTIONS"]) as handle:
        options = json.load(handle)
    return {"params": options["params"], **options["tests"][testcase]}


def save_result(testcase, result):
    with open(Path(os.environ["RTL_RESULTS"]) / f"{testcase}.result.json", "w") as handle:
        json.dump(result, handle, indent=1)


def make_link(params_path, **settings):
    from model.link import Link, LinkParams

    return Link(LinkParams.load(params_path), **settings)
