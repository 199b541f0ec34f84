import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_check  # noqa: E402

# one copy of the package for each measurement, 1 A or 1 V ac at 1 GHz 100 MHz and 10 MHz
DECK = """package
.include {package}
iwire 0 a_vic ac 1
xwire a_vic w_ag1 w_ag2 0 0 0 0 0 0 0 0 package

ifeed 0 f_ag1 ac 1
xfeed f_vic f_ag1 f_ag2 0 0 0 0 0 0 0 0 package

ignd 0 g_vss ac 1
xgnd 0 0 0 0 0 0 g_vss 0 0 0 0 package

isupply 0 s_vdd ac 1
xsupply 0 0 0 0 0 0 0 s_vdd 0 s_board 0 package

iplane 0 l_vdd ac 1
xplane 0 0 0 0 0 0 0 l_vdd 0 0 0 package

vpad p_ag1 0 dc 0 ac 1
vvic p_vic 0 0
vag2 p_ag2 0 0
xpad q_vic q_ag1 q_ag2 p_vic p_ag1 p_ag2 0 0 0 0 0 package
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 10e6 1e9
wrdata package.txt v(a_vic) v(w_ag1) v(w_ag2) v(f_ag2) v(g_vss) v(s_vdd) v(l_vdd) i(vvic) i(vag2)
.endc
.end
"""


@pytest.fixture(scope="module")
def package(tmp_path_factory):
    deck = DECK.format(package=ROOT / "benches" / "parts" / "package.sp")
    folder = tmp_path_factory.mktemp("package")
    (path,) = channel_check.run_ngspice(deck, folder, "package", ["package.txt"])
    data = channel_check.read_wrdata(path)
    assert np.allclose(data["frequency"].real, [10e6, 100e6, 1e9])
    return {name: values for name, values in data.items()}


def damping(omega):
    # share of a bond's current, or of its induced voltage, that the 200 ohm loss resistor passes on
    return 200 / (200 + 1j * omega * 0.4e-9)


def test_bond_wires(package):
    omega = 2 * np.pi * 1e9
    bond = 0.1 + 1j * omega * 0.4e-9 * damping(omega)
    assert package["v(a_vic)"][2] == pytest.approx(bond, rel=0.01)
    assert package["v(g_vss)"][2] == pytest.approx(bond, rel=0.01)


def test_wire_coupling(package):
    omega = 2 * np.pi * 1e9
    mutual = 1j * omega * 0.4e-9 * damping(omega) ** 2
    assert package["v(w_ag1)"][2] == pytest.approx(0.1 * mutual, rel=0.01)
    assert package["v(w_ag2)"][2] == pytest.approx(0.1 * mutual, rel=0.01)
    assert package["v(f_ag2)"][2] == pytest.approx(0.03 * mutual, rel=0.01)


def test_pad_coupling(package):
    omega = 2 * np.pi * 1e9
    assert abs(package["i(vvic)"][2]) == pytest.approx(omega * 15e-15, rel=0.01)
    assert abs(package["i(vag2)"][2]) < 1e-3 * omega * 15e-15


def test_supply_decoupling(package):
    # below the decoupling's own resonance the 4.7 nF dominates
    assert abs(package["v(s_vdd)"][0]) == pytest.approx(1 / (2 * np.pi * 10e6 * 4.7e-9), rel=0.03)


def test_supply_plane(package):
    # chip supply pin seen through its bond with the source held: the plane's 1 nH and 1 ohm
    # against the 0402 branch
    omega = 2 * np.pi * np.array([10e6, 100e6, 1e9])
    bond = 0.1 + 1j * omega * 0.4e-9 * damping(omega)
    plane = 1 / (1 / (1j * omega * 1e-9) + 1)
    decoupling = 1 / (1j * omega * 4.7e-9) + 1j * omega * 0.4e-9 + 0.03
    expected = bond + 1 / (1 / plane + 1 / decoupling)
    assert package["v(l_vdd)"] == pytest.approx(expected, rel=0.01)
