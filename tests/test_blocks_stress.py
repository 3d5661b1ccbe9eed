import pytest

from tavmeas import blocks

CELL = """\
.subckt pair in out mid vm1 gnd
xn out in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp mid out vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""

DECK = """\
pair of devices under stress
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cell.sp
{instances}
.control
tran 0.1n 5n
.endc
.end
"""

TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
# the out node reaches 2.1 V only in the last sample, which the window below leaves out
NODES = {
    "time": TIME,
    "in": [3.0, 0.2, 1.2, 0.0, 0.0],
    "out": [0.0, 0.2, 0.3, 1.7, 2.1],
    "xa.mid": [0.0, 0.0, 0.0, 0.0, 0.0],
    "xb.mid": [0.0, 0.9, 0.0, -0.5, 0.0],
    "vm1": [1.0, 1.0, 1.0, 1.0, 1.0],
    "quiet": [1, 1, 1, 0, 1],
}


def write_raw(path, nodes):
    names = list(nodes)
    points = len(nodes["time"])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name in ("time", "quiet") else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{nodes[names[0]][point]:.6e}")
        for name in names[1:]:
            lines.append(f"\t{nodes[name][point]:.6e}")
    path.write_text("\n".join(lines) + "\n")


def bench(tmp_path, instances, nodes=NODES):
    (tmp_path / "cell.sp").write_text(CELL)
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.format(instances=instances))
    raw = tmp_path / "bench.raw"
    write_raw(raw, nodes)
    return str(deck), str(raw)


FORWARD = "xa in out xa.mid vm1 0 pair\nxb in out xb.mid vm1 0 pair"
BACKWARD = "xb in out xb.mid vm1 0 pair\nxa in out xa.mid vm1 0 pair"


@pytest.mark.parametrize("instances", [FORWARD, BACKWARD])
def test_worst_pair_in_both_orders(tmp_path, instances):
    deck, raw = bench(tmp_path, instances)
    _, _, _, peak, steady = blocks.measure(deck, raw, window=(0.5e-9, 3.5e-9), steady_mask="quiet")
    assert peak.volts == pytest.approx(2.2)
    assert (peak.device, peak.pair) == ("xb.xp", "dg") and peak.time == pytest.approx(3e-9)
    # 3 ns is not quiet, so the nmos gate at 1.2 V sets the steady figure
    assert steady.volts == pytest.approx(1.2)
    assert steady.pair == "gs" and steady.time == pytest.approx(2e-9)


def test_known_answer_and_mask(tmp_path):
    deck, raw = bench(tmp_path, "xa in out xa.mid vm1 0 pair")
    _, _, _, whole, _ = blocks.measure(deck, raw)
    assert whole.volts == pytest.approx(3.0)
    assert whole.device == "xa.xn" and whole.pair == "dg" and whole.time == 0.0
    _, _, _, late, _ = blocks.measure(deck, raw, window=(3.5e-9, 4.5e-9))
    assert late.volts == pytest.approx(2.1)
    assert late.device == "xa.xn" and late.pair == "dg"


def test_main_prints_figures(tmp_path, capsys):
    deck, raw = bench(tmp_path, FORWARD)
    code = blocks.main([deck, raw, "--name", "shifter", "--window", "0.5e-9", "3.5e-9", "--steady", "quiet",
                        "--over", "2.0"])
    assert code == 0
    lines = capsys.readouterr().out.splitlines()
    assert "shifter_peak_v = 2.2" in lines
    assert "shifter_steady_v = 1.2" in lines
    over = [line for line in lines if line.startswith("over ")]
    assert over == ["over 2 V: xb.xp (dg) 2.2000"]


def test_each_pair_printed_under_a_prefix(tmp_path, capsys):
    deck, raw = bench(tmp_path, FORWARD)
    assert blocks.main([deck, raw, "--plain", "--under", "xb.", "--each"]) == 0
    lines = capsys.readouterr().out.splitlines()
    # xb's own devices see 3 V from in to out at the start, and xb's pmos 2.2 V at 3 ns
    assert "peak_v = 3" in lines
    assert "peak_n_gd_v = 3" in lines
    assert "peak_p_gd_v = 2.2" in lines
    assert "peak_p_ds_v = 1.5" in lines
    # bodies sit on the sources, so no body pair is printed
    assert not any("b_v" in line for line in lines)
    assert not any(line.startswith("peak_xa") for line in lines)


def test_devices_under_a_path(tmp_path):
    deck, raw = bench(tmp_path, FORWARD)
    _, _, _, peak, _ = blocks.measure(deck, raw, window=(0.5e-9, 3.5e-9), under="xa.")
    assert peak.volts == pytest.approx(1.7) and peak.device.startswith("xa.")
    with pytest.raises(blocks.StressError):
        blocks.measure(deck, raw, under="xc.")


def test_missing_node_fails(tmp_path, capsys):
    nodes = {name: values for name, values in NODES.items() if name != "xb.mid"}
    deck, raw = bench(tmp_path, FORWARD, nodes)
    assert blocks.main([deck, raw]) == 1
    assert "error: stress_peak_v not measured" in capsys.readouterr().err


def test_garbled_or_missing_raw_fails(tmp_path, capsys):
    deck, raw = bench(tmp_path, FORWARD)
    with open(raw, "w") as handle:
        handle.write("Title: test\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(in)\tvoltage\n"
                     "Values:\n 0\t0.0\n\tabc\n")
    assert blocks.main([deck, raw]) == 1
    assert blocks.main([deck, str(tmp_path / "absent.raw")]) == 1
    assert capsys.readouterr().err.count("error:") == 2


def test_missing_include_or_empty_window_fails(tmp_path):
    deck, raw = bench(tmp_path, FORWARD)
    (tmp_path / "cell.sp").unlink()
    assert blocks.main([deck, raw]) == 1
    deck, raw = bench(tmp_path, FORWARD)
    assert blocks.main([deck, raw, "--window", "6e-9", "7e-9"]) == 1
    assert blocks.main([deck, raw, "--window", "3e-9", "1e-9"]) == 1
    assert blocks.main([deck, raw, "--steady", "absent"]) == 1


def test_steady_mask_without_samples_fails(tmp_path, capsys):
    nodes = dict(NODES, quiet=[0, 0, 0, 0, 0])
    deck, raw = bench(tmp_path, FORWARD, nodes)
    assert blocks.main([deck, raw, "--steady", "quiet"]) == 1
    assert "holds no sample" in capsys.readouterr().err
