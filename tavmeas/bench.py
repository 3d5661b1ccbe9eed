"""Figures of the tavstack testbenches, printed as 'name = number' for the sign-off tool.

Run after a deck, from the project root: python3 -m tavmeas.bench BENCH [RUN_FOLDER].
The run folder defaults to $SIGNOFF_DIR and must hold BENCH.raw, run.sp and cells.spice, and for the benches that
start from an operating point (powerdown, wakeup, idle and the power_up benches) also the deck's run.log.
"""

import os
import sys

import numpy as np

from .netlist import flatten, read_deck
from .raw import read_raw, signal
from .stress import settled_mask, transition_times, worst_pair
from .waves import (MeasureError, average, crossings, efficiency_percent, moving_average, overshoot_percent,
                    peak_to_peak, phase_margin, settling_time)
from .waves import drift_under_tones
from .waves import tones as fit_tones

TARGET = 1.8
AVERAGE_CYCLES = 20
STEADY_GUARD = 1e-9

# a window opens only on settled loops: cycle averages over its first and last cycles may differ by this much
SETTLE_CYCLES = 5
VOUT_DRIFT = 4e-3
RAIL_DRIFT = 10e-3

# a wake-up counts as settled once the output has stayed inside the band this long
WAKEUP_HOLD = 0.4e-6
SEQUENCER_OUTPUTS = ("xdut.bias_en", "xdut.ea_en", "xdut.drv_en", "xdut.ss_en")
BRIDGE = "xdut.xps.xbridge."

# power-down: whole clock cycles averaged after the operating point
POWERDOWN_CYCLES = 100

# a ramped power-up is read as a static state over its last 50 us
POWER_UP_WINDOW = 50e-6
TRANSIENT_FALLBACK = "transient op started"


class Run:
    def __init__(self, folder, bench):
        self.folder = folder
        raw_path = os.path.join(folder, f"{bench}.raw")
        self.waves = read_raw(raw_path)
        if "time" not in self.waves:
            raise MeasureError(f"{raw_path} is not a transient")
        self.time = np.real(self.waves["time"])
        self._devices = None

    def wave(self, name):
        return np.real(signal(self.waves, name))

    @property
    def devices(self):
        if self._devices is None:
            paths = [os.path.join(self.folder, name) for name in ("cells.spice", "run.sp")]
            missing = [path for path in paths if not os.path.exists(path)]
            if missing:
                raise MeasureError(f"missing {', '.join(missing)}")
            self._devices = flatten(read_deck(*paths))
        return self._devices

    def clock_edges(self):
        edges = crossings(self.time, self.wave("clk"), 0.5 * self.wave("clk").max(), +1)
        if len(edges) < 2:
            raise MeasureError("the clock does not run")
        return np.array(edges)

    def period(self):
        return float(np.median(np.diff(self.clock_edges())))

    def window_edges(self, count):
        edges = self.clock_edges()
        if len(edges) <= count:
            raise MeasureError(f"fewer than {count} clock cycles")
        return edges[-count - 1:]

    def stress(self, start, stop, events=()):
        mask = (self.time >= start) & (self.time <= stop)
        peak = worst_pair(self.waves, self.devices, mask)
        steady = None
        if events is not None:
            quiet = mask & settled_mask(self.time, events, STEADY_GUARD)
            steady = worst_pair(self.waves, self.devices, quiet)
        return peak, steady

    def edge_events(self, start, stop):
        """Crossings of PWM, LX, the three bridge gates and the sequencer outputs, each at the middle of its swing.

        A forced edge starts with the gates, up to 0.6 ns before LX moves, so LX alone does not mark it, and the
        gate drive's level shifters switch up to 1 ns before the gates, so PWM marks the start of every edge.
        """
        vin = float(np.median(self.wave("vin")))
        vm1 = float(np.median(self.wave("xdut.vm1")))
        vm2 = float(np.median(self.wave("xdut.vm2")))
        names = [("xdut.pwm", 0.5 * vm1), ("lx", 0.5 * vin), (BRIDGE + "gt", 0.5 * (vm2 + vin)),
                 (BRIDGE + "gm", 0.5 * (vm1 + vm2)), (BRIDGE + "gb", 0.5 * vm1)]
        for name in SEQUENCER_OUTPUTS:
            if name in self.waves:
                names.append((name, 0.5 * vm1))
        return transition_times(self.waves, names, start, stop)


def emit(name, value, unit=""):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def edge_context(run, moment):
    """Where a sample sits against LX's nearest edge, and the inductor current there."""
    vin = float(np.median(run.wave("vin")))
    inductor = float(np.interp(moment, run.time, run.wave("i(lout)")))
    lx = run.wave("lx")
    edges = [(abs(edge - moment), edge, "rising") for edge in crossings(run.time, lx, 0.5 * vin, +1)]
    edges += [(abs(edge - moment), edge, "falling") for edge in crossings(run.time, lx, 0.5 * vin, -1)]
    if not edges:
        return f"LX does not cross VIN/2 in the run, inductor current {1e3 * inductor:.1f} mA"
    _, edge, direction = min(edges)
    offset = (moment - edge) * 1e9
    side = "after" if offset >= 0 else "before"
    return (f"{abs(offset):.2f} ns {side} LX's {direction} edge at {edge * 1e9:.3f} ns, "
            f"inductor current {1e3 * inductor:.1f} mA")


def print_stress(run, prefix, peak, steady):
    emit(f"{prefix}stress_peak_v", peak.volts)
    note(f"{prefix}stress_peak_v set by {peak.device} ({peak.pair}) at {peak.time * 1e9:.3f} ns, "
         f"{edge_context(run, peak.time)}")
    if steady is not None:
        emit(f"{prefix}stress_steady_v", steady.volts)
        note(f"{prefix}stress_steady_v set by {steady.device} ({steady.pair}) at {steady.time * 1e9:.3f} ns, "
             f"{edge_context(run, steady.time)}")


def domain_waves(run):
    vin, vm1, vm2 = run.wave("vin"), run.wave("xdut.vm1"), run.wave("xdut.vm2")
    return {"bottom": vm1, "middle": vm2 - vm1, "top": vin - vm2}, vin


def rail_error(run, start, stop):
    """Largest cycle-averaged departure of a domain from a third of VIN, in volts, with its sign."""
    domains, vin = domain_waves(run)
    third = average(run.time, vin, start, stop) / 3
    errors = [average(run.time, wave, start, stop) - third for wave in domains.values()]
    return max(errors, key=abs)


def check_settled(run, edges, names=("vout", "xdut.vm1", "xdut.vm2"), strict=True, prefix=""):
    """Fail unless the cycle averages of VOUT and the rails agree between the first and last cycles of a window.

    With strict off the drifts are only printed, for a testbench whose figures come after an event that
    moves the converter anyway.
    """
    if len(edges) < 2 * SETTLE_CYCLES + 1:
        raise MeasureError(f"a settling check needs {2 * SETTLE_CYCLES} cycles")
    first = (edges[0], edges[SETTLE_CYCLES])
    last = (edges[-1 - SETTLE_CYCLES], edges[-1])
    for name in names:
        wave = run.wave(name)
        drift = average(run.time, wave, *last) - average(run.time, wave, *first)
        limit = VOUT_DRIFT if name == "vout" else RAIL_DRIFT
        emit(f"{prefix}drift_{name.split('.')[-1]}_mv", 1e3 * drift)
        if strict and abs(drift) > limit:
            raise MeasureError(f"{name} moved {1e3 * drift:.1f} mV across the window, so its loops had not settled")


def print_window_start(run, edges):
    emit("lx_at_gb_rise_first_v", gb_rise_lx(run, edges[0], edges[1]))
    emit("rail_error_first_mv", 1e3 * rail_error(run, edges[0], edges[1]))


def gb_rise_lx(run, start, stop):
    gb = run.wave(BRIDGE + "gb")
    half = 0.5 * float(np.median(run.wave("xdut.vm1")))
    values = []
    for moment in crossings(run.time, gb, half, +1):
        if start <= moment <= stop:
            values.append(float(np.interp(moment, run.time, run.wave("lx"))))
    if not values:
        raise MeasureError("GB never rises in the window")
    return max(values)


def steady(run):
    edges = run.window_edges(AVERAGE_CYCLES)
    start, stop = float(edges[0]), float(edges[-1])
    check_settled(run, edges)
    print_window_start(run, edges)
    vout = run.wave("vout")
    iout = run.wave("i(vload)")
    emit("vout_avg_v", average(run.time, vout, start, stop))
    emit("ripple_mv", 1e3 * peak_to_peak(run.time, vout, start, stop))
    emit("efficiency_pct", efficiency_percent(run.time, vout, iout, run.wave("vsup"), -run.wave("i(vsup)"), start, stop))
    emit("iout_ma", 1e3 * average(run.time, iout, start, stop))
    emit("rail_error_mv", 1e3 * rail_error(run, start, stop))
    lx = run.wave("lx")
    emit("lx_min_v", float(lx[(run.time >= start) & (run.time <= stop)].min()))
    emit("lx_at_gb_rise_v", gb_rise_lx(run, start, stop))
    peak, quiet = run.stress(start, stop, run.edge_events(start, stop))
    print_stress(run, "", peak, quiet)


def load_step(run):
    period = run.period()
    load = run.wave("i(vload)")
    middle = load.min() + 0.75 * (load.max() - load.min())
    ups = crossings(run.time, load, middle, +1)
    downs = crossings(run.time, load, middle, -1)
    if not ups or not downs or downs[0] < ups[0]:
        raise MeasureError("the load does not step up and back")
    step_up, step_down = ups[0], downs[0]
    # the windows before the step end where the load starts to move, not at its 75 % point
    starts = crossings(run.time, load, load.min() + 0.05 * (load.max() - load.min()), +1)
    step_start = max(moment for moment in starts if moment <= step_up)
    edges = run.clock_edges()
    before_edges = edges[edges < step_start][-2 * SETTLE_CYCLES - 1:]
    check_settled(run, before_edges)
    print_window_start(run, before_edges)
    vout = run.wave("vout")
    before = average(run.time, vout, step_start - AVERAGE_CYCLES * period, step_start)
    after = vout[(run.time >= step_up) & (run.time <= step_down)]
    emit("dip_mv", 1e3 * (before - float(after.min())))
    seconds, settled = settling_time(run.time, vout, TARGET, 0.02, step_up, period, stop=step_down)
    if not settled:
        raise MeasureError(f"the output had not settled {seconds * 1e6:.2f} us after the step, when the load stepped back")
    emit("settle_us", seconds * 1e6)
    lx = run.wave("lx")
    emit("lx_min_v", float(lx[run.time >= step_up - 100e-9].min()))
    emit("lx_at_gb_rise_worst_v", gb_rise_lx(run, step_up - 100e-9, run.time[-1]))
    peak, _ = run.stress(step_up - 100e-9, run.time[-1], None)
    print_stress(run, "", peak, None)


def idle(run):
    # the run starts from the power-down operating point, or from a supply ramp
    check_operating_point(run.folder)
    start = run.time[-1] - 500e-9
    for name in ("xdut.bias_en", "xdut.ea_en", "xdut.drv_en"):
        level = run.wave(name)[run.time >= start]
        if level.min() < 0.5 * float(np.median(run.wave("xdut.vm1"))):
            raise MeasureError(f"{name} is not high through the idle window")
    edges = [moment for moment in crossings(run.time, run.wave("lx"), 0.5 * float(np.median(run.wave("vsup")))) if moment >= start]
    if edges:
        raise MeasureError(f"LX switched {len(edges)} times in the idle window")
    emit("supply_current_ma", 1e3 * average(run.time, -run.wave("i(vsup)"), start, run.time[-1]))


def settled_and_held(run, vout, event, period):
    """Settling time after event, failing unless the output then stayed inside the band for WAKEUP_HOLD."""
    seconds, settled = settling_time(run.time, vout, TARGET, 0.02, event, period)
    held = run.time[-1] - (event + seconds)
    if not settled or held < WAKEUP_HOLD - period:
        raise MeasureError(f"the output was inside the 2 % band for only {held * 1e6:.2f} us at the end of the run, "
                           f"so its settling time of at least {seconds * 1e6:.2f} us is not shown")
    return seconds


def wakeup(run):
    # the run starts from the power-down operating point
    check_operating_point(run.folder)
    enable = _enable_edge(run, +1)
    _wake_figures(run, enable)
    peak, _ = run.stress(run.time[0], run.time[-1], None)
    print_stress(run, "", peak, None)


def power_up_wake(run):
    """A wake-up from the state that a supply ramp from 0 V left, timed from EN's rise once the supply is up.

    With EN high from the start the converter wakes during the ramp, and the times count from the supply being up.
    """
    check_operating_point(run.folder)
    arrived = crossings(run.time, run.wave("vsup"), 0.999 * float(run.wave("vsup")[-1]), +1)
    if not arrived:
        raise MeasureError("the supply does not reach its final level")
    since = 0.0
    if run.wave("en")[0] > 0.5 * float(run.wave("en").max()):
        note("EN is high from the start, so the figures count from the supply being up")
        enable = arrived[0]
    else:
        enable = since = _enable_edge(run, +1)
        if arrived[0] >= enable:
            raise MeasureError("EN rises before the supply is up")
    emit("enable_after_supply_us", 1e6 * (enable - arrived[0]))
    before = run.time <= enable
    for name in ("xdut.vm1", "xdut.vm2", BRIDGE + "gb", "xdut.xgd.xtiming.hold"):
        emit(f"{name.split('.')[-1]}_at_enable_v", float(np.interp(enable, run.time, run.wave(name))))
    quiet = before & (run.time >= enable - 1e-6)
    held = worst_pair(run.waves, run.devices, quiet)
    emit("stress_before_enable_v", held.volts)
    note(f"stress_before_enable_v set by {held.device} ({held.pair}) at {1e6 * held.time:.3f} us")
    _wake_figures(run, enable, since)
    peak, _ = run.stress(enable, run.time[-1], None)
    print_stress(run, "", peak, None)


def _wake_figures(run, enable, since=None):
    """Settling and overshoot from enable, and the sequencer's outputs counted from enable as they first rise after since."""
    since = enable if since is None else since
    period = run.period()
    vout = run.wave("vout")
    emit("settle_us", settled_and_held(run, vout, enable, period) * 1e6)
    emit("overshoot_pct", overshoot_percent(run.time, vout, TARGET, enable, period))
    half = 0.5 * float(np.median(run.wave("xdut.vm1")))
    for name in ("bias_en", "drv_en", "ss_en"):
        rises = [moment for moment in crossings(run.time, run.wave("xdut." + name), half, +1) if moment > since]
        if not rises:
            raise MeasureError(f"{name} never rises")
        emit(f"{name}_ns", (rises[0] - enable) * 1e9)


def wakeup_restart(run):
    disable = _enable_edge(run, -1)
    returned = _enable_edge(run, +1)
    if returned <= disable:
        raise MeasureError("EN rises before it falls")
    period = run.period()
    edges = run.clock_edges()
    check_settled(run, edges[edges < disable][-2 * SETTLE_CYCLES - 1:], strict=False)
    vout = run.wave("vout")
    emit("settle_us", settled_and_held(run, vout, returned, period) * 1e6)
    emit("low_us", (returned - disable) * 1e6)
    emit("vout_min_v", float(vout[run.time >= disable].min()))
    half = 0.5 * float(np.median(run.wave("xdut.vm1")))
    rises = [moment for moment in crossings(run.time, run.wave("xdut.ss_en"), half, +1) if moment > returned]
    if not rises:
        raise MeasureError("ss_en never rises after EN returns")
    emit("ss_en_ns", (rises[0] - returned) * 1e9)
    peak, _ = run.stress(disable, run.time[-1], None)
    print_stress(run, "", peak, None)


def sleep(run):
    disable = _enable_edge(run, -1)
    edges = run.clock_edges()
    before_edges = edges[edges < disable][-2 * SETTLE_CYCLES - 1:]
    check_settled(run, before_edges, strict=False)
    print_window_start(run, before_edges)
    reference = run.wave("xdut.xctl.vss")
    floor = run.wave("xdut.xctl.xramp.vbot")
    if reference[-1] >= floor[-1]:
        raise MeasureError(f"the run ended with the soft-start reference at {reference[-1]:.3f} V, above the ramp floor of {floor[-1]:.3f} V")
    below = crossings(run.time, reference - floor, 0.0, -1)
    emit("reference_below_floor_us", (below[-1] - disable) * 1e6)
    after = run.time >= disable
    emit("vout_min_v", float(run.wave("vout")[after].min()))
    emit("lx_min_v", float(run.wave("lx")[after].min()))
    emit("lx_max_v", float(run.wave("lx")[after].max()))
    peak, _ = run.stress(disable, run.time[-1], None)
    print_stress(run, "", peak, None)


def check_operating_point(folder):
    """Fail when ngspice reached the operating point by its transient fallback, which is not a DC solution."""
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        raise MeasureError(f"{log} is missing")
    with open(log, errors="replace") as handle:
        if TRANSIENT_FALLBACK in handle.read().lower():
            raise MeasureError("ngspice reached the operating point by its transient fallback, not by Newton iteration")


def powerdown(run):
    # the transient's first sample is the DC operating point
    check_operating_point(run.folder)
    first = run.time == run.time[0]
    steady = -float(run.wave("i(vsup)")[0])

    # the clock runs in power-down, so its current counts if it draws any
    edges = run.window_edges(POWERDOWN_CYCLES)
    clocked = average(run.time, -run.wave("i(vsup)"), edges[0], edges[-1])
    emit("operating_point_current_ua", 1e6 * steady)
    emit("clocked_current_ua", 1e6 * clocked)
    emit("supply_current_ua", 1e6 * max(steady, clocked))
    emit("vm1_v", float(run.wave("xdut.vm1")[0]))
    emit("vm2_v", float(run.wave("xdut.vm2")[0]))

    held = worst_pair(run.waves, run.devices, first)
    _, clocked_stress = run.stress(run.time[0], run.time[-1], [])
    worst, where = max((held, "the operating point"), (clocked_stress, "the clocked transient"),
                       key=lambda pair: pair[0].volts)
    emit("stress_steady_v", worst.volts)
    note(f"stress_steady_v set by {worst.device} ({worst.pair}) in {where}")


def power_up(run):
    """The power-down state that a supply ramp from 0 V leaves, read over the run's last 50 us."""
    vin = run.wave("vin")
    final = float(vin[-1])
    arrived = crossings(run.time, run.wave("vsup"), 0.999 * final, +1)
    if not arrived:
        raise MeasureError("the supply does not reach its final level")
    start = run.time[-1] - POWER_UP_WINDOW
    if start <= arrived[0]:
        raise MeasureError(f"the run ends {1e6 * (run.time[-1] - arrived[0]):.1f} us after VIN is up, "
                           f"short of the {1e6 * POWER_UP_WINDOW:.0f} us window")
    emit("after_ramp_us", 1e6 * (run.time[-1] - arrived[0]))
    last = run.time >= start
    for name in ("xdut.vm1", "xdut.vm2"):
        wave = run.wave(name)
        emit(f"{name.split('.')[-1]}_v", float(wave[-1]))
        emit(f"{name.split('.')[-1]}_drift_mv", 1e3 * float(wave[-1] - wave[last][0]))
    emit("rail_error_mv", 1e3 * max((float(wave[-1]) - final / 3 for wave in domain_waves(run)[0].values()), key=abs))
    emit("supply_current_ua", 1e6 * average(run.time, -run.wave("i(vsup)"), start, run.time[-1]))
    steady = worst_pair(run.waves, run.devices, last)
    emit("stress_steady_v", steady.volts)
    note(f"stress_steady_v set by {steady.device} ({steady.pair}) at {1e6 * steady.time:.1f} us")
    peak = worst_pair(run.waves, run.devices, np.ones_like(run.time, dtype=bool))
    emit("stress_peak_v", peak.volts)
    note(f"stress_peak_v set by {peak.device} ({peak.pair}) at {1e6 * peak.time:.1f} us, VIN {float(np.interp(peak.time, run.time, vin)):.2f} V")


def loop(run):
    tones = _tones(run)
    tone_start = _marker(run, "loop_tone_start")
    start = _marker(run, "loop_window_start")
    stop = run.time[-1]
    edges = run.clock_edges()
    before_edges = edges[edges <= tone_start][-2 * SETTLE_CYCLES - 1:]
    check_settled(run, before_edges)
    print_window_start(run, before_edges)
    # Every wave is fitted by its cycle averages, because a ripple left in is not orthogonal to the fit's straight
    # line, which passes it on to the tones (20 mV of it moved a known loop by 0.6 dB).
    period = run.period()

    # the tones move the output and, through the domain currents, the rails, so the rails are checked in the window
    # by their drift once the tones are taken out
    stop_whole = start + round((stop - start) * min(tones)) / min(tones)
    for name in ("xdut.vm1", "xdut.vm2"):
        drift = drift_under_tones(*_cycle_average(run, name, period, start, min(stop_whole, stop)), tones, start,
                                  min(stop_whole, stop))
        emit(f"window_drift_{name.split('.')[-1]}_mv", 1e3 * drift)
        if abs(drift) > RAIL_DRIFT:
            raise MeasureError(f"{name} drifted {1e3 * drift:.1f} mV across the window with the tones taken out")
    # the window is cut to the whole periods that the deck placed in it
    stop = start + round((stop - start) * min(tones)) / min(tones)
    if stop > run.time[-1] + 1e-12:
        raise MeasureError(f"the run ends {1e9 * (stop - run.time[-1]):.2f} ns before the last whole period of the tones")
    # the output and the injection pass the same average, which leaves their ratio as it was
    returned = fit_tones(*_cycle_average(run, "vout", period, start, stop), tones, start, stop)
    injected = fit_tones(*_cycle_average(run, "sense", period, start, stop), tones, start, stop)
    gains = []
    for frequency, back, sent in zip(tones, returned, injected):
        gains.append(-back / sent)
        emit(f"loop_gain_db_{frequency / 1e6:g}mhz", 20 * np.log10(abs(gains[-1])))
        emit(f"loop_phase_deg_{frequency / 1e6:g}mhz", float(np.degrees(np.angle(gains[-1]))))
    crossover, margin = phase_margin(tones, gains)
    emit("crossover_mhz", crossover / 1e6)
    emit("phase_margin_deg", margin)


def _cycle_average(run, name, period, start, stop):
    """A wave's average over the clock period ending at each point from start to stop."""
    return moving_average(run.time, run.wave(name), period, start - period, stop, period / 40)


def _marker(run, name):
    path = os.path.join(run.folder, "markers.txt")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if len(fields) == 2 and fields[0] == name:
                return float(fields[1])
    raise MeasureError(f"marker {name} is not in {path}")


def _tones(run):
    path = os.path.join(run.folder, "markers.txt")
    tones = []
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if len(fields) == 2 and fields[0].startswith("tone"):
                tones.append(float(fields[1]))
    if len(tones) < 2:
        raise MeasureError("fewer than two injection tones in markers.txt")
    return tones


def _enable_edge(run, direction):
    level = 0.5 * float(run.wave("en").max())
    edges = crossings(run.time, run.wave("en"), level, direction)
    if not edges:
        raise MeasureError("EN has no such edge")
    return edges[0]


def run_minutes(folder, bench):
    """Simulation time of a run from its deck being written to its waveforms being written."""
    started = os.path.getmtime(os.path.join(folder, "run.sp"))
    finished = os.path.getmtime(os.path.join(folder, f"{bench}.raw"))
    if finished < started:
        raise MeasureError("the waveforms are older than the deck")
    return (finished - started) / 60


BENCHES = {
    "steady": steady,
    "load_step": load_step,
    "idle": idle,
    "wakeup": wakeup,
    "wakeup_restart": wakeup_restart,
    "sleep": sleep,
    "powerdown": powerdown,
    "power_up": power_up,
    "power_up_wake": power_up_wake,
    "power_up_idle": idle,
    "loop": loop,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tavmeas.bench {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Run(folder, argv[1]))
        emit("run_minutes", run_minutes(folder, argv[1]))
    except (MeasureError, ValueError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    # a converter run writes several hundred megabytes; keep it only on request or failure
    if os.environ.get("SIGNOFF_DIR") and not os.environ.get("TAVMEAS_KEEP_RAW"):
        os.remove(os.path.join(folder, f"{argv[1]}.raw"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
