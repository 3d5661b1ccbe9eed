import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import finger_bins as bins

CELL = """\
.subckt stage in out vdd gnd
* wide enough in two copies
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 m=2 ad=1 as=1
+ pd=1 ps=1 nrd=0.1 nrs=0.1
Xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1 as=1 pd=1 ps=1 nrd=0.1 nrs=0.1
Xcap out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
"""


def test_wide_devices_by_total_width(tmp_path):
    (tmp_path / "stage.sp").write_text(CELL)
    found = bins.wide_devices(tmp_path)
    assert [device.label for device in found] == ["stage.xp"]
    device = found[0]
    assert device.total == 24 and device.finger == 6 and device.model == "sky130_fd_pr__pfet_01v8_hvt"


def test_no_wide_device_or_unreadable_width_fails(tmp_path):
    (tmp_path / "stage.sp").write_text(CELL.replace("m=2", "m=1"))
    with pytest.raises(ValueError):
        bins.wide_devices(tmp_path)
    (tmp_path / "stage.sp").write_text(CELL.replace("w=12", "w={width}"))
    with pytest.raises(ValueError):
        bins.wide_devices(tmp_path)


def test_resistance_scaled_to_the_whole_device():
    device = bins.Device("stage", "xp", "sky130_fd_pr__pfet_01v8_hvt", 12, 0.15, 2, 2)
    # 10 fingers of 5 um carry 50 mA at 50 mV: 1 ohm for 50 um, so 50/24 ohm for 24 um
    assert bins.resistance(device, 5.0, 0.05) == pytest.approx(50 / 24)


def test_step_against_the_best_finger_in_either_order():
    assert bins.step({5.0: 1.2, 7.0: 0.6, 10.0: 0.61}, 5.0) == pytest.approx(2.0)
    assert bins.step({5.0: 0.6, 7.0: 1.2, 10.0: 0.9}, 7.0) == pytest.approx(2.0)
    assert bins.step({5.0: 0.6, 7.0: 1.2}, 5.0) == pytest.approx(1.0)


def test_currents_read_only_under_the_signoff_settings():
    log = "Note: Compatibility modes selected: hs a\ni(vd0) = -1.0e-03\ni(vd1) = 2.0e-03\n"
    assert bins.read_currents(log, 2) == [1e-3, 2e-3]
    with pytest.raises(RuntimeError):
        bins.read_currents(log.replace("hs a", "ps"), 2)
    with pytest.raises(RuntimeError):
        bins.read_currents(log, 3)
    with pytest.raises(RuntimeError):
        bins.read_currents(log.replace("2.0e-03", "0.0"), 2)
