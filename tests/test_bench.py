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


def write_run(path, bench_name, columns, cells=None):
    """A run folder as the sign-off leaves it: the netlist, the deck and the waveforms."""
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(CELLS if cells is None else cells)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(DECK)
    write_binary(os.path.join(path, f"{bench_name}.raw"), list(columns), np.column_stack(list(columns.values())))
    return str(path)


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
        "v(xdut.xps.xbridge.gb)": gb, "v(xdut.xps.xbridge.gm)": np.where(lx > 0, vm2, vm1),
        "v(xdut.xps.xbridge.gt)": np.where(lx > 0, vm2, 5.0), "v(xdut.pwm)": np.where(lx > 0, vm1, 0.0),
        "v(vin)": np.full_like(time, 5.0), "i(lout)": np.full_like(time, 0.1),
    }
    return write_run(tmp_path, "steady", columns)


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


FORCED_CELLS = """.subckt tavstack vin gnd lx vout ref clk en pgood
Xpc lx gm x2 x2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcnb zb vm2 xb xb sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def forced_edge_folder(tmp_path, gates=True, pwm=True):
    """PA turns on 0.6 ns before LX rises, and X2 sits 2.7 V above LX until it does.

    PWM falls 1 ns before GT rises, and a level shifter's cascode holds 1.9 V from 0.4 to 0.8 ns after PWM fell.
    """
    period = 10e-9
    time = np.linspace(0, 400e-9, 40001)
    phase = time % period
    lx = np.where(phase < 3.6e-9, 5.0, 0.0)
    forced = phase >= 9.4e-9
    columns = {
        "time": time, "v(clk)": np.where(phase < period / 2, 1.8, 0.0), "v(vout)": np.full_like(time, 1.8),
        "i(vload)": np.full_like(time, 0.1), "v(vsup)": np.full_like(time, 5.0), "i(vsup)": np.full_like(time, -0.05),
        "v(vin)": np.full_like(time, 5.0), "v(xdut.vm1)": np.full_like(time, 5 / 3),
        "v(xdut.vm2)": np.full_like(time, 10 / 3), "v(lx)": lx, "i(lout)": np.full_like(time, 0.1),
        "v(xdut.x2)": np.where(lx > 0, lx, np.where(forced, 2.7, 5 / 3)),
        "v(xdut.gm)": np.where(lx > 0, 10 / 3, 5 / 3),
        "v(xdut.zb)": np.where((phase >= 2.6e-9) & (phase < 3.0e-9), 1.9 + 5 / 3, 5 / 3),
        "v(xdut.xb)": np.full_like(time, 5 / 3),
    }
    if pwm:
        columns["v(xdut.pwm)"] = np.where((phase >= 9.4e-9) | (phase < 2.2e-9), 5 / 3, 0.0)
    if gates:
        columns["v(xdut.xps.xbridge.gt)"] = np.where(forced | (phase < 3.2e-9), 10 / 3, 5.0)
        columns["v(xdut.xps.xbridge.gm)"] = columns["v(xdut.gm)"]
        columns["v(xdut.xps.xbridge.gb)"] = np.where((phase >= 4e-9) & (phase < 9.2e-9), 5 / 3, 0.0)
    return write_run(tmp_path, "steady", columns, FORCED_CELLS)


def test_steady_window_leaves_out_a_forced_edge_that_starts_with_the_gates(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = forced_edge_folder(tmp_path)
    assert bench.main(["bench", "steady", folder]) == 0
    values = figures(capsys.readouterr().out)
    # PC's drain-source through the forced edge, more than 1 ns after LX last moved
    assert values["stress_peak_v"] == pytest.approx(2.7, abs=1e-3)
    # a domain in the on and off states
    assert values["stress_steady_v"] == pytest.approx(5 / 3, abs=1e-3)


def test_steady_window_leaves_out_the_gate_drive_switching_ahead_of_the_gates(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = forced_edge_folder(tmp_path)
    assert bench.main(["bench", "steady", folder]) == 0
    values = figures(capsys.readouterr().out)
    # the cascode's 1.9 V lies after PWM fell and before GT rose, so it belongs to the edge
    assert values["stress_steady_v"] < 1.8
    assert values["stress_peak_v"] == pytest.approx(2.7, abs=1e-3)


def test_steady_fails_without_pwm(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = forced_edge_folder(tmp_path, pwm=False)
    assert bench.main(["bench", "steady", folder]) == 1
    assert "pwm" in capsys.readouterr().err


def test_steady_fails_without_the_bridge_gates(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = forced_edge_folder(tmp_path, gates=False)
    assert bench.main(["bench", "steady", folder]) == 1
    assert "xbridge.gt" in capsys.readouterr().err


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
        "v(xdut.gb)": np.full_like(time, 1.667), "i(lout)": np.full_like(time, 0.05),
    }
    base.update(columns)
    return write_run(path, bench_name, base)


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


def wakeup_folder(path, stop, fallback=False):
    """EN rises at 0.1 us, the enables follow, and the output rises as 1.8 V (1 - exp(-t / 0.3 us)) from 0.7 us."""
    time = np.linspace(0, stop, int(stop / 25e-12) + 1)
    enable = np.where(time < 0.1e-6, 0.0, 1.8)
    after = np.clip(time - 0.7e-6, 0, None)
    columns = {
        "v(en)": enable, "v(vout)": np.where(time > 0.7e-6, 1.8 * (1 - np.exp(-after / 0.3e-6)), 0.0),
        "i(vload)": np.full_like(time, 0.05),
        "v(xdut.bias_en)": np.where(time > 0.12e-6, 1.667, 0.0),
        "v(xdut.drv_en)": np.where(time > 0.7e-6, 1.667, 0.0),
        "v(xdut.ss_en)": np.where(time > 0.75e-6, 1.667, 0.0),
    }
    folder = converter_folder(path, "wakeup", time, columns)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Note: Transient op started\n" if fallback else "Doing analysis at TEMP = 27.000000\n")
    return folder


def test_wakeup_known_answers(tmp_path, capsys):
    folder = wakeup_folder(tmp_path / "wakeup", 2.4e-6)
    assert bench.main(["bench", "wakeup", folder]) == 0
    values = figures(capsys.readouterr().out)
    # 0.6 us to the start of the rise, then 0.3 us times ln(50)
    assert values["settle_us"] == pytest.approx(0.6 + 0.3 * np.log(50), abs=0.02)
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["ss_en_ns"] == pytest.approx(650, abs=1)


def test_wakeup_fails_when_the_run_ends_soon_after_the_band_is_reached(tmp_path, capsys):
    folder = wakeup_folder(tmp_path / "short", 2.1e-6)
    assert bench.main(["bench", "wakeup", folder]) == 1
    assert "inside the 2 % band for only" in capsys.readouterr().err


DECK_TONES = (2e6, 4e6, 6e6, 8e6, 10e6, 12e6)


def loop_folder(path, markers=True, tones=DECK_TONES, crossover=8e6, margin=60.0, clock=True):
    """Tones from 0.5 us, with loop gain T = (fc / f) exp(-j (90 + (90 - margin) f / fc) degrees).

    The output and VM2 also carry a switching ripple at 100 MHz, and the output drifts by 2 mV once the tones have
    started.
    """
    time = np.linspace(0, 1.1e-6, 44001)
    start = 0.5e-6
    on = time > start
    ripple = np.sin(2 * np.pi * 100e6 * time)
    vout = 1.8 + 0.02 * ripple + on * 2e-3 * (time - start) / 0.6e-6
    injection = np.zeros_like(time)
    for frequency in tones:
        gain = (crossover / frequency) * np.exp(-1j * np.radians(90 + (90 - margin) * frequency / crossover))
        phasor = -1j * 8e-3 * np.exp(1j * 2 * np.pi * frequency * (time - start))
        injection += on * np.real(phasor)
        # with sense = vout + injection, T = -vout / sense gives vout = -T / (1 + T) times the injection
        vout += on * np.real(-gain / (1 + gain) * phasor)
    columns = {"v(vout)": vout, "v(sense)": vout + injection, "i(vload)": np.full_like(time, 0.05),
               "v(xdut.vm2)": 3.333 + 0.05 * ripple}
    if not clock:
        columns["v(clk)"] = np.zeros_like(time)
    folder = converter_folder(path, "loop", time, columns)
    if markers:
        with open(os.path.join(folder, "markers.txt"), "w") as handle:
            handle.write("loop_tone_start = 5e-07\nloop_window_start = 6e-07\n")
            handle.write("".join(f"tone{index} = {frequency:g}\n" for index, frequency in enumerate(tones, 1)))
    return folder


def test_loop_known_answers(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = loop_folder(tmp_path / "loop")
    assert bench.main(["bench", "loop", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["crossover_mhz"] == pytest.approx(8.0, rel=0.01)
    assert values["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)
    assert values["loop_gain_db_2mhz"] == pytest.approx(20 * np.log10(4), abs=0.05)
    assert values["loop_phase_deg_4mhz"] == pytest.approx(-105.0, abs=0.5)
    assert values["loop_gain_db_12mhz"] == pytest.approx(20 * np.log10(8 / 12), abs=0.05)


def test_loop_crossing_between_tones(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = loop_folder(tmp_path / "loop", crossover=5e6, margin=70.0)
    assert bench.main(["bench", "loop", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["crossover_mhz"] == pytest.approx(5.0, rel=0.01)
    # the phase is interpolated on the logarithm of frequency between 4 and 6 MHz
    assert values["phase_margin_deg"] == pytest.approx(70.0, abs=0.5)


def test_loop_fails_when_the_window_is_short_of_a_whole_period(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = loop_folder(tmp_path / "odd", tones=(2e6, 3e6, 6e6, 8e6, 10e6, 12e6))
    assert bench.main(["bench", "loop", folder]) == 1
    assert "whole number of periods" in capsys.readouterr().err


def test_loop_fails_without_a_clock(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = loop_folder(tmp_path / "stopped", clock=False)
    assert bench.main(["bench", "loop", folder]) == 1
    assert "clock does not run" in capsys.readouterr().err


def test_loop_fails_without_its_markers(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "gb_rise_lx", lambda run, start, stop: 0.0)
    folder = loop_folder(tmp_path / "bare", markers=False)
    assert bench.main(["bench", "loop", folder]) == 1
    assert "markers.txt" in capsys.readouterr().err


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


def powerdown_folder(path, steady_ua=25.0, clock_ua=0.0, fallback=False, clock=True, gb_point=1.75, gb_clocked=1.75):
    time = np.linspace(0, 2e-6, 20001)
    period = 10e-9
    # each clock cycle draws a 1 ns pulse on top of the steady current, away from the operating point at t = 0
    pulse = np.where(((time - 5e-9) % period) < 1e-9, 10 * clock_ua, 0.0)
    # xgbd holds vm1 (1.75 v) from gate to source, and gb from drain to source
    gb = np.full_like(time, gb_clocked)
    gb[0] = gb_point
    columns = {
        "time": time,
        "v(clk)": np.where((time % period) < period / 2, 1.8, 0.0) if clock else np.zeros_like(time),
        "i(vsup)": -1e-6 * (steady_ua + pulse),
        "v(xdut.vm1)": np.full_like(time, 1.75), "v(xdut.vm2)": np.full_like(time, 3.5),
        "v(lx)": np.zeros_like(time), "v(xdut.gb)": gb,
        "v(vin)": np.full_like(time, 5.25), "v(vout)": np.zeros_like(time),
    }
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(DECK)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write("Note: Transient op started\n" if fallback else "Doing analysis at TEMP = 85.000000\n")
    write_binary(os.path.join(path, "powerdown.raw"), list(columns), np.column_stack(list(columns.values())))
    return str(path)


def test_powerdown_known_answers(tmp_path, capsys):
    folder = powerdown_folder(tmp_path / "quiet", steady_ua=25.0)
    assert bench.main(["bench", "powerdown", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["supply_current_ua"] == pytest.approx(25.0, rel=1e-3)
    assert values["vm1_v"] == pytest.approx(1.75)
    assert values["stress_steady_v"] == pytest.approx(1.75, rel=1e-3)


def test_powerdown_takes_the_larger_of_steady_and_clocked_current(tmp_path, capsys):
    # 2 uA of clock current is a 20 uA pulse for a tenth of each cycle
    folder = powerdown_folder(tmp_path / "clocked", steady_ua=25.0, clock_ua=2.0)
    assert bench.main(["bench", "powerdown", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["clocked_current_ua"] == pytest.approx(27.0, rel=0.01)
    assert values["supply_current_ua"] == pytest.approx(27.0, rel=0.01)
    assert values["operating_point_current_ua"] == pytest.approx(25.0, rel=1e-3)
    # a transient that reads lower than the operating point leaves the operating point's figure
    folder = powerdown_folder(tmp_path / "lower", steady_ua=25.0, clock_ua=-5.0)
    assert bench.main(["bench", "powerdown", folder]) == 0
    values = figures(capsys.readouterr().out)
    assert values["clocked_current_ua"] == pytest.approx(20.0, rel=0.01)
    assert values["supply_current_ua"] == pytest.approx(25.0, rel=1e-3)


def test_powerdown_stress_is_the_worse_of_operating_point_and_clocked_run(tmp_path, capsys):
    folder = powerdown_folder(tmp_path / "held", gb_point=1.90)
    assert bench.main(["bench", "powerdown", folder]) == 0
    output = capsys.readouterr().out
    assert figures(output)["stress_steady_v"] == pytest.approx(1.90, rel=1e-3)
    assert "in the operating point" in output
    folder = powerdown_folder(tmp_path / "clocked", gb_clocked=1.95)
    assert bench.main(["bench", "powerdown", folder]) == 0
    output = capsys.readouterr().out
    assert figures(output)["stress_steady_v"] == pytest.approx(1.95, rel=1e-3)
    assert "in the clocked transient" in output


def test_powerdown_fails_on_the_transient_fallback_or_a_missing_log(tmp_path, capsys):
    folder = powerdown_folder(tmp_path / "fallback", fallback=True)
    assert bench.main(["bench", "powerdown", folder]) == 1
    assert "transient fallback" in capsys.readouterr().err
    folder = powerdown_folder(tmp_path / "log")
    os.remove(os.path.join(folder, "run.log"))
    assert bench.main(["bench", "powerdown", folder]) == 1
    assert "run.log is missing" in capsys.readouterr().err


def test_powerdown_fails_when_the_clock_stops(tmp_path, capsys):
    folder = powerdown_folder(tmp_path / "stopped", clock=False)
    assert bench.main(["bench", "powerdown", folder]) == 1
    assert "clock does not run" in capsys.readouterr().err


def test_wakeup_fails_when_it_does_not_start_from_the_operating_point(tmp_path, capsys):
    assert bench.main(["bench", "wakeup", wakeup_folder(tmp_path / "fallback", 2.4e-6, fallback=True)]) == 1
    assert "transient fallback" in capsys.readouterr().err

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
    assert "inside the 2 % band for only" in capsys.readouterr().err


def idle_folder(path, supply_ma=0.9, fallback=False, lx_switches=False):
    time = np.linspace(0, 1.5e-6, 15001)
    period = 10e-9
    lx = np.where((time % period) < 0.3 * period, 5.0, 0.0) if lx_switches else np.zeros_like(time)
    # the supply current steps from 2 mA to its idle level at 0.8 us, before the 0.5 us window
    current = np.where(time < 0.8e-6, 2e-3, 1e-3 * supply_ma)
    enable = np.where(time < 20e-9, 0.0, 1.75)
    columns = {
        "time": time, "v(clk)": np.where((time % period) < period / 2, 1.8, 0.0),
        "i(vsup)": -current, "v(vsup)": np.full_like(time, 5.0), "v(lx)": lx,
        "v(xdut.vm1)": np.full_like(time, 1.75), "v(xdut.bias_en)": enable, "v(xdut.ea_en)": enable,
        "v(xdut.drv_en)": enable,
    }
    folder = write_run(path, "idle", columns)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Note: Transient op started\n" if fallback else "Doing analysis at TEMP = 27.000000\n")
    return folder


def test_idle_known_answer(tmp_path, capsys):
    assert bench.main(["bench", "idle", idle_folder(tmp_path / "idle", supply_ma=0.9)]) == 0
    assert figures(capsys.readouterr().out)["supply_current_ma"] == pytest.approx(0.9, rel=1e-3)


def test_idle_fails_when_the_bridge_switches(tmp_path, capsys):
    assert bench.main(["bench", "idle", idle_folder(tmp_path / "idle", lx_switches=True)]) == 1
    assert "LX switched" in capsys.readouterr().err


def test_idle_fails_on_the_transient_fallback_or_a_missing_log(tmp_path, capsys):
    assert bench.main(["bench", "idle", idle_folder(tmp_path / "fallback", fallback=True)]) == 1
    assert "transient fallback" in capsys.readouterr().err
    folder = idle_folder(tmp_path / "nolog")
    os.remove(os.path.join(folder, "run.log"))
    assert bench.main(["bench", "idle", folder]) == 1


def edge_run(tmp_path, with_inductor=True):
    """LX rises at 1 ns and falls at 5 ns; the inductor current ramps from 0 to 100 mA over 10 ns."""
    time = np.linspace(0, 10e-9, 10001)
    columns = {"time": time, "v(vin)": np.full_like(time, 5.0),
               "v(lx)": 5.0 * np.clip((time - 0.95e-9) / 0.1e-9, 0, 1) * np.clip((5.05e-9 - time) / 0.1e-9, 0, 1)}
    if with_inductor:
        columns["i(lout)"] = 1e7 * time
    return bench.Run(write_run(tmp_path, "steady", columns), "steady")


def test_edge_context_names_the_nearest_edge_and_the_current(tmp_path):
    run = edge_run(tmp_path)
    after_rise = bench.edge_context(run, 1.3e-9)
    assert "0.30 ns after LX's rising edge at 1.000 ns" in after_rise
    assert "inductor current 13.0 mA" in after_rise
    before_fall = bench.edge_context(run, 4.6e-9)
    assert "0.40 ns before LX's falling edge at 5.000 ns" in before_fall
    assert "inductor current 46.0 mA" in before_fall


def test_edge_context_fails_without_the_inductor_current(tmp_path):
    run = edge_run(tmp_path, with_inductor=False)
    with pytest.raises(ValueError, match="i\\(lout\\)"):
        bench.edge_context(run, 1.3e-9)


def power_up_folder(path, stop=252e-6, vm1=1.60, vm2=3.40, gb_spike=2.1):
    """The supply ramps to 5.25 V over 2 us; GB jumps to gb_spike during the ramp and then sits at VM1."""
    time = np.concatenate([np.linspace(0, 2e-6, 201), np.linspace(2.05e-6, stop, 5000)])
    supply = 5.25 * np.clip(time / 2e-6, 0, 1)
    settled = np.clip(time / 2e-6, 0, 1)
    # VM1 creeps up by 1 mV in each of the last 50 us, the supply draws 20 uA plus 1 uA of charging while it ramps
    creep = np.where(time > stop - 50e-6, 1e-3 * (time - (stop - 50e-6)) / 50e-6, 0.0)
    gb = np.where((time > 1.0e-6) & (time < 1.2e-6), gb_spike, vm1 * settled)
    columns = {
        "time": time, "v(vsup)": supply, "v(vin)": supply, "i(vsup)": -(20e-6 + 1e-6 * (time < 2e-6)),
        "v(xdut.vm1)": vm1 * settled + creep, "v(xdut.vm2)": vm2 * settled, "v(lx)": np.zeros_like(time),
        "v(xdut.gb)": gb,
    }
    return write_run(path, "power_up", columns)


def test_power_up_known_answers(tmp_path, capsys):
    assert bench.main(["bench", "power_up", power_up_folder(tmp_path / "low")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["after_ramp_us"] == pytest.approx(250.0, abs=0.1)
    assert values["vm1_v"] == pytest.approx(1.601, abs=1e-4)
    assert values["vm1_drift_mv"] == pytest.approx(1.0, abs=0.05)
    assert values["supply_current_ua"] == pytest.approx(20.0, rel=1e-3)
    # a third of 5.25 V is 1.75 V: the bottom domain holds 1.601 V
    assert values["rail_error_mv"] == pytest.approx(-149.0, abs=0.1)
    # xgbd holds VM1 from gate to source once the ramp is over, and GB's spike only during it
    assert values["stress_steady_v"] == pytest.approx(1.601, abs=1e-4)
    assert values["stress_peak_v"] == pytest.approx(2.1, abs=1e-4)


def test_power_up_rail_error_keeps_sign_of_worst_domain(tmp_path, capsys):
    # bottom -50 mV, middle -150 mV, top +200 mV
    assert bench.main(["bench", "power_up", power_up_folder(tmp_path / "top", vm1=1.70, vm2=3.30, gb_spike=1.0)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["rail_error_mv"] == pytest.approx(200.0, abs=0.1)
    assert values["stress_peak_v"] == pytest.approx(values["stress_steady_v"])


def test_power_up_fails_when_the_run_ends_inside_its_window(tmp_path, capsys):
    assert bench.main(["bench", "power_up", power_up_folder(tmp_path / "short", stop=40e-6)]) == 1
    assert "short of the 50 us window" in capsys.readouterr().err


def test_power_up_fails_without_the_supply_source(tmp_path, capsys):
    folder = power_up_folder(tmp_path / "nosupply")
    run = bench.Run(folder, "power_up")
    columns = {name if name in ("time", "i(vsup)") else f"v({name})": np.real(values)
               for name, values in run.waves.items() if name != "vsup"}
    folder = write_run(tmp_path / "nosupply", "power_up", columns)
    assert bench.main(["bench", "power_up", folder]) == 1
    assert "vsup" in capsys.readouterr().err


def power_up_wake_folder(path, supply_up=2e-6, enabled=False):
    """The supply is up at supply_up, EN rises 20 us later, and the output rises as in wakeup_folder from 0.6 us after EN."""
    wake = 22e-6
    time = np.concatenate([np.linspace(0, wake - 50e-9, 4000), np.arange(wake - 40e-9, wake + 2.5e-6, 25e-12)])
    supply = 5.0 * np.clip(time / supply_up, 0, 1)
    after = np.clip(time - wake - 0.6e-6, 0, None)
    clock = np.where(((time % 10e-9) < 5e-9) & (time > wake - 0.5e-6), 1.8, 0.0)
    columns = {
        "v(vsup)": supply, "v(vin)": supply, "v(clk)": clock,
        "v(en)": np.where((time < wake) & (not enabled), 0.0, 1.8),
        "v(vout)": np.where(time > wake + 0.6e-6, 1.8 * (1 - np.exp(-after / 0.3e-6)), 0.0),
        "i(vload)": np.full_like(time, 0.05),
        "v(xdut.vm1)": 1.667 * np.clip(time / supply_up, 0, 1), "v(xdut.vm2)": 3.333 * np.clip(time / supply_up, 0, 1),
        "v(xdut.xps.xbridge.gb)": 1.667 * np.clip(time / supply_up, 0, 1),
        "v(xdut.xgd.xtiming.hold)": 1.6 * np.clip(time / 4e-6, 0, 1),
        "v(xdut.bias_en)": np.where(time > wake + 20e-9, 1.667, 0.0),
        "v(xdut.drv_en)": np.where(time > wake + 0.6e-6, 1.667, 0.0),
        "v(xdut.ss_en)": np.where(time > wake + 0.65e-6, 1.667, 0.0),
    }
    folder = converter_folder(path, "power_up_wake", time, columns)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Doing analysis at TEMP = 27.000000\n")
    return folder


def test_power_up_wake_known_answers(tmp_path, capsys):
    assert bench.main(["bench", "power_up_wake", power_up_wake_folder(tmp_path / "wake")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["enable_after_supply_us"] == pytest.approx(20.0, abs=0.01)
    assert values["vm1_at_enable_v"] == pytest.approx(1.667, abs=1e-3)
    assert values["hold_at_enable_v"] == pytest.approx(1.6, abs=1e-3)
    assert values["settle_us"] == pytest.approx(0.6 + 0.3 * np.log(50), abs=0.02)
    assert values["drv_en_ns"] == pytest.approx(600, abs=1)


def test_power_up_wake_fails_when_enable_comes_before_the_supply(tmp_path, capsys):
    assert bench.main(["bench", "power_up_wake", power_up_wake_folder(tmp_path / "early", supply_up=30e-6)]) == 1
    assert "before the supply is up" in capsys.readouterr().err


def test_power_up_wake_with_enable_high_counts_from_the_supply(tmp_path, capsys):
    assert bench.main(["bench", "power_up_wake", power_up_wake_folder(tmp_path / "enabled", enabled=True)]) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert "EN is high from the start" in output
    assert values["enable_after_supply_us"] == pytest.approx(0.0, abs=1e-3)
    # the output starts to rise 20.6 us after the supply is up
    assert values["settle_us"] == pytest.approx(20.6 + 0.3 * np.log(50), abs=0.02)
    # the supply counts as up at 99.9 % of its level, 2 ns before the end of its 2 us ramp
    assert values["drv_en_ns"] == pytest.approx(20602, abs=1)
