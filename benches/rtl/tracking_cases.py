import cocotb

from harness import LOCKED, Harness, load_options, make_link, save_result
from logic_cases import dither


@cocotb.test()
async def tracking(dut):
    options = load_options("tracking")
    codes = options["codes"]
    harness = Harness(dut)
    await harness.start()
    runs = []
    for ppm in options["ppm"]:
        link = make_link(options["params"], seed=options["seed"], ppm=ppm, start_ps=options["start_ps"],
                         light="data")
        harness.link = link
        await harness.reset()
        await harness.set_codes(codes["tap"], codes["dly"], codes["offset"])
        status, lock_cycles = await harness.lock()
        run = {"ppm": ppm, "locked": bool(status & LOCKED), "lock_cycles": lock_cycles}
        if run["locked"]:
            slips_at_lock = link.slips
            bits_at_lock = link.bits
            harness.history = []
            errors, checked = await harness.check(-(-options["bits"] // 8))
            run.update(bits=link.bits - bits_at_lock, checked_bits=checked, errors=errors,
                       slips=link.slips - slips_at_lock, dither_steps=round(dither(harness.history), 2))
            harness.history = None
        runs.append(run)
    save_result("tracking", {"runs": runs})
