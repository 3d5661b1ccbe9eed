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


def steady_folder(tmp_path, supply_current, vout_drift=0.0, vm1=1.667, vm2=3.333):
    period = 10e-9
    time = np.linspace(0, 400e-9, 40001)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    vout = 1.8 + 0.02 * np.sin(2 * np.pi * time / period) + vout_drift * time / time[-1]
    lx = np.where((time % period) < 0.36 * period, 5.0, 0.0)
    gb = np.where((time % period) > 0.4 * period, 1.667, 0.0)
    columns = {
        "time": time, "v(clk)": clock, "v(vout)": vout, "i(vload)": np.full_like(time, 0.1),
        "v(vsup)": np.full_like(time, 5.0), "i(vsup)": np.full_like(time, -supply_current),
        "v(lx)": lx, "v(xdut.vm1)": np.full_like(time, vm1), "v(xdut.vm2)": np.full_like(time, vm2), "v(xdut.gb)": gb,
        "v(vin)": np.full_like(time, 5.0),
    }
    os.makedirs(tmp_path, exist_ok=True)
    with open(os.path.join(tmp_path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(os.path.join(tmp_path, "run.sp"), "w") as handle:
        handle.write(DECK)
    write_binary(os.path.join(tmp_path, "steady.raw"), list(columns), np.column_stack(list(columns.values())))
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
    assert values["drift_vout_mv"] == pytest.approx(0.0, abs=0.05)
    # middle domain 1.666 V against 1.6667 V
    assert values["rail_error_mv"] == pytest.approx(-0.67, abs=0.05)


def test_steady_rail_error_keeps_sign_of_worst_domain(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    # middle domain 1.76 V, the worst, above a third of 5 V
    folder = steady_folder(tmp_path / "high", 0.048, vm1=1.60, vm2=3.36)
    assert bench.main(["bench", "steady", folder]) == 0
    assert figures(capsys.readouterr().out)["rail_error_mv"] == pytest.approx(93.33, abs=0.05)
    # bottom domain 1.55 V, the worst, below
    folder = steady_folder(tmp_path / "low", 0.048, vm1=1.55, vm2=3.30)
    assert bench.main(["bench", "steady", folder]) == 0
    assert figures(capsys.readouterr().out)["rail_error_mv"] == pytest.approx(-116.67, abs=0.05)


def test_steady_fails_on_a_window_that_has_not_settled(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    # 20 mV over the run is about 7.5 mV between the first and last five window cycles
    folder = steady_folder(tmp_path / "rising", 0.048, vout_drift=0.02)
    assert bench.main(["bench", "steady", folder]) == 1
    assert "had not settled" in capsys.readouterr().err
    # half of that passes, with the drift printed and its sign kept
    folder = steady_folder(tmp_path / "slow", 0.048, vout_drift=-0.01)
    assert bench.main(["bench", "steady", folder]) == 0
    assert figures(capsys.readouterr().out)["drift_vout_mv"] == pytest.approx(-3.75, abs=0.1)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench.main(["bench", "steady", str(tmp_path)]) == 1
    assert bench.main(["bench", "nothing", str(tmp_path)]) == 2


def test_garbled_raw_fails(tmp_path):
    folder = steady_folder(tmp_path, 0.048)
    with open(os.path.join(folder, "steady.raw"), "r+b") as handle:
        handle.truncate(400)
    assert bench.main(["bench", "steady", folder]) == 1


def converter_folder(path, bench_name, time, columns):
    period = 10e-9
    base = {
        "time": time, "v(clk)": np.where((time % period) < period / 2, 1.8, 0.0),
        "v(vsup)": np.full_like(time, 5.0), "i(vsup)": np.full_like(time, -0.05),
        "v(vin)": np.full_like(time, 5.0), "v(xdut.vm1)": np.full_like(time, 1.667),
        "v(xdut.vm2)": np.full_like(time, 3.333), "v(lx)": np.where((time % period) < 0.36 * period, 5.0, 0.0),
        "v(xdut.xps.xbridge.gb)": np.where((time % period) > 0.4 * period, 1.667, 0.0),
        "v(xdut.gb)": np.full_like(time, 1.667),
    }
    base.update(columns)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(DECK)
    write_binary(os.path.join(path, f"{bench_name}.raw"), list(base), np.column_stack(list(base.values())))
    return str(path)


def load_step_folder(path, recovers):
    time = np.linspace(0, 1.6e-6, 64001)
    step_up, step_down = 0.6e-6, 1.2e-6
    load = np.where((time > step_up) & (time < step_down), 0.1, 0.05)
    after = np.clip(time - step_up, 0, None)
    if recovers:
        # 100 mV dip that decays with 100 ns, inside the 36 mV band after about 0.1 us
        dip = np.where(time > step_up, 0.1 * np.exp(-after / 100e-9), 0.0)
    else:
        dip = np.where(time > step_up, 0.1, 0.0)
    vout = 1.8 - np.where(time < step_down, dip, 0.0)
    return converter_folder(path, "load_step", time, {"i(vload)": load, "v(vout)": vout})


def test_load_step_known_answers(tmp_path, capsys):
    folder = load_step_folder(tmp_path / "step", recovers=True)
    assert bench.main(["bench", "load_step", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["dip_mv"] == pytest.approx(100.0, rel=0.01)
    assert values["settle_us"] == pytest.approx(0.105, abs=0.015)


def test_load_step_fails_when_the_output_never_settles(tmp_path, capsys):
    folder = load_step_folder(tmp_path / "step", recovers=False)
    assert bench.main(["bench", "load_step", folder]) == 1
    assert "had not settled" in capsys.readouterr().err


def sleep_folder(path, stop, rising_before=0.0):
    time = np.linspace(0, stop, int(stop / 25e-12) + 1)
    disable = 0.2e-6
    enable = np.where(time < disable, 1.8, 0.0)
    reference = np.where(time < disable, 0.45, 0.45 * np.exp(-np.clip(time - disable, 0, None) / 0.75e-6))
    vout = 4 * reference + np.where(time < disable, rising_before * (time - disable) / disable, 0.0)
    columns = {
        "v(en)": enable, "v(xdut.xctl.vss)": reference, "v(xdut.xctl.xramp.vbot)": np.full_like(time, 0.3),
        "v(vout)": vout, "i(vload)": np.full_like(time, 0.1),
    }
    return converter_folder(path, "sleep", time, columns)


def test_sleep_known_answers(tmp_path, capsys):
    folder = sleep_folder(tmp_path / "sleep", 0.6e-6)
    assert bench.main(["bench", "sleep", folder]) == 0
    values = figures(capsys.readouterr().out)
    # 0.75 us times ln(0.45 / 0.3)
    assert values["reference_below_floor_us"] == pytest.approx(0.304, abs=0.002)
    assert values["vout_min_v"] == pytest.approx(1.8 * np.exp(-0.4 / 0.75), rel=1e-3)


def test_sleep_fails_when_the_run_ends_above_the_ramp_floor(tmp_path, capsys):
    folder = sleep_folder(tmp_path / "short", 0.45e-6)
    assert bench.main(["bench", "sleep", folder]) == 1
    assert "above the ramp floor" in capsys.readouterr().err


def test_run_minutes_from_deck_to_waveforms(tmp_path):
    folder = sleep_folder(tmp_path / "timed", 0.6e-6)
    deck, raw = os.path.join(folder, "run.sp"), os.path.join(folder, "sleep.raw")
    os.utime(deck, (1000.0, 1000.0))
    os.utime(raw, (1090.0, 1090.0))
    assert bench.run_minutes(folder, "sleep") == pytest.approx(1.5)
    # waveforms older than their deck come from another run
    os.utime(raw, (910.0, 910.0))
    with pytest.raises(bench.MeasureError):
        bench.run_minutes(folder, "sleep")


def test_sleep_prints_but_accepts_a_drift_before_enable_falls(tmp_path, capsys):
    # 20 mV over the 0.2 us before enable falls is 5 mV between the first and last five of the last ten cycles
    folder = sleep_folder(tmp_path / "drifting", 0.6e-6, rising_before=0.02)
    assert bench.main(["bench", "sleep", folder]) == 0
    assert figures(capsys.readouterr().out)["drift_vout_mv"] == pytest.approx(5.0, abs=0.2)


def restart_folder(path, returns, recovers=True):
    time = np.linspace(0, 2.0e-6, 80001)
    disable, enable = 0.4e-6, 0.6e-6
    low = (time >= disable) & (time < enable) if returns else time >= disable
    en = np.where(low, 0.0, 1.8)
    # 0.3 V dip that recovers with 0.2 us, inside the 36 mV band 0.2 us times ln(0.3 / 0.036) after EN returns
    after = np.clip(time - enable, 0, None)
    vout = np.where(time < disable, 1.8, 1.8 - 0.3 * np.exp(-after / 0.2e-6))
    if not returns or not recovers:
        vout = np.where(time < disable, 1.8, 1.5)
    ss_en = np.where(low | (time < enable + 30e-9) & (time >= disable), 0.0, 1.667)
    columns = {"v(en)": en, "v(vout)": vout, "v(xdut.ss_en)": ss_en, "i(vload)": np.full_like(time, 0.05)}
    return converter_folder(path, "wakeup_restart", time, columns)


def test_wakeup_restart_known_answers(tmp_path, capsys):
    folder = restart_folder(tmp_path / "restart", returns=True)
    assert bench.main(["bench", "wakeup_restart", folder]) == 0
    values = figures(capsys.readouterr().out)
    # the 10 ns cycle average enters the band about half a cycle late
    assert values["settle_us"] == pytest.approx(0.2 * np.log(0.3 / 0.036), abs=0.015)
    assert values["low_us"] == pytest.approx(0.2, abs=1e-3)
    assert values["vout_min_v"] == pytest.approx(1.5, abs=1e-3)
    assert values["ss_en_ns"] == pytest.approx(30.0, abs=0.1)


def test_wakeup_restart_fails_when_enable_never_returns(tmp_path, capsys):
    folder = restart_folder(tmp_path / "stays_low", returns=False)
    assert bench.main(["bench", "wakeup_restart", folder]) == 1
    assert "EN has no such edge" in capsys.readouterr().err


def test_wakeup_restart_fails_when_the_output_stays_low(tmp_path, capsys):
    folder = restart_folder(tmp_path / "low", returns=True, recovers=False)
    assert bench.main(["bench", "wakeup_restart", folder]) == 1
    assert "had not settled" in capsys.readouterr().err
