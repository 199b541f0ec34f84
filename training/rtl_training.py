import sys
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches" / "rtl"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from harness import Harness, LinkView, load_options, make_link, save_result  # noqa: E402
from training.hooks import TrainingError, load_library, train_target  # noqa: E402


def exercise(read, write, wait, set_light):
    """A short register sequence whose reads the behavioural copy must repeat exactly."""
    log = []
    set_light("dc")
    write(0x0E, 1)
    write(0x00, 0x08 | 1 << 4)
    for _ in range(40):
        wait(64)
        log.append(read(0x01))
    log.append(read(0x05))

    set_light("data")
    write(0x03, 8 | 3 << 4)
    write(0x11, 6)
    write(0x00, 0x04 | 0x08 | 2 << 4)
    for _ in range(30):
        wait(37)
        log += [read(0x01), read(0x02), read(0x0F)]
    write(0x0A, 0)
    wait(500)
    log += [read(0x0A), read(0x0B), read(0x0C)]
    write(0x10, 5)
    wait(100)
    write(0x0E, 0)
    wait(600)
    log += [read(0x0D), read(0x00), read(0x08)]
    return log


class Recorder(LinkView):
    def __init__(self, link):
        super().__init__(link)
        self.calls = []

    def cycle(self, data_code, edge_code, tap, dly, off):
        self.calls.append((data_code, edge_code, tap, dly, off["de"], off["do"], off["ee"], off["eo"]))
        return self.link.cycle(data_code, edge_code, tap, dly, off)


async def start_link(dut, link):
    harness = Harness(dut)
    await harness.start()
    await harness.reset()

    # the link's first samples are taken one falling edge before the first hook starts, as the
    # behavioural copy takes them when it is built
    harness.link = link
    await harness.wait(1)
    return harness


@cocotb.test()
async def exercise_logic(dut):
    options = load_options("exercise_logic")
    link = Recorder(make_link(options["params"], seed=options["seed"], light="dc"))
    harness = await start_link(dut, link)
    read, write, wait = resume(harness.read), resume(harness.write), resume(harness.wait)

    def set_light(light):
        link.light = light

    @bridge
    def run():
        return exercise(read, write, wait, set_light)

    log = await run()
    save_result("exercise_logic", {"log": log, "calls": link.calls})


async def train_harness(harness, link, library):
    """The C training through the harness's register hooks; returns its result, with the error
    and what there is of the result where it stopped."""
    read, write, wait = resume(harness.read), resume(harness.write), resume(harness.wait)

    def set_light(light):
        link.light = light

    @bridge
    def run():
        return train_target(read, write, wait, set_light, library)

    try:
        return await run()
    except TrainingError as error:
        return {**(error.result or {}), "error": str(error)}


@cocotb.test()
async def train(dut):
    options = load_options("train")
    library = load_library()
    link = make_link(options["params"], seed=options["seed"], light="dc", **options.get("link", {}))

    harness = await start_link(dut, link)
    start = harness.cycle
    result = await train_harness(harness, link, library)
    result["cycles"] = harness.cycle - start
    result["slips"] = link.slips
    save_result("train", result)
