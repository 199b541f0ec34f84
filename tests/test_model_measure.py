import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

FREQ = measure.FREQ_STEP * np.arange(1, measure.FREQ_POINTS + 1)
TIME = np.arange(measure.FFT_POINTS) * measure.GRID


def at(wave, time):
    return float(np.interp(time, TIME, wave))


def write_transfer(path, out, into, frequency=FREQ):
    rows = np.column_stack([frequency, np.real(out), np.imag(out), np.real(into), np.imag(into)])
    np.savetxt(path, rows, header="frequency out_re out_im in_re in_im", comments="")


def test_response_scales_and_delays():
    flat = measure.response(np.full(measure.FREQ_POINTS, 2.0))
    assert at(flat, 250e-12) == pytest.approx(0.4, rel=0.01)
    assert at(flat, 1.2e-9) == pytest.approx(0.0, abs=0.004)
    # a positive delay moves the bit later, never earlier
    delayed = measure.response(np.exp(-2j * np.pi * FREQ * 500e-12))
    assert at(delayed, 250e-12) == pytest.approx(0.0, abs=0.006)
    assert at(delayed, 750e-12) == pytest.approx(0.2, rel=0.03)
    assert at(delayed, 1.5e-9) == pytest.approx(0.0, abs=0.006)


def test_response_matches_a_first_order_pole_in_time():
    pole = 1e9
    wave = measure.response(1 / (1 + 1j * FREQ / pole))
    bit = np.interp(TIME, [0, 30e-12, 500e-12, 530e-12], [0, 0.2, 0.2, 0], right=0.0)
    _, expected, _ = signal.lsim(([2 * np.pi * pole], [1, 2 * np.pi * pole]), bit, TIME)
    assert np.abs(wave - expected).max() < 0.01 * expected.max()
    assert np.argmax(wave) == pytest.approx(np.argmax(expected), abs=3)


def test_alpha_g_adds_the_binary_bits(tmp_path):
    main = 2.0 + 0.1j
    singles = {1: 0.04, 2: 0.09, 4: 0.15, 8: 0.33}
    for tap, value in singles.items():
        write_transfer(tmp_path / f"ac_tap{tap}_low.txt", [main * (1 - value)], [1.0], FREQ[:1])
    gains = measure.alpha_g(tmp_path, main)
    assert gains[0] == 0
    assert gains[5] == pytest.approx(0.04 + 0.15, rel=1e-5)
    assert gains[10] == pytest.approx(0.09 + 0.33, rel=1e-5)
    assert gains[15] == pytest.approx(sum(singles.values()), rel=1e-5)


def test_transfer_files_must_hold_every_vector_on_the_grid(tmp_path):
    write_transfer(tmp_path / "good.txt", np.ones(measure.FREQ_POINTS), np.ones(measure.FREQ_POINTS))
    out, into = measure.read_transfer(tmp_path, "good.txt")
    assert out.shape == (measure.FREQ_POINTS,)
    rows = np.column_stack([FREQ, np.ones((measure.FREQ_POINTS, 3))])
    np.savetxt(tmp_path / "short.txt", rows, header="frequency out_re out_im in_re", comments="")
    with pytest.raises(MeasurementError):
        measure.read_transfer(tmp_path, "short.txt")
    write_transfer(tmp_path / "shifted.txt", np.ones(measure.FREQ_POINTS), np.ones(measure.FREQ_POINTS), FREQ * 1.5)
    with pytest.raises(MeasurementError):
        measure.read_transfer(tmp_path, "shifted.txt")
    with pytest.raises(MeasurementError):
        measure.read_transfer(tmp_path, "absent.txt")


def test_figures_must_all_be_in_the_log():
    log = "offset_tap0 = -2.4e-15\ncommon_tap0 = 1.60687\n"
    assert measure.read_figures(log, ["common_tap0"]) == {"common_tap0": 1.60687}
    with pytest.raises(MeasurementError):
        measure.read_figures(log, ["common_tap0", "common_tap15"])
    with pytest.raises(MeasurementError):
        measure.read_figures("common_tap0 = 1.6.0\n", ["common_tap0"])


def write_search(path, values, wobble=0.0):
    time = np.linspace(0, measure.SEARCH_PERIODS * 1e-9, 400)
    rows = [time] + [np.full_like(time, value) + wobble * np.sin(time * 3e9) for value in values]
    names = " ".join(f"v(search{index})" for index in range(len(values)))
    np.savetxt(path / "search.txt", np.column_stack(rows), header=f"time {names}", comments="")


def test_slicer_terms_from_the_search(tmp_path):
    write_search(tmp_path, [0.0015, 0.1905, -0.1905])
    threshold, lsb, _ = measure.slicer_terms(tmp_path)
    assert threshold == pytest.approx(1.5)
    assert lsb == pytest.approx(381 / 127)
    write_search(tmp_path, [0.0015, -0.1905, 0.1905])
    with pytest.raises(MeasurementError):
        measure.slicer_terms(tmp_path)
    write_search(tmp_path, [0.0015, 0.1905, -0.1905], wobble=0.002)
    with pytest.raises(MeasurementError):
        measure.slicer_terms(tmp_path)


def test_noise_table_known_answer(tmp_path):
    frequency = np.logspace(7, np.log10(measure.FREQ_POINTS * measure.FREQ_STEP), 34)
    density, gain, top = 1e-17, 2.0, 0.5
    spectra = {"noise_in": density, "noise_tap0": density * gain ** 2,
               "noise_tap15": density * (gain * (1 - top)) ** 2}
    for name, value in spectra.items():
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([frequency, np.full(34, np.sqrt(value))]),
                   header="frequency onoise_spectrum", comments="")
    into = np.ones(measure.FREQ_POINTS, dtype=complex)
    main = gain * into
    tops = {dly: gain * (1 - top) * into for dly in range(8)}
    weights = np.arange(16) / 15
    table = measure.noise_table(tmp_path, main, tops, into, weights)
    band = frequency[-1] - frequency[0]
    assert table[0, 3] == pytest.approx(np.sqrt(density * band) * gain * 1e3, rel=1e-6)
    assert table[15, 3] == pytest.approx(np.sqrt(density * band) * gain * (1 - top) * 1e3, rel=1e-6)
    assert table[6, 0] == pytest.approx(np.sqrt(density * band) * gain * (1 - top * 6 / 15) * 1e3, rel=1e-6)


def test_a_deck_without_its_vector_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = "\n".join(["vector test", "v1 a 0 dc 1", "r1 a 0 1k", ".control", "op",
                      "wrdata out.txt v(missing)", ".endc", ".end"])
    with pytest.raises(MeasurementError):
        measure.run_deck(tmp_path, "missing", deck)


def test_coupling_corner_comes_out_of_the_tail():
    corner = 4.0e6
    pole = 1 / (1 + 1j * FREQ / 1e9)
    transfer = pole / (1 + corner / (1j * FREQ))
    found = measure.coupling_corner(transfer)
    assert found == pytest.approx(corner, rel=0.05)
    settled = measure.response(pole)
    assert np.abs(measure.response(transfer, corner=found) - settled).max() < 0.01 * settled.max()
    # left in, the droop wraps round the window as a ramp
    assert np.abs(measure.response(transfer) - settled).max() > 0.005 * settled.max()


def test_large_signal_fit_recovers_scale_and_shift():
    from model.link import Pulses, Sampler, synthetic_params
    import lane as lane_bench

    params = synthetic_params()
    delay = 480e-12
    params.figures[f"post_delay_ps_dly{measure.SWEEP_DLY}"] = delay * 1e12
    truth = synthetic_params()
    dt = truth.dt_ps * 1e-12
    truth.post_mv = measure.shifted(truth.post_mv, -0.3 * delay, dt)
    truth.main_mv = truth.main_mv * 1.05
    truth.post_mv = truth.post_mv * 1.05
    truth.alpha_g = truth.alpha_g * 0.85 / 1.05
    tstop = lane_bench.DATA_START + measure.LARGE_BITS * lane_bench.UI
    time = np.arange(0, tstop + 1e-12, 2e-12)
    sampler = Sampler(Pulses(truth), neighbours=False)
    sampler.modulate(0, True)
    out = sampler.general(sampler.bins(time, lane_bench.DATA_START), measure.TAPS - 1, measure.SWEEP_DLY)[0]
    gain, scale, ratio, residual = measure.large_signal_scale(params, time, out, tstop)
    assert gain == pytest.approx(1.05, abs=0.01)
    assert scale == pytest.approx(0.85, abs=0.02)
    assert ratio == pytest.approx(0.7, abs=0.02)
    with pytest.raises(measure.MeasurementError):
        measure.large_signal_scale(params, time[: len(time) // 2], out[: len(time) // 2], tstop)


def test_shifted_moves_a_pulse_earlier():
    pulse = np.zeros(100)
    pulse[40] = 1.0
    early = measure.shifted(pulse[None], -50e-12, 10e-12)[0]
    assert np.argmax(early) == 35
    late = measure.shifted(pulse[None], 30e-12, 10e-12)[0]
    assert np.argmax(late) == 43


def test_path_deck_holds_whole_neighbours_and_ends_with_the_transient():
    netlist = ROOT / "circuits" / "slicer.sp"
    text, tstop = measure.path_deck("header.spice", netlist, 1.8, "tt")
    for channel in ["ag1", "ag2"]:
        assert f"x{channel}_ffe {channel}_tn {channel}_tp" in text
        assert f"alter @vemf_{channel}[acmag] = 1" in text
    assert "iffe_" not in text
    assert text.count(" slicer_load\n") == 4 and ".subckt slicer_load " in text
    # the transient, the only klu run, comes after every small-signal run
    assert text.index("option klu") > text.rindex("noise v(ffe_p,ffe_n)")
    assert f"tran 5p {tstop * 1e9:.3f}n 0 15p" in text


SLICER = ROOT / "circuits" / "slicer.sp"


def test_slicer_load_is_the_slicer_less_its_output_stage():
    load = measure.slicer_load(SLICER)
    assert load[0].split()[:3] == [".subckt", "slicer_load", "inp"]
    assert load[-1] == ".ends"
    names = {line.split()[0] for line in load[1:-1] if line.strip() and not line.startswith(("*", "+"))}
    assert {"xtail", "xrlp", "xrln", "xrip", "xrin", "xinp", "xinn", "xlnp", "xlpp", "xc6", "xb0"} <= names
    assert not names & set(measure.OUTPUT_STAGE)


def test_slicer_load_without_the_expected_output_stage_fails(tmp_path):
    lines = [line for line in SLICER.read_text().splitlines() if not line.startswith("xkqp ")]
    (tmp_path / "changed.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure.slicer_load(tmp_path / "changed.spice")
    (tmp_path / "none.spice").write_text(".subckt ckinv a y vdd vss\n.ends\n")
    with pytest.raises(MeasurementError):
        measure.slicer_load(tmp_path / "none.spice")
    with pytest.raises(MeasurementError):
        measure.slicer_load(tmp_path / "absent.spice")


def test_neighbour_deck_runs_the_crosstalk_alone_on_the_given_codes():
    text = measure.neighbour_deck("header.spice", SLICER, 1.8, "tt", 10, 2)
    # tap 10 and dly 2, least significant bit first
    for channel in ["ag1", "ag2"]:
        assert (f"x{channel}_ffe {channel}_tn {channel}_tp {channel}_op {channel}_on "
                f"vss vdd_ag vss vdd_ag vss vdd_ag vss {channel}_vbnffe") in text
        assert f"alter @vemf_{channel}[acmag] = 1" in text
    assert text.count(f"ac {measure.GRID_AC}") == 2
    assert "noise " not in text and "tran " not in text and "op\n" not in text
    assert "vtap0 tap0 vss dc {0*vdd}" in text and "vdly0 dly0 vss dc {1*vdd}" in text
    path, _ = measure.path_deck("header.spice", SLICER, 1.8, "tt")
    assert "xag1_ffe ag1_tn ag1_tp ag1_op ag1_on vss vss vdd_ag vdd_ag vdd_ag vdd_ag vss ag1_vbnffe" in path


@pytest.mark.parametrize("tap, dly", [(16, 2), (10, 8), (-1, 2), (10.0, 2), (True, 2), ("10", 2), (None, 2)])
def test_neighbour_codes_out_of_range_fail(tap, dly):
    with pytest.raises(MeasurementError):
        measure.neighbour_deck("header.spice", SLICER, 1.8, "tt", tap, dly)


GAIN, RATIO, ALPHA = 1.15, 0.8, 0.4
COUPLED = {"ag1": 0.01, "ag2": -0.02}


def post_delay(dly):
    return 300e-12 + 40e-12 * dly


def victim_folder(folder):
    # the post tap is the main path delayed, so each neighbour's pulse is a scaled copy of the victim's
    corner = 4.0e6
    into = 1 / (1 + corner / (1j * FREQ))
    main = 2.0 * into / (1 + 1j * FREQ / 1e9)
    write_transfer(folder / f"ac_tap0_dly{measure.SWEEP_DLY}.txt", main, into)
    for dly in range(8):
        top = main * (1 - ALPHA * np.exp(-2j * np.pi * FREQ * post_delay(dly)))
        write_transfer(folder / f"ac_tap15_dly{dly}.txt", top, into)
    return main, into


def victim_params(main):
    from model.link import synthetic_params

    pulse = measure.stored(measure.response(main, corner=measure.coupling_corner(main)))
    figures = {"large_main_gain": GAIN, "large_delay_ratio": RATIO, "neighbour_tap": 12, "neighbour_dly": 3,
               "cpu_s": {"path": 70.0}}
    points = pulse.size
    return measure.dataclasses.replace(
        synthetic_params(), dt_ps=10.0, main_mv=pulse * GAIN, post_mv=np.zeros((8, points)),
        crosstalk_main_mv=np.zeros((2, points)), crosstalk_post_mv=np.zeros((2, 8, points)), figures=figures)


def fake_run(into, decks, channels=("ag1", "ag2")):
    def run(folder, name, text):
        decks.append(text)
        for channel in channels:
            write_transfer(Path(folder) / f"ac_{channel}.txt", np.zeros(measure.FREQ_POINTS), COUPLED[channel] * into)
        return "", 1.5
    return run


def neighbours_on(tmp_path, monkeypatch, tap, dly):
    main, into = victim_folder(tmp_path)
    params = victim_params(main)
    decks = []
    monkeypatch.setattr(measure, "run_deck", fake_run(into, decks))
    return params, measure.neighbour_crosstalk(params, "header.spice", SLICER, tmp_path, 1.8, "tt", tap, dly), decks


def test_neighbour_crosstalk_known_answer(tmp_path, monkeypatch):
    params, judged, decks = neighbours_on(tmp_path, monkeypatch, 10, 2)

    assert len(decks) == 1 and "vss vdd_ag vss vdd_ag vss vdd_ag vss ag2_vbnffe" in decks[0]
    assert judged.figures["neighbour_tap"] == 10 and judged.figures["neighbour_dly"] == 2
    assert judged.figures["cpu_s"] == {"path": 70.0, "neighbours": 1.5}
    assert params.figures["neighbour_tap"] == 12 and not params.crosstalk_main_mv.any()
    for index, channel in enumerate(["ag1", "ag2"]):
        expected = COUPLED[channel] * params.main_mv
        peak = np.abs(expected).max()
        assert np.abs(judged.crosstalk_main_mv[index] - expected).max() < 1e-3 * peak
        # the post tap arrives after the large-signal share of its small-signal delay
        for dly in (0, 7):
            expected = COUPLED[channel] * measure.shifted(params.main_mv[None], RATIO * post_delay(dly), 10e-12)[0]
            assert np.abs(judged.crosstalk_post_mv[index, dly] - expected).max() < 0.01 * peak
    assert judged.figures["crosstalk_peak_mv"] == pytest.approx(0.02 * np.abs(params.main_mv).max() / GAIN, rel=1e-3)


def test_neighbour_crosstalk_on_the_measured_codes_runs_nothing(tmp_path, monkeypatch):
    params, same, decks = neighbours_on(tmp_path, monkeypatch, 12, 3)
    assert not decks
    assert same.figures == params.figures and np.array_equal(same.crosstalk_post_mv, params.crosstalk_post_mv)


def test_neighbour_crosstalk_needs_its_own_victim_and_both_neighbours(tmp_path, monkeypatch):
    main, into = victim_folder(tmp_path)
    params = victim_params(main)
    decks = []
    monkeypatch.setattr(measure, "run_deck", fake_run(into, decks, channels=("ag1",)))
    with pytest.raises(MeasurementError):
        measure.neighbour_crosstalk(params, "header.spice", SLICER, tmp_path, 1.8, "tt", 10, 2)

    monkeypatch.setattr(measure, "run_deck", fake_run(into, decks))
    other = measure.dataclasses.replace(params, main_mv=params.main_mv * 1.1)
    with pytest.raises(MeasurementError):
        measure.neighbour_crosstalk(other, "header.spice", SLICER, tmp_path, 1.8, "tt", 10, 2)
    bare = measure.dataclasses.replace(params, figures={"neighbour_tap": 12, "neighbour_dly": 3})
    with pytest.raises(MeasurementError):
        measure.neighbour_crosstalk(bare, "header.spice", SLICER, tmp_path, 1.8, "tt", 10, 2)
    with pytest.raises(MeasurementError):
        measure.neighbour_crosstalk(params, "header.spice", SLICER, tmp_path / "empty", 1.8, "tt", 10, 2)
    with pytest.raises(MeasurementError):
        measure.neighbour_crosstalk(params, "header.spice", SLICER, tmp_path, 1.8, "tt", 10, 9)
    assert len(decks) == 1
