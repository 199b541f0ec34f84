import argparse
import dataclasses
import math
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .clock import ClockError, measure_clock
from .link import DELAYS, DATA_START, SLICERS, TAPS, UI, LinkParams, ParamsError, lane

ROOT = Path(__file__).resolve().parent.parent
PARTS = ["optical", "package"]

# ac and composition grid, 62.5 MHz bins of a 16 ns window at 2 ps; every pulse has settled by TAIL
FREQ_STEP = 62.5e6
FREQ_POINTS = 320
GRID = 2e-12
FFT_POINTS = 8000
TAIL = 8e-9

# noise grid, three whole decades up to the top of the ac grid; the spectra are smooth enough that
# ten points a decade moved the rms by 2 %
NOISE_START = 20e6
NOISE_POINTS = 5

# stored pulses, and the slots of the check transient
PULSE = 10e-9
STORE_STEP = 10e-12
SLOT = 10e-9
SLOTS = {"victim_high": DATA_START, "victim_low": DATA_START + SLOT,
         "ag1": DATA_START + 2 * SLOT, "ag2": DATA_START + 3 * SLOT}
TSTOP = DATA_START + 4 * SLOT

# codes of the neighbours in the first measurement, before training has chosen the codes that the
# lane runs them on, and of the direct check of the composition; the delay code at which the tap
# codes are read
CHECK_TAP, CHECK_DLY = 12, 3
SWEEP_DLY = 3
TAP_BITS = [1, 2, 4, 8]

# slicer threshold search at code 0 and both ends of the offset dac; the first step is 160 mV and
# each later one is SEARCH_RATIO of the one before
SLICER_CODES = [0, 63, -64]
SEARCH_FIRST = 0.16
SEARCH_RATIO = 0.65
SEARCH_PERIODS = 24
SLICER_SOURCE_OHM = 470

# stated terms that no block run gives
SLICER_NOISE_MV = 1.0
JITTER_PS = 1.5

MEAN = (lane.EMF_ZERO + lane.EMF_ONE) / 2
SWING = (lane.EMF_ONE - lane.EMF_ZERO) / 2


class MeasurementError(RuntimeError):
    pass


# The slicer's set-reset output stage and keepers hang on latp and latn, never on the clock pin or the
# inputs, and hold still while the clock is held low, so the path decks leave them out of the slicers
# that load the FFE. The clock sweep keeps its slicers whole.
OUTPUT_STAGE = ("xsp", "xsn", "xrp", "xrn", "xip", "xin", "xjp", "xjn", "xqu", "xqd", "xbu", "xbd",
                "xkqp", "xkqn", "xkbp", "xkbn", "cwsp", "cwsn", "cwspb", "cwsnb", "cwq", "cwqb")


def slicer_load(netlist):
    """The slicer cell less its output stage, as subcircuit slicer_load with the slicer's ports."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error}") from error
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "slicer"]]
    if len(starts) != 1:
        raise MeasurementError(f"{netlist}: {len(starts)} definitions of the slicer")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise MeasurementError(f"{netlist}: the slicer has no .ends")
    body, dropped, skipping = [], set(), False
    for line in lines[start + 1:end]:
        if line.startswith("+"):
            if not skipping:
                body.append(line)
            continue
        name = line.split()[0].lower() if line.strip() and not line.startswith("*") else ""
        skipping = name in OUTPUT_STAGE
        if skipping:
            dropped.add(name)
        else:
            body.append(line)
    if dropped != set(OUTPUT_STAGE):
        raise MeasurementError(f"the slicer's output stage is not as expected, missing {sorted(set(OUTPUT_STAGE) - dropped)}")
    header = lines[start].split()
    header[1] = "slicer_load"
    return [" ".join(header), *body, ".ends"]


def bus(name, value, width):
    return [f"{name}{bit}" for bit in range(width)], [(value >> bit) & 1 for bit in range(width)]


def pulse_pwl(launch, level):
    # one bit away from the mean, edges as the lane's source makes them
    points = [(0.0, MEAN), (launch, MEAN), (launch + lane.EDGE, level),
              (launch + UI, level), (launch + UI + lane.EDGE, MEAN)]
    return " ".join(f"{time * 1e12:.1f}p {value:.4f}" for time, value in points)


def includes(header, netlist, parents):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / (parent + '.sp')}" for parent in parents]
    return lines


def code_sources(tap, dly):
    lines = []
    for prefix, value, width in (("tap", tap, 4), ("dly", dly, 3)):
        names, bits = bus(prefix, value, width)
        lines += [f"v{name} {name} vss dc {{{bit}*vdd}}" for name, bit in zip(names, bits)]
    return lines


def alter_codes(tap, dly, vdd):
    lines = []
    for prefix, value, width in (("tap", tap, 4), ("dly", dly, 3)):
        names, bits = bus(prefix, value, width)
        lines += [f"alter v{name} dc = {bit * vdd}" for name, bit in zip(names, bits)]
    return lines


def neighbour_codes(tap, dly):
    codes = (tap, dly)
    if not all(isinstance(code, (int, np.integer)) and not isinstance(code, bool) for code in codes):
        raise MeasurementError(f"neighbour codes {codes} are not integers")
    if not (0 <= tap < TAPS and 0 <= dly < DELAYS):
        raise MeasurementError(f"neighbour codes tap {tap}, dly {dly} outside 0..{TAPS - 1} and 0..{DELAYS - 1}")
    return int(tap), int(dly)


def path_netlist(header, netlist, vdd, corner, title, light=None, neighbours=(CHECK_TAP, CHECK_DLY)):
    """Channel, package and the three channels' front ends and FFEs; the victim's four slicers, clocks
    held low, load its FFE, and the neighbours' FFEs carry the given (tap, dly) codes and the lane's
    load estimate.

    With its clock held low a slicer's output stage holds still, so the slicers are placed without
    it (slicer_load). This moved the victim's transfers by 2e-6 and the crosstalk by 2e-4 at tt.
    """
    light = light or {"vic": "", "ag1": "", "ag2": ""}
    tap, dly = neighbour_codes(*neighbours)
    text = [f"boulder-rx link model terms, {title} at {corner}"]
    text += includes(header, netlist, ["frontend", "ffe"])
    text += slicer_load(netlist)
    text += [f".include {ROOT / 'benches' / 'parts' / (part + '.sp')}" for part in PARTS]

    text.append("* light at the mean, ac on the victim")
    for channel in ["vic", "ag1", "ag2"]:
        ac = 1 if channel == "vic" else 0
        text.append(f"vemf_{channel} emf_{channel} 0 dc {MEAN} ac {ac} {light[channel]}".rstrip())
    text += lane.package(vdd)

    text.append("* victim codes, moved by alter")
    text += code_sources(0, SWEEP_DLY)

    text.append("* victim")
    text.append("xbias ibias_vic vbn vbn_ffe vcm_ffe vdd_vic vss bias")
    text.append("xfe pad_vic tia_main tia_rep vdd_vic vss frontend")
    text.append("xffe tia_rep tia_main ffe_p ffe_n tap0 tap1 tap2 tap3 dly0 dly1 dly2 vbn_ffe vcm_ffe vdd_vic vss ffe")
    for slicer in SLICERS:
        offsets = " ".join(["vss"] * 7)
        text.append(f"xsl_{slicer} ffe_p ffe_n vss q_{slicer} qb_{slicer} {offsets} vbn vdd_vic vss slicer_load")
    text.append("xdecap vdd_vic vss decap")

    text.append(f"* neighbours at tap {tap}, dly {dly}")
    rails = ["vdd_ag" if bit else "vss" for bit in bus("tap", tap, 4)[1] + bus("dly", dly, 3)[1]]
    for channel in ["ag1", "ag2"]:
        text.append(f"x{channel}_bias ibias_{channel} {channel}_vbn {channel}_vbnffe {channel}_vcm vdd_ag vss bias")
        text.append(f"x{channel}_fe pad_{channel} {channel}_tp {channel}_tn vdd_ag vss frontend")
        # the tia inverts, so the replica drives the positive ffe input, as in rx_slice
        text.append(f"x{channel}_ffe {channel}_tn {channel}_tp {channel}_op {channel}_on {' '.join(rails)} "
                    f"{channel}_vbnffe {channel}_vcm vdd_ag vss ffe")
        text.append(f"c{channel}_lp {channel}_op vss 40f")
        text.append(f"c{channel}_ln {channel}_on vss 40f")
        text.append(f"x{channel}_decap vdd_ag vss decap")
    return text


OUT = "v(ffe_p)-v(ffe_n)"
GRID_AC = f"lin {FREQ_POINTS} {FREQ_STEP:g} {FREQ_POINTS * FREQ_STEP:g}"
INTO = "v(tia_rep)-v(tia_main)"


def write_transfer(name):
    # response per volt of emf at the slicer input and at the FFE input, real and imaginary parts
    return [f"let out = {OUT}", f"let into = {INTO}", "let out_re = real(out)", "let out_im = imag(out)",
            "let in_re = real(into)", "let in_im = imag(into)", f"wrdata {name} out_re out_im in_re in_im",
            "destroy all"]


def crosstalk_runs(vdd):
    # each neighbour's light to the victim, victim at tap 0; the victim's ac source is put back after
    control = alter_codes(0, SWEEP_DLY, vdd)
    for channel in ["ag1", "ag2"]:
        control += ["alter @vemf_vic[acmag] = 0", "alter @vemf_ag1[acmag] = 0", "alter @vemf_ag2[acmag] = 0",
                    f"alter @vemf_{channel}[acmag] = 1", f"ac {GRID_AC}"] + write_transfer(f"ac_{channel}.txt")
    return control + ["alter @vemf_ag2[acmag] = 0", "alter @vemf_vic[acmag] = 1"]


LARGE_BITS = 72
LARGE_FROM = 12e-9
LARGE_STEP = 5e-12
# a 15 ps limit left the fitted gain, post-tap scale and delay ratio within 0.05 % of a 10 ps one
# at a third of the cost; at 20 ps the delay ratio moved by one step of the fit's search
LARGE_MAX_STEP = 15e-12


def path_deck(header, netlist, vdd, corner):
    """Small-signal terms of the victim and the neighbours' crosstalk, then the lane's PRBS7 through
    the victim at the top tap code, in one session."""
    bits = lane.lanemeas.prbs7(LARGE_BITS)
    light = {"vic": f"pwl({lane.emf_pwl(bits, 0.0)})", "ag1": "", "ag2": ""}
    text = path_netlist(header, netlist, vdd, corner, "path", light)
    # the first direct newton attempt never converges on this deck and costs a third of every
    # operating point, so each one starts with gmin stepping
    control = [".control", "set num_threads=1", "option noopiter", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7"]

    control.append("* offsets and common mode at the lowest and highest tap codes, light at the mean")
    for tap in (0, TAPS - 1):
        control += alter_codes(tap, SWEEP_DLY, vdd)
        control += ["op", f"let offset = {OUT}", "let common = (v(ffe_p)+v(ffe_n))/2",
                    f"echo offset_tap{tap} = $&offset", f"echo common_tap{tap} = $&common", "destroy all"]

    control.append("* victim light to the slicer input, tap 0 and the top tap code at every delay code")
    for tap, dly in [(0, SWEEP_DLY)] + [(TAPS - 1, dly) for dly in range(DELAYS)]:
        control += alter_codes(tap, dly, vdd)
        control += [f"ac {GRID_AC}"] + write_transfer(f"ac_tap{tap}_dly{dly}.txt")

    control.append("* single post-tap bits, lowest bin only; the dac is binary, so the other codes add up")
    for tap in TAP_BITS:
        control += alter_codes(tap, SWEEP_DLY, vdd)
        control += [f"ac lin 1 {FREQ_STEP:g} {FREQ_STEP:g}"] + write_transfer(f"ac_tap{tap}_low.txt")

    control.append("* each neighbour's light to the victim, victim at tap 0")
    control += crosstalk_runs(vdd)

    control.append("* noise at the FFE input and at the slicer input, lowest and highest tap codes, no klu")
    noise_grid = f"dec {NOISE_POINTS} {NOISE_START:g} {1.005 * FREQ_POINTS * FREQ_STEP:g}"
    control += [f"noise v(tia_rep,tia_main) vemf_vic {noise_grid}", "setplot previous",
                "wrdata noise_in.txt onoise_spectrum", "destroy all"]
    for tap in (0, TAPS - 1):
        control += alter_codes(tap, SWEEP_DLY, vdd)
        control += [f"noise v(ffe_p,ffe_n) vemf_vic {noise_grid}", "setplot previous",
                    f"wrdata noise_tap{tap}.txt onoise_spectrum", "destroy all"]

    # the victim's source holds the mean in the runs above and plays the PRBS in the transient, which
    # alone runs on KLU
    control.append("* large signal, top tap code")
    tstop = lane.DATA_START + LARGE_BITS * lane.UI
    control += ["option klu", *alter_codes(TAPS - 1, SWEEP_DLY, vdd), "save v(ffe_p) v(ffe_n)",
                f"tran 5p {tstop * 1e9:.3f}n 0 {LARGE_MAX_STEP * 1e12:.0f}p", "wrdata large.txt v(ffe_p) v(ffe_n)",
                ".endc", ".end"]
    return "\n".join(text + control) + "\n", tstop


def neighbour_deck(header, netlist, vdd, corner, tap, dly):
    """The crosstalk runs of the path deck alone, with the neighbours' FFEs at tap and dly."""
    text = path_netlist(header, netlist, vdd, corner, f"crosstalk, neighbours at tap {tap} dly {dly}",
                        neighbours=(tap, dly))
    control = [".control", "set num_threads=1", "option noopiter", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=7", "* each neighbour's light to the victim, victim at tap 0"]
    control += crosstalk_runs(vdd) + [".endc", ".end"]
    return "\n".join(text + control) + "\n"


def check_deck(header, netlist, vdd, corner, tap, dly):
    """Isolated bits of each channel in their own slots, for the direct check of the composition."""
    light = {"vic": f"pwl({pulse_pwl(SLOTS['victim_high'], lane.EMF_ONE)} "
                    f"{pulse_pwl(SLOTS['victim_low'], lane.EMF_ZERO).split(' ', 2)[2]})",
             "ag1": f"pwl({pulse_pwl(SLOTS['ag1'], lane.EMF_ONE)})",
             "ag2": f"pwl({pulse_pwl(SLOTS['ag2'], lane.EMF_ONE)})"}
    text = path_netlist(header, netlist, vdd, corner, "composition check", light)
    probes = "v(tia_rep) v(tia_main) v(ffe_p) v(ffe_n)"
    # a 5 ps step limit made every point take about 20 newton iterations while the package rang
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "option klu", *alter_codes(tap, dly, vdd), f"save {probes}", f"tran 5p {TSTOP * 1e9:.3f}n 0 10p",
               f"wrdata pulses.txt {probes}", ".endc", ".end"]
    return "\n".join(text + control) + "\n"


def large_signal_scale(params, time, out, tstop):
    """Main gain, post-tap scale and post-tap delay ratio that fit the transient.

    The AC runs give the small-signal terms. At the lane's swing the delay chain can limit, so its
    stages switch in a time other than their small-signal group delay and carry less gain: the
    post-tap pulse of a PRBS arrives earlier or later and smaller. Both are fitted by least squares
    over a search of the post-tap pulse's time shift, and the shift is returned as a share of the
    chain's delay.
    """
    from .link import Pulses, Sampler

    if time[-1] < 0.999 * tstop:
        raise MeasurementError("the large-signal transient stopped early")
    instants = np.arange(LARGE_FROM, tstop - 0.2e-9, LARGE_STEP)
    sampler = Sampler(Pulses(params), neighbours=False)
    sampler.modulate(0, True)
    bins = sampler.bins(instants, lane.DATA_START)
    # tap code 0 carries no post-tap current, so its composition is the main path alone
    main = sampler.general(bins, 0, SWEEP_DLY)[0]
    post = main - sampler.general(bins, TAPS - 1, SWEEP_DLY)[0]
    measured = np.interp(instants, time, out)
    delay = params.figures[f"post_delay_ps_dly{SWEEP_DLY}"] * 1e-12

    best = None
    for shift in np.arange(-0.5 * delay, 0.3 * delay, LARGE_STEP):
        design = np.column_stack([main, -np.interp(instants - shift, instants, post), np.ones_like(main)])
        fit, *_ = np.linalg.lstsq(design, measured, rcond=None)
        residual = float(np.std(measured - design @ fit))
        if best is None or residual < best[0]:
            best = (residual, shift, fit[0], fit[1])
    residual, shift, gain, scale = best
    ratio = 1 + shift / delay
    if not (0.8 < gain < 1.2 and 0.5 < scale < 1.2 and 0.55 < ratio < 1.25):
        raise MeasurementError(f"large-signal fit out of range: main {gain:.3f}, post {scale:.3f}, "
                               f"delay ratio {ratio:.3f}")
    return float(gain), float(scale), float(ratio), residual


def shifted(pulses_mv, shift, dt):
    # a negative shift moves the pulse earlier; beyond the stored window it is zero
    grid = np.arange(pulses_mv.shape[-1]) * dt
    flat = pulses_mv.reshape(-1, pulses_mv.shape[-1])
    return np.array([np.interp(grid - shift, grid, row, left=0.0, right=0.0) for row in flat]).reshape(pulses_mv.shape)


def slicer_deck(header, netlist, vdd, corner, common):
    """In-circuit search for the threshold of one slicer per characterisation code.

    A bench integrator moves each slicer's differential input against its last decision by a
    step that shrinks by SEARCH_RATIO every clock period, so the input settles on the threshold
    within SEARCH_PERIODS decisions. The ratio leaves room to undo a wrong early step.
    """
    text = [f"boulder-rx link model terms, slicer thresholds at {corner}"]
    text += includes(header, netlist, [])
    text += [f"vsup vdd 0 {vdd}", "iref 0 ibias 20u", "xbias ibias vbn vbn_ffe vcm_ffe vdd 0 bias"]
    text.append("* clock through a cmos inverter for each slicer, rising near 0.33 ns + k ns")
    text.append(f"vck ckin 0 pulse({vdd} 0 0.3n 50p 50p 450p 1n)")
    tau = -1e-9 / math.log(SEARCH_RATIO)
    rate = SEARCH_FIRST / 1e-9
    for index, code in enumerate(SLICER_CODES):
        text.append(f"* code {code}")
        text.append(f"xckp{index} clk{index} ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                    "ad=0.58 as=0.58 pd=4.58 ps=4.58")
        text.append(f"xckn{index} clk{index} ckin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                    "ad=0.29 as=0.29 pd=2.58 ps=2.58")
        text.append(f"cwck{index} clk{index} 0 4f")
        text.append(f"bsearch{index} 0 search{index} i = -{rate:g}*exp(-time/{tau:g})"
                    f"*(v(q{index})-v(qb{index}))/{vdd}")
        text.append(f"csearch{index} search{index} 0 1")
        text.append(f"binp{index} inps{index} 0 v = {common} + v(search{index})/2")
        text.append(f"binn{index} inns{index} 0 v = {common} - v(search{index})/2")
        text.append(f"rinp{index} inps{index} inp{index} {SLICER_SOURCE_OHM}")
        text.append(f"rinn{index} inns{index} inn{index} {SLICER_SOURCE_OHM}")
        bits = [(code & 0x7F) >> bit & 1 for bit in range(7)]
        rails = " ".join("vdd" if bit else "0" for bit in bits)
        text.append(f"xsl{index} inp{index} inn{index} clk{index} q{index} qb{index} {rails} vbn vdd 0 slicer")
        text.append(f"cq{index} q{index} 0 3f")
        text.append(f"cqb{index} qb{index} 0 3f")
        text.append(f".ic v(search{index})=0 v(q{index})=0")

    probes = " ".join(f"v(search{index})" for index in range(len(SLICER_CODES)))
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"save {probes}", f"tran 10p {SEARCH_PERIODS}n 0 20p", f"wrdata search.txt {probes}",
               ".endc", ".end"]
    return "\n".join(text + control) + "\n"


def read_table(path, names):
    # wrdata with wr_singlescale and wr_vecnames: the scale, then one column a vector
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if header[1:] != names or rows.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: expected the scale and {names}, got {header}")
    if rows.shape[0] == 0 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: no rows, or values that are not numbers")
    return rows


def read_transfer(folder, name, points=FREQ_POINTS):
    rows = read_table(Path(folder) / name, ["out_re", "out_im", "in_re", "in_im"])
    if rows.shape[0] != points:
        raise MeasurementError(f"{name}: {rows.shape[0]} frequencies, expected {points}")
    expected = FREQ_STEP * np.arange(1, points + 1)
    if not np.allclose(rows[:, 0], expected, rtol=1e-6):
        raise MeasurementError(f"{name}: frequencies off the composition grid")
    return rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def read_figures(log, names):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"unreadable figure: {line.strip()}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"figures missing from the log: {', '.join(missing)}")
    return figures


def emf_spectrum():
    # one bit 200 mV of emf above the mean (200 uA of photocurrent), with the lane's edges
    time = np.arange(FFT_POINTS) * GRID
    bit = np.interp(time, [0, lane.EDGE, UI, UI + lane.EDGE], [0, SWING, SWING, 0], right=0.0)
    return np.fft.rfft(bit)


def coupling_corner(transfer, spectrum=None):
    """Sum of the AC coupling corners in Hz, from the ramp that the droop leaves in the window.

    Once the bit has passed, the DC-coupled response is flat, so the corner is the one whose
    correction takes the slope out of the tail.
    """
    bare = response(transfer, spectrum, level=False)
    unit = response(transfer, spectrum, 1e6, level=False) - bare
    time = np.arange(FFT_POINTS) * GRID
    tail = time > TAIL
    slope = np.polyfit(time[tail], bare[tail], 1)[0] / np.polyfit(time[tail], unit[tail], 1)[0]
    return -slope * 1e6


def response(transfer, spectrum=None, corner=0.0, level=True):
    """Time response on the composition grid to one bit of light, for a transfer given on the ac grid.

    The bins above the ac grid are left empty. The AC coupling (corner in Hz) is taken out, because
    its droop lasts far longer than the window and would wrap round into it as a ramp, and the
    response is then levelled on its tail, where a DC-coupled path has settled.
    """
    spectrum = emf_spectrum() if spectrum is None else spectrum
    frequency = FREQ_STEP * np.arange(1, FREQ_POINTS + 1)
    bins = np.zeros(FFT_POINTS // 2 + 1, dtype=complex)
    bins[1:FREQ_POINTS + 1] = np.asarray(transfer) * (1 - 1j * corner / frequency)
    wave = np.fft.irfft(spectrum * bins, FFT_POINTS)
    if level:
        wave -= wave[int(TAIL / GRID):].mean()
    return wave


def stored(wave):
    step = int(round(STORE_STEP / GRID))
    return wave[::step][:int(round(PULSE / STORE_STEP))] * 1e3


def lowest_bin_gain(transfer):
    # signed gain at the lowest bin; the phase there is a few degrees at most
    value = transfer[0] if np.ndim(transfer) else transfer
    return float(np.abs(value) * np.sign(np.real(value)))


def run_deck(folder, name, text):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"ngspice could not start: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice can run on after an error in the control block, and may print it on a progress line
    if run.returncode != 0 or re.search(r"error", log, re.IGNORECASE):
        raise MeasurementError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def temperature(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{header}: no .temp line")
    return float(match.group(1))


def alpha_g(folder, main_low):
    # the post-tap pair subtracts, so alpha*G is one less the gain ratio against tap 0
    singles = {}
    for tap in TAP_BITS:
        out, _ = read_transfer(folder, f"ac_tap{tap}_low.txt", points=1)
        singles[tap] = lowest_bin_gain(1 - out / main_low)
    values = np.array([sum(singles[bit] for bit in TAP_BITS if code & bit) for code in range(TAPS)])
    return values


def noise_table(folder, main, top, into, weights):
    """RMS noise at the slicer input for every tap and delay code, in mV."""
    spectra = {}
    for name in ["noise_in", "noise_tap0", f"noise_tap{TAPS - 1}"]:
        rows = read_table(Path(folder) / f"{name}.txt", ["onoise_spectrum"])
        spectra[name] = rows[:, 1] ** 2
    frequency = rows[:, 0]
    if len(frequency) < 3 * NOISE_POINTS or frequency[-1] < 0.99 * FREQ_POINTS * FREQ_STEP:
        raise MeasurementError("the noise grid does not reach the top of the ac grid")
    grid = FREQ_STEP * np.arange(1, FREQ_POINTS + 1)

    def on_noise_grid(transfer):
        return np.interp(frequency, grid, np.abs(transfer) ** 2)

    ffe_main = on_noise_grid(main / into)
    ffe_top = {dly: on_noise_grid(top[dly] / into) for dly in range(DELAYS)}
    source = spectra["noise_in"]
    # the FFE's own noise at the two measured tap codes, interpolated in alpha*G between them
    own_main = np.clip(spectra["noise_tap0"] - source * ffe_main, 0, None)
    own_top = np.clip(spectra[f"noise_tap{TAPS - 1}"] - source * ffe_top[SWEEP_DLY], 0, None)
    table = np.zeros((TAPS, DELAYS))
    for tap in range(TAPS):
        weight = weights[tap]
        own = own_main + weight * (own_top - own_main)
        for dly in range(DELAYS):
            transfer = (1 - weight) * main + weight * top[dly]
            density = source * on_noise_grid(transfer / into) + own
            table[tap, dly] = math.sqrt(np.trapezoid(density, frequency)) * 1e3
    return table


def slicer_terms(folder, common_periods=5):
    names = [f"v(search{index})" for index in range(len(SLICER_CODES))]
    rows = read_table(Path(folder) / "search.txt", names)
    time = rows[:, 0]
    if time[-1] < 0.999 * SEARCH_PERIODS * 1e-9:
        raise MeasurementError("the slicer search stopped early")
    settled = time > (SEARCH_PERIODS - common_periods) * 1e-9
    thresholds = rows[settled, 1:].mean(axis=0) * 1e3
    spread = np.ptp(rows[settled, 1:], axis=0) * 1e3
    if np.any(spread > 0.5):
        raise MeasurementError(f"the slicer search did not settle: {spread} mV over its last periods")
    found = dict(zip(SLICER_CODES, thresholds))
    lsb = (found[63] - found[-64]) / 127
    if lsb <= 0:
        raise MeasurementError("a positive offset code must raise the slicer's threshold")
    return found[0], lsb, found


def victim_terms(folder):
    """The victim's transfers at tap 0 and at the top tap code, and its pulses before the large-signal fit."""
    main, into = read_transfer(folder, f"ac_tap0_dly{SWEEP_DLY}.txt")
    top = {dly: read_transfer(folder, f"ac_tap{TAPS - 1}_dly{dly}.txt")[0] for dly in range(DELAYS)}
    if lowest_bin_gain(main) <= 0:
        raise MeasurementError("light above the mean must raise ffe_p against ffe_n")
    measured_top = lowest_bin_gain(1 - top[SWEEP_DLY] / main)
    if abs(measured_top) < 0.01:
        raise MeasurementError("the top tap code leaves no post tap to compose")

    spectrum = emf_spectrum()
    corner = coupling_corner(main, spectrum)
    if not 0 < corner < 0.1 * FREQ_STEP:
        raise MeasurementError(f"AC coupling corner of {corner / 1e6:.2f} MHz is not plausible")
    victim_main = response(main, spectrum, corner)
    victim_post = [response(main - top[dly], spectrum, corner) / measured_top for dly in range(DELAYS)]
    peak = int(np.argmax(victim_main))
    delays = [round(float(np.argmax(victim_post[dly]) - peak) * GRID * 1e12, 1) for dly in range(DELAYS)]
    return {"main": main, "into": into, "top": top, "alpha_g_top": measured_top, "spectrum": spectrum,
            "corner": corner, "main_wave": victim_main, "post_waves": victim_post, "peak": peak,
            "post_delay_ps": delays}


def crosstalk_terms(folder, victim):
    """Each neighbour's pulse at the victim's slicer input, main path and post tap at every delay code,
    from the coupled transfers in folder."""
    main, top, into = victim["main"], victim["top"], victim["into"]
    spectrum, corner = victim["spectrum"], victim["corner"]
    crosstalk_main, crosstalk_post = [], []
    for channel in ["ag1", "ag2"]:
        _, coupled = read_transfer(folder, f"ac_{channel}.txt")
        crosstalk_main.append(stored(response(coupled * main / into, spectrum, corner)))
        crosstalk_post.append([stored(response(coupled * (main - top[dly]) / into, spectrum, corner))
                               / victim["alpha_g_top"] for dly in range(DELAYS)])
    return np.array(crosstalk_main), np.array(crosstalk_post)


def crosstalk_peak_mv(crosstalk_main):
    return round(float(np.abs(crosstalk_main).max()), 4)


def path_terms(folder, log):
    """Pulses, alpha*G, noise and levels from the path deck's output in folder."""
    levels = read_figures(log, [f"{kind}_tap{tap}" for kind in ("offset", "common") for tap in (0, TAPS - 1)])
    victim = victim_terms(folder)
    main, top, into = victim["main"], victim["top"], victim["into"]
    measured_top = victim["alpha_g_top"]

    gains = alpha_g(folder, main[0])
    if abs(gains[-1]) < 0.01:
        raise MeasurementError("the top tap code leaves no post tap to compose")
    crosstalk_main, crosstalk_post = crosstalk_terms(folder, victim)
    # alpha*G of the single bits is scaled so that the top code lands on the measured one
    sum_error = gains[-1] / measured_top - 1
    gains = gains * (measured_top / gains[-1])
    noise = noise_table(folder, main, top, into, gains / gains[-1])

    victim_main, peak = victim["main_wave"], victim["peak"]
    figures = {
        "main_peak_mv": round(float(victim_main[peak]) * 1e3, 3),
        "main_peak_ps": round(peak * GRID * 1e12, 1),
        "alpha_g_top": round(float(measured_top), 4),
        "alpha_g_bits_sum_error": round(float(sum_error), 4),
        "ac_coupling_mhz": round(float(victim["corner"]) / 1e6, 3),
        "crosstalk_peak_mv": crosstalk_peak_mv(crosstalk_main),
        "noise_tap0_mv": round(float(noise[0, SWEEP_DLY]), 4),
        "noise_top_mv": round(float(noise[-1, SWEEP_DLY]), 4),
    }
    for dly in range(DELAYS):
        figures[f"post_delay_ps_dly{dly}"] = victim["post_delay_ps"][dly]
    return {"main_mv": stored(victim_main), "post_mv": [stored(wave) for wave in victim["post_waves"]],
            "alpha_g": gains, "crosstalk_main_mv": crosstalk_main, "crosstalk_post_mv": crosstalk_post,
            "noise_mv": noise, "offset_mv": [levels["offset_tap0"] * 1e3, levels[f"offset_tap{TAPS - 1}"] * 1e3],
            "common": (levels["common_tap0"] + levels[f"common_tap{TAPS - 1}"]) / 2, "figures": figures}


def link_params(path, slicer, clock, corner, temperature_c, vdd):
    threshold, lsb, found = slicer
    period_ps = round(lane.CLOCK * 1e12, 6)
    clock_ps = {name: np.round(np.asarray(clock[name], dtype=float) * 1e12, 5) % period_ps for name in SLICERS}
    figures = dict(path["figures"], slicer_lsb_mv=round(float(lsb), 4), ffe_common_v=round(float(path["common"]), 4),
                   slicer_threshold_mv=round(float(threshold), 3), slicer_reach_high_mv=round(float(found[63]), 3),
                   slicer_reach_low_mv=round(float(found[-64]), 3))
    if "aperture_s" in clock:
        figures["clock_aperture_ps"] = round(float(clock["aperture_s"]) * 1e12, 2)
    if "aperture_common_v" in clock:
        figures["clock_aperture_common_v"] = round(float(clock["aperture_common_v"]), 4)
    return LinkParams(
        corner=corner, temperature_c=temperature_c, vdd=float(vdd), generated_by="", dt_ps=STORE_STEP * 1e12,
        main_mv=path["main_mv"], post_mv=path["post_mv"], alpha_g=path["alpha_g"],
        crosstalk_main_mv=path["crosstalk_main_mv"], crosstalk_post_mv=path["crosstalk_post_mv"],
        offset_mv={name: path["offset_mv"] for name in SLICERS},
        threshold_mv={name: threshold for name in SLICERS},
        dac_weight_mv={name: [lsb * 2 ** bit for bit in range(6)] + [-64 * lsb] for name in SLICERS},
        noise_mv=path["noise_mv"], clock_ps=clock_ps, slicer_noise_mv=SLICER_NOISE_MV, jitter_ps=JITTER_PS,
        coupling_hz=path["figures"]["ac_coupling_mhz"] * 1e6, figures=figures)


def measure(header, netlist, folder, vdd, corner, clock=None):
    """Block terms of the link model at one corner, from decks run in folder."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    text, tstop = path_deck(header, netlist, vdd, corner)
    log, cpu["path"] = run_deck(folder, "path", text)
    path = path_terms(folder, log)
    path["figures"].update(neighbour_tap=CHECK_TAP, neighbour_dly=CHECK_DLY)

    # the slicer and clock runs hold the slicer inputs at the FFE output's common mode
    common = round(path["common"], 4)
    _, cpu["slicer"] = run_deck(folder, "slicer", slicer_deck(header, netlist, vdd, corner, common))
    slicer = slicer_terms(folder)
    if clock is None:
        clock = measure_clock(str(header), str(netlist), str(folder / "clock"), vdd, common)
    params = link_params(path, slicer, clock, corner, temperature(header), vdd)

    # the small-signal terms scaled to the lane's swing
    rows = read_table(folder / "large.txt", ["v(ffe_p)", "v(ffe_n)"])
    gain, scale, ratio, residual = large_signal_scale(params, rows[:, 0], rows[:, 1] - rows[:, 2], tstop)
    dt = params.dt_ps * 1e-12
    delays = [params.figures[f"post_delay_ps_dly{dly}"] for dly in range(DELAYS)]
    for dly in range(DELAYS):
        params.post_mv[dly] = shifted(params.post_mv[dly], -(1 - ratio) * delays[dly] * 1e-12, dt)
        params.figures[f"post_delay_ps_dly{dly}"] = round(delays[dly] * ratio, 1)
    params.main_mv = params.main_mv * gain
    params.post_mv = params.post_mv * gain
    params.crosstalk_main_mv, params.crosstalk_post_mv = at_swing(
        params.crosstalk_main_mv, params.crosstalk_post_mv, delays, gain, ratio, dt)
    params.alpha_g = params.alpha_g * scale / gain
    params.figures.update(large_main_gain=round(gain, 4), large_post_scale=round(scale, 4),
                          large_delay_ratio=round(ratio, 4), large_fit_residual_mv=round(residual * 1e3, 3),
                          alpha_g_top=round(float(params.alpha_g[-1]), 4))
    params.figures["cpu_s"] = {name: round(value, 1) for name, value in cpu.items()}
    return params


def at_swing(crosstalk_main, crosstalk_post, delays_ps, gain, ratio, dt):
    # the crosstalk passes the victim's FFE, so it takes the victim's large-signal gain and post-tap shift
    post = np.array(crosstalk_post, dtype=float)
    for dly in range(DELAYS):
        post[:, dly] = shifted(post[:, dly], -(1 - ratio) * delays_ps[dly] * 1e-12, dt)
    return np.asarray(crosstalk_main, dtype=float) * gain, post * gain


def neighbour_crosstalk(params, header, netlist, folder, vdd, corner, tap, dly):
    """Parameters whose crosstalk terms come from both neighbours' FFEs at tap and dly.

    folder is the one in which measure() made params; its victim transfers are reused, so only the
    two crosstalk runs are repeated.
    """
    tap, dly = neighbour_codes(tap, dly)
    figures = dict(params.figures)
    if (figures.get("neighbour_tap"), figures.get("neighbour_dly")) == (tap, dly):
        return dataclasses.replace(params, figures=figures)
    missing = [name for name in ("large_main_gain", "large_delay_ratio") if name not in figures]
    if missing:
        raise MeasurementError(f"the parameters carry no {', '.join(missing)}, so they are not measure()'s")
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    gain, ratio = figures["large_main_gain"], figures["large_delay_ratio"]

    # the victim's own terms are taken from folder only if they are the ones params holds
    victim = victim_terms(folder)
    drift = np.abs(stored(victim["main_wave"]) * gain - params.main_mv).max()
    if drift > 1e-3 * np.abs(params.main_mv).max():
        raise MeasurementError(f"the victim transfers in {folder} differ from the parameters' by {drift:.3f} mV")

    run = folder / f"neighbours_tap{tap}_dly{dly}"
    run.mkdir(exist_ok=True)
    _, cpu = run_deck(run, "neighbours", neighbour_deck(header, netlist, vdd, corner, tap, dly))
    crosstalk_main, crosstalk_post = crosstalk_terms(run, victim)
    figures.update(neighbour_tap=tap, neighbour_dly=dly, crosstalk_peak_mv=crosstalk_peak_mv(crosstalk_main),
                   cpu_s=dict(figures.get("cpu_s", {}), neighbours=round(cpu, 1)))
    crosstalk_main, crosstalk_post = at_swing(crosstalk_main, crosstalk_post, victim["post_delay_ps"], gain,
                                              ratio, params.dt_ps * 1e-12)
    return dataclasses.replace(params, crosstalk_main_mv=crosstalk_main, crosstalk_post_mv=crosstalk_post,
                               figures=figures)


def composition_check(header, netlist, folder, vdd, corner, params, tap=CHECK_TAP, dly=CHECK_DLY):
    """Direct transient of isolated bits at one code against the composed pulses; errors in mV."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _, cpu = run_deck(folder, "check", check_deck(header, netlist, vdd, corner, tap, dly))
    rows = read_table(folder / "pulses.txt", ["v(tia_rep)", "v(tia_main)", "v(ffe_p)", "v(ffe_n)"])
    time, out = rows[:, 0], rows[:, 3] - rows[:, 4]
    if time[-1] < 0.999 * TSTOP:
        raise MeasurementError("the check transient stopped early")
    grid = np.arange(int(round(PULSE / STORE_STEP))) * STORE_STEP

    def slot(name):
        launch = SLOTS[name]
        return np.interp(launch + grid, time, out) - np.interp(launch - 20e-12, time, out)

    # the stored pulses hold no droop; the model adds it as one high-pass pole, and so does this check
    pole = 2 * np.pi * params.figures["ac_coupling_mhz"] * 1e6 * STORE_STEP

    def drooped(wave):
        droop = np.zeros_like(wave)
        for index in range(1, len(wave)):
            droop[index] = droop[index - 1] * (1 - pole) - pole * wave[index - 1]
        return wave + droop

    direct = (slot("victim_high") - slot("victim_low")) / 2 * 1e3
    bare = params.main_mv - params.alpha_g[tap] * params.post_mv[dly]
    composed = drooped(bare)
    result = {"cpu_s": round(cpu, 1), "peak_direct_mv": round(float(direct.max()), 3),
              "peak_composed_mv": round(float(composed.max()), 3),
              "error_max_mv": round(float(np.abs(direct - composed).max()), 3),
              "error_rms_mv": round(float(np.sqrt(np.mean((direct - composed) ** 2))), 3),
              "asymmetry_mv": round(float(np.abs(slot("victim_high") + slot("victim_low")).max() * 1e3 / 2), 3),
              "droop_mv": round(float(composed[-1] - bare[-1]), 3)}
    for index, name in enumerate(["ag1", "ag2"]):
        crosstalk = slot(name) * 1e3
        model = drooped(params.crosstalk_main_mv[index] - params.alpha_g[tap] * params.crosstalk_post_mv[index][dly])
        result[f"{name}_peak_direct_mv"] = round(float(np.abs(crosstalk).max()), 3)
        result[f"{name}_peak_composed_mv"] = round(float(np.abs(model).max()), 3)
        result[f"{name}_error_max_mv"] = round(float(np.abs(crosstalk - model).max()), 3)
    return result, direct, composed


def flat_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, dict):
            yield from flat_figures(value, f"{prefix}{name}_")
        else:
            yield f"{prefix}{name}", value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="block terms of the link model at one corner")
    parser.add_argument("--standalone-tt", action="store_true",
                        help="typical corner from the kit's combined library, outside sign-off")
    parser.add_argument("--write", type=Path, help="parameter file to write")
    parser.add_argument("--check", action="store_true",
                        help="also run the direct transient that checks the composition")
    parser.add_argument("--codes", type=int, nargs=3, default=[CHECK_TAP, CHECK_DLY, 5],
                        metavar=("TAP", "DLY", "PI"), help="codes at which the model's eye is printed")
    args = parser.parse_args()
    if args.standalone_tt:
        lane.standalone(ROOT / "build" / "model_tt")
    env = lane.environment()
    folder = Path(env["SIGNOFF_DIR"])
    start = cpu_seconds()
    try:
        params = measure(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "terms", float(env["SIGNOFF_VDD"]),
                         env["SIGNOFF_CORNER"])
    except (MeasurementError, ParamsError, ClockError) as error:
        raise SystemExit(f"model.measure: {error}")
    params.figures["cpu_s"]["measure"] = round(cpu_seconds() - start, 1)
    command = "python -m model.measure" + (" --standalone-tt" if args.standalone_tt else "")
    params.generated_by = command + (f" --write {args.write}" if args.write else "")
    params.save(args.write or folder / "link_params.json")

    from .eye import eye, worst_skew
    tap, dly, code = args.codes
    skew = worst_skew(params, tap, dly, code)
    opening = eye(params, tap, dly, code, skew)
    for name, value in flat_figures(params.figures):
        print(f"{name} = {value}")
    print(f"worst_skew_first_ps = {skew[0]:.0f}")
    print(f"worst_skew_second_ps = {skew[1]:.0f}")
    for name, value in opening.items():
        print(f"model_eye_{name} = {value:.3f}")
    if args.check:
        try:
            result, _, _ = composition_check(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "check",
                                             float(env["SIGNOFF_VDD"]), env["SIGNOFF_CORNER"], params)
        except MeasurementError as error:
            raise SystemExit(f"model.measure: {error}")
        for name, value in result.items():
            print(f"check_{name} = {value}")


if __name__ == "__main__":
    main()
