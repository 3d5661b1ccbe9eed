import os

import numpy as np
import pytest

from tavmeas import bench
from tests.test_raw import write_binary

CELLS = """.subckt tavstack vin gnd lx vout ref clk en pgood
Xna lx gb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xgbd gb vm1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""
DECK = "* run\nxdut vin 0 lx vout ref clk en pgood tavstack\n"


def steady_folder(tmp_path, supply_current):
    period = 10e-9
    time = np.linspace(0, 400e-9, 40001)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    vout = 1.8 + 0.02 * np.sin(2 * np.pi * time / period)
    lx = np.where((time % period) < 0.36 * period, 5.0, 0.0)
    gb = np.where((time % period) > 0.4 * period, 1.667, 0.0)
    columns = {
        "time": time, "v(clk)": clock, "v(vout)": vout, "i(vload)": np.full_like(time, 0.1),
        "v(vsup)": np.full_like(time, 5.0), "i(vsup)": np.full_like(time, -supply_current),
        "v(lx)": lx, "v(xdut.vm1)": np.full_like(time, 1.667), "v(xdut.gb)": gb,
        "v(vin)": np.full_like(time, 5.0),
    }
    write_binary(os.path.join(tmp_path, "steady.raw"), list(columns), np.column_stack(list(columns.values())))
    with open(os.path.join(tmp_path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(os.path.join(tmp_path, "run.sp"), "w") as handle:
        handle.write(DECK)
    return str(tmp_path)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_steady_known_answers(tmp_path, capsys, monkeypatch):
    folder = steady_folder(tmp_path, 0.048)
    # the bridge's gate net in a real run is xdut.xps.xbridge.gb
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    assert bench.main(["bench", "steady", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["vout_avg_v"] == pytest.approx(1.8, abs=1e-4)
    assert values["ripple_mv"] == pytest.approx(40.0, rel=0.01)
    assert values["efficiency_pct"] == pytest.approx(0.18 / 0.24 * 100, rel=1e-3)
    # lx at 5 v against a grounded source
    assert values["stress_peak_v"] == pytest.approx(5.0, rel=1e-3)
    assert values["stress_steady_v"] == pytest.approx(5.0, rel=1e-3)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench.main(["bench", "steady", str(tmp_path)]) == 1
    assert bench.main(["bench", "nothing", str(tmp_path)]) == 2


def test_garbled_raw_fails(tmp_path):
    folder = steady_folder(tmp_path, 0.048)
    with open(os.path.join(folder, "steady.raw"), "r+b") as handle:
        handle.truncate(400)
    assert bench.main(["bench", "steady", folder]) == 1
