import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lanemeas  # noqa: E402

PERIOD = lane.CLOCK
CODES = 64
EDGE_OFFSET = 16
SLICERS = ("de", "do", "ee", "eo")
CLOCK_OF = {"de": "ckd", "do": "ckdb", "ee": "cke", "eo": "ckeb"}
SOURCE = "cki_p_src"

# code sweep: start-up, then one code a dwell. A code reaches the clock pins a few hundred ps
# after its change, so each window reads the one rising edge from SETTLED to DWELL + SETTLED
# after its own change.
START = 8e-9
DWELL = 2e-9
SETTLED = 1.05e-9
LEAD = 0.3e-9
SWEEP_STOP = START + CODES * DWELL + 0.1e-9
CODE_EDGE = 20e-12
MAX_STEP = 20e-12

# slicer inputs: the FFE output's resistance and a held difference, about the common mode that the
# caller measured on the FFE output at the same corner
SOURCE_OHM = 470
HELD = 0.1

# aperture: a step of STEP differential, bisected between APERTURE_EARLY before and
# APERTURE_LATE after the clock pin's crossing in the cycle after DECISION
STEP = 0.1
STEP_EDGE = 10e-12
PROBE_STEP = 1.2e-9
DECISION = 2.3e-9
DECIDED = 0.7e-9
APERTURE_EARLY = 100e-12
APERTURE_LATE = 150e-12
APERTURE_STEPS = 9
APERTURE_MAX_STEP = 10e-12


class ClockError(RuntimeError):
    pass


def includes(header, netlist, parents):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / (parent + '.sp')}" for parent in parents]
    return lines


def slicer_common(common, vdd):
    # the aperture moves by 1 to 3 ps for every 100 mV of input common mode, so no default is taken
    if common is None:
        raise ClockError("no common mode for the slicer inputs")
    try:
        value = float(common)
    except (TypeError, ValueError) as error:
        raise ClockError(f"slicer common mode {common!r} is not a number") from error
    if not (np.isfinite(value) and STEP / 2 < value < vdd - STEP / 2):
        raise ClockError(f"slicer common mode {value} V leaves the step outside the {vdd} V rails")
    return value


def code_pwl(levels, vdd):
    points = [(0.0, levels[0])]
    for window in range(1, len(levels)):
        if levels[window] != levels[window - 1]:
            change = START + window * DWELL
            points += [(change, levels[window - 1]), (change + CODE_EDGE, levels[window])]
    return " ".join(f"{time * 1e12:.1f}p {level * vdd:.3f}" for time, level in points)


def code_lines():
    # window w carries data code w and edge code w + 16, as the logic drives them
    lines = {}
    for window in range(CODES):
        levels = lane.interpolator("pid", window)
        levels.update(lane.interpolator("pie", window + EDGE_OFFSET))
        for name, level in levels.items():
            lines.setdefault(name, []).append(level)
    return lines


def sweep_deck(header, netlist, vdd, common):
    common = slicer_common(common, vdd)
    tstop = SWEEP_STOP
    lines = code_lines()
    text = ["boulder-rx clock phase of every interpolator code, clocking parent loaded as in the lane"]
    text += includes(header, netlist, ["clocking"])
    text += [f"vsup vdd 0 {vdd}", "iref vdd vbn 20u",
             "xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"]

    text.append("* quadrature clocks as the lane makes them")
    text.append(lane.clock_source("cki_p", "cki_p", 0, False))
    text.append(lane.clock_source("cki_n", "cki_n", 0, True))
    text.append(lane.clock_source("ckq_p", "ckq_p", 90, False))
    text.append(lane.clock_source("ckq_n", "ckq_n", 90, True))

    text.append("* interpolator codes")
    for name, levels in lines.items():
        text.append(f"v{name} {name} 0 pwl({code_pwl(levels, vdd)})")
    ports = ([f"pid_th{unit}" for unit in range(16)] + ["pid_quad0", "pid_quad1"]
             + [f"pie_th{unit}" for unit in range(16)] + ["pie_quad0", "pie_quad1"])
    text.append("xclk cki_p cki_n ckq_p ckq_n " + " ".join(ports) + " ckd ckdb cke ckeb vbn vdd 0 clocking")

    text.append("* slicers with their inputs held, and the demultiplexer's clock inverters")
    # whole slicers: without their set-reset output stage, which hangs on the latch nodes and not
    # on the clock pin, the sweep took 30 % less CPU but its clock times moved by up to 0.4 ps at
    # the quadrant changes, which turned the trained tap code at ff from 10 to 11
    text.append(f"vinp inp_src 0 {common + HELD / 2:.4f}")
    text.append(f"vinn inn_src 0 {common - HELD / 2:.4f}")
    text.append(f"rinp inp_src inp {SOURCE_OHM}")
    text.append(f"rinn inn_src inn {SOURCE_OHM}")
    for name in SLICERS:
        text.append(f"xsl_{name} inp inn {CLOCK_OF[name]} q_{name} qb_{name} 0 0 0 0 0 0 0 vbn vdd 0 slicer")
    text.append("xdmx_ckd ckdb ckdl vdd 0 ckinv")
    text.append("xdmx_ckdb ckd ckdbl vdd 0 ckinv")

    probes = [f"v({SOURCE})"] + [f"v({CLOCK_OF[name]})" for name in SLICERS]
    # KLU gives every code's edge time to the written digits at tt in 14 % less CPU
    text += [".control", "set num_threads=1", "option noinit klu", f"save {' '.join(probes)}",
             f"tran 2p {tstop * 1e9:.3f}n 0 {MAX_STEP * 1e12:.0f}p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"wrdata clock_sweep.txt {' '.join(probes)}", "rusage all", ".endc", ".end"]
    return "\n".join(text) + "\n", probes, tstop


def aperture_deck(header, netlist, vdd, common):
    """One cml2cmos loaded like ckd and ckdb, a rising step on the ck slicer and a falling one on the ckb
    slicer, both steps about the given input common mode."""
    common = slicer_common(common, vdd)
    low, high = round(common - STEP / 2, 4), round(common + STEP / 2, 4)
    edge = STEP_EDGE
    text = ["boulder-rx slicer aperture behind the clock converter"]
    text += includes(header, netlist, [])
    text += [f"vsup vdd 0 {vdd}", "iref vdd vbn 20u",
             "xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    text.append("* converter inputs shaped like the ckamp output, 200 ohm each side")
    text.append("vap ap_src 0 pulse(1.3 1.72 0.25n 250p 250p 250p 1n)")
    text.append("van an_src 0 pulse(1.72 1.3 0.25n 250p 250p 250p 1n)")
    text.append("rap ap_src ap 200")
    text.append("ran an_src an 200")
    text.append("xcv ap an ck ckb vdd 0 cml2cmos")
    text.append("xinv_ck ck ckl vdd 0 ckinv")
    text.append("xinv_ckb ckb ckbl vdd 0 ckinv")
    text.append("* steps, moved by the control loop")
    for name, start, end in (("r", low, high), ("f", high, low)):
        text.append(f"vp{name} p{name}_src 0 pulse({start} {end} {PROBE_STEP} {edge} 10p 5n 10n)")
        text.append(f"vn{name} n{name}_src 0 pulse({end} {start} {PROBE_STEP} {edge} 10p 5n 10n)")
        text.append(f"rp{name} p{name}_src p{name} {SOURCE_OHM}")
        text.append(f"rn{name} n{name}_src n{name} {SOURCE_OHM}")
    text.append("xsl_r pr nr ck q_r qb_r 0 0 0 0 0 0 0 vbn vdd 0 slicer")
    text.append("xsl_f pf nf ckb q_f qb_f 0 0 0 0 0 0 0 vbn vdd 0 slicer")

    # KLU leaves the printed apertures unchanged at tt in 18 % less CPU. The first run finds the
    # decision cycle's clock crossings and the delay from a step's source to the slicer pins;
    # both steps are then bisected, each against its own clock. Values are carried across
    # destroy in shell variables, because vectors of a run's plot go with it.
    half = vdd / 2
    control = [".control", "set num_threads=1", "option noinit klu",
               "save v(ck) v(ckb) v(q_r) v(qb_r) v(q_f) v(qb_f) v(pr) v(nr) v(pf) v(nf)",
               f"tran 2p {DECISION + 2 * PERIOD:.4e} 0 {APERTURE_MAX_STEP:.4e}",
               f"meas tran crossr when v(ck)={half} rise=1 td={DECISION:.4e}",
               "meas tran crossf when v(ckb)=" + f"{half} rise=1 td=" + "{crossr}",
               "meas tran pinr when v(pr)=v(nr) cross=1",
               "meas tran pinf when v(pf)=v(nf) cross=1",
               "let value = crossr", "set cross_r = \"$&value\"",
               "let value = crossf", "set cross_f = \"$&value\"",
               f"let value = pinr - {PROBE_STEP + edge / 2:.4e}", "set delay_r = \"$&value\"",
               f"let value = pinf - {PROBE_STEP + edge / 2:.4e}", "set delay_f = \"$&value\"",
               "echo clock_r = $cross_r", "echo clock_f = $cross_f",
               "echo pin_delay_r = $delay_r", "echo pin_delay_f = $delay_f",
               "destroy all",
               "let cr = $cross_r", "let cf = $cross_f", "let delayr = $delay_r", "let delayf = $delay_f",
               f"let lor = cr - {APERTURE_EARLY:.4e}", f"let hir = cr + {APERTURE_LATE:.4e}",
               f"let lof = cf - {APERTURE_EARLY:.4e}", f"let hif = cf + {APERTURE_LATE:.4e}",
               f"let readr = cr + {DECIDED:.4e}", f"let readf = cf + {DECIDED:.4e}",
               f"let stop = readf + {2 * APERTURE_MAX_STEP:.4e}",
               "let mr = 0", "let mf = 0", "let tr = 0", "let tf = 0", "let qr = 0", "let qf = 0",
               "let qrp = 0", "let qrn = 0", "let qfp = 0", "let qfn = 0",
               "let step = 0",
               f"while step < {APERTURE_STEPS}",
               "  let mr = (lor + hir)/2",
               "  let mf = (lof + hif)/2",
               f"  let tr = mr - delayr - {edge / 2:.4e}",
               f"  let tf = mf - delayf - {edge / 2:.4e}",
               f"  alter @vpr[pulse] = [ {low} {high} $&tr {edge} 1e-11 5e-9 1e-8 ]",
               f"  alter @vnr[pulse] = [ {high} {low} $&tr {edge} 1e-11 5e-9 1e-8 ]",
               f"  alter @vpf[pulse] = [ {high} {low} $&tf {edge} 1e-11 5e-9 1e-8 ]",
               f"  alter @vnf[pulse] = [ {low} {high} $&tf {edge} 1e-11 5e-9 1e-8 ]",
               f"  tran 2p $&stop 0 {APERTURE_MAX_STEP:.4e}",
               "  meas tran qrp find v(q_r) at=$&readr",
               "  meas tran qrn find v(qb_r) at=$&readr",
               "  meas tran qfp find v(q_f) at=$&readf",
               "  meas tran qfn find v(qb_f) at=$&readf",
               "  let qr = qrp - qrn",
               "  let qf = qfp - qfn",
               "  if qr gt 0",
               "    let lor = mr",
               "  else",
               "    let hir = mr",
               "  end",
               "  if qf lt 0",
               "    let lof = mf",
               "  else",
               "    let hif = mf",
               "  end",
               "  destroy all",
               "  let step = step + 1",
               "end",
               "let ar = (lor + hir)/2 - cr", "let af = (lof + hif)/2 - cf",
               "echo aperture_r = $&ar", "echo aperture_f = $&af",
               ".endc", ".end"]
    return "\n".join(text + control) + "\n"


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise ClockError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return log


def echoed(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().startswith(f"{name} =")]
    if len(values) != 1:
        raise ClockError(f"{name}: {len(values)} values in the log")
    try:
        value = float(values[0])
    except ValueError as error:
        raise ClockError(f"{name}: not a number: {values[0].strip()}") from error
    if not np.isfinite(value):
        raise ClockError(f"{name}: not finite")
    return value


def aperture(log):
    """Mean of the rising-step and falling-step decision instants after the clock pin's crossing."""
    # a failed measure keeps its old value, so the bisection would go on with a stale decision
    failed = [line.strip() for line in log.splitlines() if "failed" in line or line.startswith("Error")]
    if failed:
        raise ClockError(f"aperture run: {failed[0]}")
    rising, falling = echoed(log, "aperture_r"), echoed(log, "aperture_f")
    # a bisection that ran into an end of its bracket found no decision inside it
    for value in (rising, falling):
        if not -APERTURE_EARLY + 2e-12 < value < APERTURE_LATE - 2e-12:
            raise ClockError(f"aperture {value * 1e12:.1f} ps lies at the end of its bracket")
    return (rising + falling) / 2, rising, falling


def read_sweep(path, probes):
    try:
        return lanemeas.read_wrdata(path, probes)
    except lanemeas.MeasurementError as error:
        raise ClockError(str(error)) from error


def clock_edges(time, waves, vdd, tstop):
    """Rising crossing of each slicer clock in every code window, after the source's first rising edge."""
    if time[-1] < tstop - 0.1 * DWELL:
        raise ClockError(f"the sweep stopped at {time[-1] * 1e9:.2f} ns of {tstop * 1e9:.2f} ns")
    source = waves[f"v({SOURCE})"]
    source_edges = lanemeas.crossings(time, source, 0.5 * (source.min() + source.max()), 1)
    if len(source_edges) < 2:
        raise ClockError("the cki_p source has no rising edges")
    origin = source_edges[0]

    result = {}
    for slicer in SLICERS:
        rises = lanemeas.crossings(time, waves[f"v({CLOCK_OF[slicer]})"], vdd / 2, 1)
        edges = np.zeros(CODES)
        for window in range(CODES):
            change = START + window * DWELL
            # the last edge before the next code can arrive is the most settled one; an edge that
            # sits at the start of a fixed one-period window can be counted twice as it drifts
            found = rises[(rises > change + SETTLED - LEAD) & (rises <= change + DWELL + SETTLED - PERIOD)]
            if not 1 <= len(found) <= 2:
                raise ClockError(f"{CLOCK_OF[slicer]} has {len(found)} rising edges in code window {window}")
            code = window if slicer in ("de", "do") else (window + EDGE_OFFSET) % CODES
            edges[code] = (found[-1] - origin) % PERIOD
        result[slicer] = edges
    return result


def decision_times(edges, offset):
    return {slicer: (edges[slicer] + offset) % PERIOD for slicer in SLICERS}


def summary(times):
    """Worst duty cycle (do against de) and worst data-to-edge spacing over the data codes."""
    missing = set(SLICERS) - set(times)
    if missing:
        raise ClockError(f"no times for {', '.join(sorted(missing))}")
    for slicer in SLICERS:
        if np.shape(times[slicer]) != (CODES,):
            raise ClockError(f"{slicer}: {np.shape(times[slicer])} times, expected {CODES}")
    data = np.arange(CODES)
    edge = (data + EDGE_OFFSET) % CODES
    duty = 100 * ((times["do"] - times["de"]) % PERIOD) / PERIOD
    spacing = 360 * ((times["ee"][edge] - times["de"][data]) % PERIOD) / PERIOD
    worst_duty = duty[np.argmax(np.abs(duty - 50))]
    worst_spacing = spacing[np.argmax(np.abs(spacing - 90))]
    return {"duty_pct": float(worst_duty), "data_edge_deg": float(worst_spacing)}


def measure_clock(header, netlist, folder, vdd, common):
    """Source-to-decision time of each slicer for each interpolator code, in seconds modulo 1 ns, with
    the slicer inputs at the common mode given in volts.

    de and do are indexed by the data interpolator's code, ee and eo by the edge interpolator's.
    """
    common = slicer_common(common, vdd)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise ClockError(f"missing {path}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    text, probes, tstop = sweep_deck(header, netlist, vdd, common)
    run_deck(folder, "clock_sweep", text)
    time, waves = read_sweep(folder / "clock_sweep.txt", probes)
    edges = clock_edges(time, waves, vdd, tstop)

    log = run_deck(folder, "clock_aperture", aperture_deck(header, netlist, vdd, common))
    offset, rising, falling = aperture(log)
    times = decision_times(edges, offset)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    record = summary(times)
    print(f"clock_aperture_ps = {offset * 1e12:.2f}")
    print(f"clock_aperture_rise_ps = {rising * 1e12:.2f}")
    print(f"clock_aperture_fall_ps = {falling * 1e12:.2f}")
    print(f"clock_aperture_common_v = {common:.4f}")
    print(f"clock_delay_ps = {times['de'][0] * 1e12:.1f}")
    print(f"clock_duty_pct = {record['duty_pct']:.2f}")
    print(f"clock_data_edge_deg = {record['data_edge_deg']:.2f}")
    print(f"clock_cpu_s = {cpu:.1f}")
    times["aperture_s"] = offset
    times["aperture_common_v"] = common
    return times
