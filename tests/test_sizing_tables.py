import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sizing_tables as tables


def test_gm_over_id_exponential():
    vgs = np.linspace(0.1, 0.4, 301)
    slope = 1.3 * 0.02585
    current = 1e-9 * np.exp(vgs / slope)
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[150] == pytest.approx(1 / slope, rel=1e-3)


def test_gm_over_id_square_law():
    vgs = np.linspace(0.6, 1.2, 601)
    current = 2e-4 * (vgs - 0.4) ** 2
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[300] == pytest.approx(2 / (0.9 - 0.4), rel=1e-3)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 2.0, 2.0])
    assert tables.crossing(time, signal, 0.5, rising=True) == pytest.approx(1.25)
    with pytest.raises(tables.SimulationError):
        tables.crossing(time, signal, 0.5, rising=False)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 2e-9, 41)
    current = np.full_like(time, 1e-3)
    assert tables.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-6)


def test_geometry_of_two_fingers():
    sizes = tables.geometry(10.0, 2)
    assert sizes["ad"] == pytest.approx(1.45)
    assert sizes["as"] == pytest.approx(2.9)
    assert sizes["pd"] == pytest.approx(10.58)
    assert sizes["ps"] == pytest.approx(21.16)


def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.0  1.0e-6\n 0.1  2.0e-6\n 0.2  4.0e-6\n")
    data = tables.read_table(path, 2)
    assert data.shape == (3, 2)
    assert data[2, 1] == pytest.approx(4e-6)


def test_read_table_missing(tmp_path):
    with pytest.raises(tables.SimulationError):
        tables.read_table(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    " 0.0  1.0e-6\n 0.1  garbage\n",
    " 0.0  1.0e-6\n 0.1\n",
    " 0.0  nan\n 0.1  2.0e-6\n",
    "",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(tables.SimulationError):
        tables.read_table(path, 2)


def test_run_ngspice_reports_a_bad_deck(tmp_path):
    deck = "bad deck\nX1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.end\n"
    with pytest.raises(tables.SimulationError):
        tables.run_ngspice(deck, tmp_path)
