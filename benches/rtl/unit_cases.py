import sys

import cocotb

from harness import (CHECK_EN, CTRL, ERRORS, FREQ, INT_EN, LOOP_EN, MARGIN, OFFSET, ONES, ONES_SEL, PI_CODE,
                     PI_OVERRIDE, PRBS_SYNC, ROOT, SLICERS, STATUS, Harness, save_result)

sys.path.insert(0, str(ROOT / "benches"))
from lanemeas import prbs7  # noqa: E402

PATTERN = [int(bit) for bit in prbs7(127)]


class Words:
    """Stands in for the link: serves fixed words, then holds the last one."""

    def __init__(self, words):
        self.words = list(words)
        self.index = 0

    def cycle(self, *codes):
        word = self.words[min(self.index, len(self.words) - 1)]
        self.index += 1
        return word

    def done(self):
        return self.index >= len(self.words)


def pack(bits):
    return sum(bit << n for n, bit in enumerate(bits))


def prbs_words(cycles, flips=()):
    bits = [PATTERN[n % 127] for n in range(8 * cycles)]
    for index in flips:
        bits[index] ^= 1
    return [(pack(bits[8 * n: 8 * n + 8]), 0) for n in range(cycles)]


async def serve(harness, words):
    source = Words(words)
    harness.link = source
    while not source.done():
        await harness.wait(16)
    return source


async def checker_run(harness, words, clear_after):
    """Feed words, clear the counters after clear_after cycles, and read the counters at the end."""
    await harness.reset()
    await harness.write(CTRL, CHECK_EN)
    source = Words(words)
    harness.link = source
    await harness.wait(clear_after)
    await harness.write(ERRORS, 0)
    sync_seen = 0
    while source.index < len(words) - 16:
        sync_seen |= await harness.read(STATUS) & PRBS_SYNC
    # counting stops while the words still run, so the held last word is never counted, and the last
    # counts leave the checker's pipeline before the read
    await harness.write(CTRL, 0)
    await harness.wait(4)
    errors = await harness.read(ERRORS)
    return {"errors": errors, "bits": await harness.read_bits(), "sync_seen": bool(sync_seen)}


async def checker_cases(harness):
    results = {}
    cycles = 400
    results["clean"] = await checker_run(harness, prbs_words(cycles), 40)
    # flipped bits sit in the eighth pattern period, well after the clear
    for name, index in (("flip_single", 40), ("flip_before_run", 126), ("flip_between_zeros", 13)):
        results[name] = await checker_run(harness, prbs_words(cycles, flips=[7 * 127 + index]), 40)
    results["zeros"] = await checker_run(harness, [(0x00, 0)] * cycles, 40)
    results["ones"] = await checker_run(harness, [(0xFF, 0)] * cycles, 40)

    # saturation from values placed just below the top
    await harness.reset()
    await harness.write(CTRL, CHECK_EN)
    harness.link = Words([(0x00, 0)])
    await harness.wait(20)
    checker = harness.dut.dut.prbs_check
    checker.errors.value = 0xFFF0
    # 0xFFFFFFE0 bits, as words with the high part full
    checker.words_high.value = 0xFFFF
    checker.words_low.value = 0x1FFC
    checker.low_full.value = 0
    checker.high_full.value = 1
    await harness.wait(40)
    results["saturated"] = {"errors": await harness.read(ERRORS), "bits": await harness.read_bits()}
    return results


async def ones_cases(harness):
    await harness.reset()
    # odd data bits all set, one even data bit, three even edge bits, no odd edge bit
    harness.link = Words([(0b10101110, 0b00010101)])
    counts = {}
    for slicer in SLICERS:
        await harness.write(ONES_SEL, SLICERS.index(slicer))
        await harness.wait(600)
        counts[slicer] = await harness.read(ONES)
    return counts


async def detector_cases(harness):
    results = {}
    alternating = 0b01010101
    previous = (alternating << 1) & 0xFF
    words = {"early": (alternating, previous), "late": (alternating, alternating)}
    for name, word in words.items():
        for integral in (False, True):
            await harness.reset()
            harness.link = Words([(0x00, 0x00)])
            await harness.write(PI_CODE, 20)
            await harness.write(CTRL, PI_OVERRIDE)
            await harness.wait(4)
            await harness.write(CTRL, LOOP_EN | (INT_EN if integral else 0))
            await serve(harness, [word] * 24 + [(0x00, 0x00)] * 8)
            await harness.write(CTRL, 0)
            freq = await harness.read(FREQ)
            key = f"{name}_{'integral' if integral else 'proportional'}"
            results[key] = {"code": await harness.read(PI_CODE), "freq": freq - 0x10000 if freq & 0x8000 else freq}
    return results


async def margin_cases(harness):
    await harness.reset()
    settings = {"de": 60, "do": -5, "ee": 30, "eo": -30}
    results = {}
    for margin in (10, -10, -60):
        for slicer, code in settings.items():
            await harness.write(OFFSET[slicer], code & 0x7F)
        await harness.write(MARGIN, margin & 0x7F)
        await harness.wait(4)
        vector = harness.dut.codes.value.to_unsigned()
        results[str(margin)] = {slicer: (vector >> (43 + 7 * index)) & 0x7F for index, slicer in enumerate(SLICERS)}
    return results


async def word_cases(harness):
    await harness.reset()
    source = [(0x10 + n, 0) for n in range(1, 13)]
    harness.link = Words(source + [(0x00, 0)])
    words = []
    for _ in range(20):
        await harness.wait(1)
        if harness.dut.word_valid.value == 1:
            words.append(harness.dut.word.value.to_unsigned())
    return words


@cocotb.test()
async def units(dut):
    harness = Harness(dut)
    await harness.start()
    save_result("units", {
        "checker": await checker_cases(harness),
        "ones": await ones_cases(harness),
        "detector": await detector_cases(harness),
        "margin": await margin_cases(harness),
        "words": await word_cases(harness),
    })


@cocotb.test()
async def decoder(dut):
    harness = Harness(dut)
    await harness.start()
    await harness.reset()
    await harness.write(CTRL, PI_OVERRIDE)
    found = []
    for code in range(64):
        await harness.write(PI_CODE, code)
        # the port, the written code, the phase and the stepper each take an edge, a quadrant line one more
        await harness.wait(6)
        vector = harness.dut.codes.value.to_unsigned()
        found.append({"code": code, "pid_th": vector & 0xFFFF, "pid_quad": (vector >> 16) & 3,
                      "pie_th": (vector >> 18) & 0xFFFF, "pie_quad": (vector >> 34) & 3})
    save_result("decoder", {"codes": found})


@cocotb.test()
async def stepper(dut):
    harness = Harness(dut)
    await harness.start()
    await harness.reset()
    await harness.write(CTRL, PI_OVERRIDE)
    vectors = []
    # every quadrant boundary crossed each way, and 63 to 0 both ways
    for target in (40, 8, 33, 60, 2, 62, 17, 15):
        await harness.write(PI_CODE, target)
        for _ in range(48):
            await harness.wait(1)
            vectors.append(harness.dut.codes.value.to_unsigned() & ((1 << 36) - 1))
    save_result("stepper", {"vectors": vectors})
