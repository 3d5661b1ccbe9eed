import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossed_corners as crossed

HOT_LOW = crossed.Crossing("ff", 85, 4.75, "low")


def test_figures_read_in_order_with_sign():
    text = "\n".join([
        "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
        "gain_db = 57.74",
        "middle_mv = -2.11280e+01",
        "width1              =  5.046933e-09 targ=  3.632748e-08 trig=  3.128054e-08",
        "cycle 2 release_ns = 0.34478 hold_v = 1.78867",
        "gain_db = 58.66",
    ])
    figures = crossed.parse_figures(text)
    assert figures["gain_db"] == [57.74, 58.66]
    assert figures["middle_mv"] == [-21.128]
    assert figures["width1"] == [5.046933e-09]
    assert figures["release_ns"] == [0.34478]
    assert figures["hold_v"] == [1.78867]
    assert "targ" not in figures and "trig" not in figures
    assert crossed.analysis_temperatures(text) == [85.0]


def test_empty_or_garbled_value_is_no_figure():
    figures = crossed.parse_figures("y_ns = \ngain_db = abc\nphase_margin_deg = 6l.2\n")
    assert figures == {}


def test_worst_value_in_both_orders():
    check = crossed.Check("top_mv", -40, 40, "rail error")
    for values in ([10.0, -39.0, 25.0], [25.0, -39.0, 10.0]):
        result = crossed.judge(check, {"top_mv": values}, HOT_LOW)
        assert result["status"] == "pass"
        assert result["value"] == -39.0
    for values in ([-41.0, 39.5], [39.5, -41.0]):
        result = crossed.judge(check, {"top_mv": values}, HOT_LOW)
        assert result["status"] == "fail"
        assert result["value"] == -41.0


def test_lower_limit_and_supply_dependent_limit():
    margin_check = crossed.Check("phase_margin_deg", 45, None, "stability")
    assert crossed.judge(margin_check, {"phase_margin_deg": [61.8]}, HOT_LOW)["status"] == "pass"
    assert crossed.judge(margin_check, {"phase_margin_deg": [30.9]}, HOT_LOW)["status"] == "fail"
    assert crossed.judge(margin_check, {"phase_margin_deg": [-61.8]}, HOT_LOW)["status"] == "fail"
    level = crossed.Check("top_high_v", lambda corner: corner.vdd - 0.1, None, "top output reaches VIN")
    assert crossed.judge(level, {"top_high_v": [4.70]}, HOT_LOW)["status"] == "pass"
    assert crossed.judge(level, {"top_high_v": [4.70]}, crossed.CROSSINGS["ff_cold_high"])["status"] == "fail"


def test_missing_or_infinite_figure_never_passes():
    check = crossed.Check("gain_db", 50, None, "gain")
    assert crossed.judge(check, {}, HOT_LOW)["status"] == "error"
    assert crossed.judge(check, {"gain_db": [math.nan]}, HOT_LOW)["status"] == "fail"
    shown = crossed.Check("crossover_mhz", None, None, "loop closes")
    assert crossed.judge(shown, {"crossover_mhz": [7.97]}, HOT_LOW)["status"] == "pass"
    assert crossed.judge(shown, {}, HOT_LOW)["status"] == "error"


def test_failures_found_and_titles_ignored():
    text = "\n".join([
        "Circuit: error amplifier open-loop gain across the input common mode",
        "Reset re-loads circuit error amplifier open-loop gain",
        "Warning: Dynamic gmin stepping failed",
        "Error: measure  tx  when(WHEN) : out of interval",
        " meas tran tx when v(a)=10 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vdnw#branch\"",
        "tran simulation(s) aborted",
    ])
    found = crossed.failure_lines(text)
    assert len(found) == 4
    assert not any(line.startswith("Circuit") for line in found)
    tolerated = crossed.failure_lines(text, ("Timestep too small", "simulation(s) aborted"))
    assert len(tolerated) == 2


DECK = """\
title
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ladder.sp
.temp 27
.param vdd=5.0 enable=1
.param vpad=1.8
vdnw dnw 0 5.25
.end
"""


def test_deck_rewritten_for_the_crossing():
    bench = crossed.Bench("test", "vdd", [], pad="vpad",
                          literals=[(r"^vdnw dnw 0 .*$", lambda corner: f"vdnw dnw 0 {corner.vdd / 3:.4f}")])
    source = Path("/work/project/benches/blocks")
    text = crossed.rewrite_deck(DECK, bench, HOT_LOW, source)
    lines = text.splitlines()
    assert lines[1] == ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff"
    assert lines[2].endswith("continuous/parameters_res_low.spice")
    assert lines[3].endswith("continuous/parameters_cap_low.spice")
    assert ".temp 85" in lines and ".temp 27" not in lines
    assert ".include /work/project/circuits/ladder.sp" in lines
    assert ".param vdd=4.75 enable=1" in lines
    assert ".param vpad=1.71" in lines
    assert "vdnw dnw 0 1.5833" in lines


def test_deck_without_corner_or_supply_is_refused():
    bench = crossed.Bench("test", "supply", [])
    with pytest.raises(ValueError):
        crossed.rewrite_deck(DECK, bench, HOT_LOW, Path("/"))
    plain = crossed.Bench("test", "vdd", [])
    with pytest.raises(ValueError):
        crossed.rewrite_deck(DECK.replace(".lib", "* .lib"), plain, HOT_LOW, Path("/"))


def test_typical_corner_keeps_nominal_passives():
    bench = crossed.Bench("test", "vdd", [], pad="vpad")
    text = crossed.rewrite_deck(DECK, bench, crossed.EXTRA["tt"], Path("/"))
    assert "parameters_res" not in text and ".param vdd=5.0 enable=1" in text


def run_fake_bench(tmp_path, monkeypatch, control, settings=crossed.SETTINGS):
    # an empty corner library stands in for the kit's, which takes seconds to load
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.endl tt\n.lib ss\n.param corner_factor=1\n.endl ss\n")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / ".spiceinit").write_text("\n".join(settings) + "\n")
    (blocks / "fake.sp").write_text(
        f"fake\n.lib {library} tt\n.param vdd=5.0\n"
        "v1 a 0 {vdd}\nr1 a 0 1k\n.control\nset num_threads=1\n" + control + ".endc\n.end\n")
    monkeypatch.setattr(crossed, "BLOCKS", blocks)
    monkeypatch.setattr(crossed, "OUT", tmp_path / "out")
    bench = crossed.Bench("fake block", "vdd", [crossed.Check("current_ma", 5.0, 5.5, "ohm's law")])
    return crossed.run_one("fake", bench, "ss_cold_high", crossed.CROSSINGS["ss_cold_high"], 120)


def test_run_judges_printed_figure(tmp_path, monkeypatch):
    result = run_fake_bench(tmp_path, monkeypatch, "op\nlet i = -1000*i(v1)\necho \"current_ma = $&i\"\n")
    assert result["status"] == "pass", result
    assert result["checks"][0]["value"] == pytest.approx(5.25, rel=0.02)


def test_run_without_figure_fails(tmp_path, monkeypatch):
    result = run_fake_bench(tmp_path, monkeypatch, "op\n")
    assert result["status"] == "error"
    assert result["checks"][0]["note"] == "no figure printed"


def test_run_with_failed_measure_fails(tmp_path, monkeypatch):
    control = "tran 1n 10n\nmeas tran t when v(a)=100 rise=1\necho \"current_ma = 5.2\"\n"
    result = run_fake_bench(tmp_path, monkeypatch, control)
    assert result["status"] == "error"
    assert any("measure" in problem for problem in result["problems"])


def test_deck_runs_with_the_signoff_settings(tmp_path, monkeypatch):
    control = "op\nlet i = -1000*i(v1)\necho \"current_ma = $&i\"\n"
    result = run_fake_bench(tmp_path, monkeypatch, control)
    assert result["status"] == "pass", result
    copied = tmp_path / "out" / "ss_cold_high" / "fake" / ".spiceinit"
    assert copied.read_text().splitlines() == list(crossed.SETTINGS)


def test_deck_without_the_signoff_settings_fails(tmp_path, monkeypatch):
    control = "op\necho \"current_ma = 5.2\"\n"
    result = run_fake_bench(tmp_path, monkeypatch, control, settings=("set num_threads=1",))
    assert result["status"] == "error"
    assert "lacks set ng_nomodcheck" in result["problems"][0]


def test_settings_read_from_the_log():
    assert crossed.settings_read("Note: Compatibility modes selected: hs a\n")
    assert not crossed.settings_read("Note: No compatibility mode selected!\n")
    assert not crossed.settings_read("Note: Compatibility modes selected: ps\n")


def test_shell_path_resolved_for_the_copy():
    deck = DECK.replace(".end\n", "shell PYTHONPATH=../.. python3 -m tavmeas.blocks x.sp x.raw\n.end\n")
    bench = crossed.Bench("test", "vdd", [], pad="vpad")
    text = crossed.rewrite_deck(deck, bench, HOT_LOW, Path("/work/project/benches/blocks"))
    assert "shell PYTHONPATH=/work/project python3 -m tavmeas.blocks x.sp x.raw" in text.splitlines()
