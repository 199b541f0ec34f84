import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("demux_bench", ROOT / "benches" / "demux.py")
demux_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux_bench)

NETLIST = ".subckt tspc_dff d ck q vdd vss\n.ends\n.subckt ckinv a y vdd vss\n.ends\n"
DECK = """title line
.lib /kit/models.lib tt
.include circuits/tspc_dff.sp
.include circuits/ckinv.sp
.include circuits/demux.sp
vdd vdd 0 {vdd}
.end
"""


def test_on_run_swaps_models_and_cells_and_keeps_parents():
    text = demux_bench.on_run(DECK, "/run/header.spice", NETLIST, "/run/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'circuits' / 'demux.sp'}" in lines
    assert not any("tspc_dff.sp" in line or "ckinv.sp" in line or line.startswith(".lib") for line in lines)
    assert "vdd vdd 0 {vdd}" in lines


def test_on_run_keeps_a_cell_that_the_netlist_lacks():
    text = demux_bench.on_run(DECK, "/run/header.spice", ".subckt ckinv a y vdd vss\n.ends\n", "/run/cells.spice")
    assert f".include {ROOT / 'circuits' / 'tspc_dff.sp'}" in text.splitlines()


@pytest.mark.parametrize("deck", [DECK.replace(".lib /kit/models.lib tt\n", ""),
                                  DECK.replace(".lib /kit/models.lib tt\n", ".lib a tt\n.lib b ss\n")])
def test_on_run_needs_exactly_one_lib_line(deck):
    with pytest.raises(demux_bench.BenchError):
        demux_bench.on_run(deck, "/run/header.spice", NETLIST, "/run/cells.spice")


def test_a_measure_that_fails_and_is_read_fails_the_run(tmp_path):
    deck = ("failed measure\nv1 a 0 pulse(0 1 1n 1n 1n 1n 10n)\nr1 a 0 1k\n.control\ntran 10p 0.5n\n"
            "meas tran tx when v(a)=0.5 rise=2\nlet late = tx + 1e-9\n.endc\n.end\n")
    with pytest.raises(demux_bench.MeasurementError):
        demux_bench.run_deck(tmp_path, "deck", deck)


def test_a_clean_run_gives_its_figure(tmp_path):
    deck = ("clean\nv1 a 0 pulse(0 1 0.1n 0.1n 0.1n 1n 10n)\nr1 a 0 1k\n.control\ntran 10p 0.5n\n"
            "meas tran tx when v(a)=0.5 rise=1\necho \"tx_ps = $&tx\"\n.endc\n.end\n")
    log, cpu = demux_bench.run_deck(tmp_path, "deck", deck)
    assert demux_bench.read_figures(log, ["tx_ps"])["tx_ps"] == pytest.approx(0.15e-9, rel=0.05)
    assert cpu >= 0


def test_threshold_goes_in_after_the_title_at_full_precision():
    text = demux_bench.with_threshold("title\n.include /run/header.spice\n", 1 / 3 * 1e-3)
    lines = text.splitlines()
    assert lines[0] == "title" and lines[2] == ".include /run/header.spice"
    name, value = lines[1].split("=")
    assert name == ".param slicer_threshold" and float(value) == 1 / 3 * 1e-3


def test_threshold_deck_holds_no_demultiplexer():
    text = (ROOT / "benches" / "demux_threshold.sp").read_text()
    assert "circuits/demux.sp" not in text and "\nxdut " not in text
    assert 'echo "slicer_threshold_v = $&thr"' in text
