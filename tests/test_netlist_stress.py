import numpy as np
import pytest

from tavmeas.netlist import NetlistError, flatten
from tavmeas.stress import settled_mask, worst_pair

DECK = """
.subckt cell a b vdd gnd
Xn b a gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp b a vdd vdd sky130_fd_pr__pfet_01v8
+ w=2 l=0.15
Xr a b gnd sky130_fd_pr__res_high_po w=0.69 l=10
.ends cell
.subckt top in out vdd gnd
x1 in mid vdd gnd cell
x2 mid out vdd gnd cell
.ends
xdut in out vdd 0 top
"""


def test_flatten_maps_ports_and_inner_nets():
    devices = {device.name: device for device in flatten(DECK)}
    assert sorted(devices) == ["xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp"]
    assert devices["xdut.x1.xn"].terminals() == {"d": "xdut.mid", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.x2.xp"].terminals() == {"d": "out", "g": "xdut.mid", "s": "vdd", "b": "vdd"}


def test_flatten_rejects_unknown_and_garbled():
    with pytest.raises(NetlistError):
        flatten("xdut a b nothere\n")
    with pytest.raises(NetlistError):
        flatten(".subckt c a b\nXn a b sky130_fd_pr__nfet_01v8 w=1\n.ends\nx1 a b c\n")
    with pytest.raises(NetlistError):
        flatten(".subckt c a b\n")


def make_waves(first, second):
    time = np.linspace(0, 10e-9, 11)
    return {"time": time, "in": np.zeros_like(time), "xdut.mid": first, "out": second,
            "vdd": np.full_like(time, 1.8)}


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pair_picks_the_largest_in_either_order(swap):
    devices = flatten(DECK)
    small = np.full(11, 0.5)
    large = np.full(11, 0.5)
    large[4] = 2.3
    first, second = (large, small) if swap else (small, large)
    waves = make_waves(first, second)
    result = worst_pair(waves, devices, np.ones(11, dtype=bool))
    assert result.volts == pytest.approx(2.3)
    # the 2.3 v node is the drain of x1's pair when swapped, else x2's
    assert result.device.startswith("xdut.x1.") if swap else result.device.startswith("xdut.x2.")
    assert result.time == pytest.approx(4e-9)


def test_settled_mask_skips_a_guard_after_each_event():
    time = np.linspace(0, 10e-9, 101)
    mask = settled_mask(time, [2e-9, 6e-9], 1e-9)
    assert mask[int(1.5e-9 / 1e-10)]
    assert not mask[int(2.5e-9 / 1e-10)]
    assert mask[int(3.5e-9 / 1e-10)]
    assert not mask[int(6.9e-9 / 1e-10)]


def test_empty_window_fails():
    devices = flatten(DECK)
    waves = make_waves(np.zeros(11), np.zeros(11))
    with pytest.raises(ValueError):
        worst_pair(waves, devices, np.zeros(11, dtype=bool))
