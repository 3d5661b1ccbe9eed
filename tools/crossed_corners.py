#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional, Union

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "blocks"
KIT = Path("/opt/pdk/sky130A/libs.tech/combined")
OUT = ROOT / "build" / "crossed"

# the sign-off's own ngspice settings, read by ngspice from the folder it runs in
SETTINGS = ("set ng_nomodcheck", "set ngbehavior=hsa", "set num_threads=1")


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    vdd: float
    passives: str

    @property
    def vio(self):
        # pad level paired with the supply as the locked slow and fast corners pair them
        return {4.75: 1.71, 5.0: 1.8, 5.25: 1.89}[self.vdd]


# corners that the specification's ranges allow and the locked tt, slow and fast corners leave out
CROSSINGS = {
    "ss_cold_high": Crossing("ss", -40, 5.25, "high"),
    "ss_hot_low": Crossing("ss", 85, 4.75, "high"),
    "ff_hot_low": Crossing("ff", 85, 4.75, "low"),
    "ff_cold_high": Crossing("ff", -40, 5.25, "low"),
    "ss_passives_low": Crossing("ss", -40, 4.75, "low"),
    "ff_passives_high": Crossing("ff", 85, 5.25, "high"),
}

# reference runs only, for comparison with the block table of the README
EXTRA = {
    "tt": Crossing("tt", 27, 5.0, "nom"),
    "sf": Crossing("sf", 27, 5.0, "nom"),
    "fs": Crossing("fs", 27, 5.0, "nom"),
}

Limit = Union[None, float, Callable[[Crossing], float]]


@dataclass
class Check:
    figure: str
    low: Limit
    high: Limit
    reason: str


@dataclass
class Bench:
    block: str
    supply: Optional[str]
    checks: list
    pad: Optional[str] = None
    literals: list = field(default_factory=list)
    tolerated: tuple = ()
    shown: tuple = ()


STRESS_PEAK = 2.2
STRESS_STEADY = 1.98

BENCHES = {
    "ladder_holder_load": Bench(
        "ladder and rail holders", "vdd",
        [Check(name, -40, 40, "rail error row, +-40 mV with 7 mA into or out of a rail")
         for name in ("top_mv", "middle_mv", "bottom_mv")],
        shown=("iin_ua",)),
    "controller_wakeup_tran": Bench(
        "bias, reference and soft-start", "vdd",
        [Check("vout_final_v", 1.764, 1.836, "wake-up ends within 2 % of 1.8 V"),
         Check("settle_from_release_us", None, 2.35, "3 us from EN, soft-start released 0.65 us after EN"),
         Check("overshoot_pct", None, 3.0, "wake-up overshoot at most 3 %")],
        shown=("powerdown_current_na",)),
    "error_amp_cm_sweep": Bench(
        "error amplifier", "vdd",
        [Check("gain_db", 50, None, "static output error near 0.25 % over 0 to 0.6 V of common mode")],
        shown=("input_difference_mv", "amp_current_ua")),
    "error_amp_loop_ac": Bench(
        "type-III compensation", "vdd",
        [Check("phase_margin_deg", 45, None, "loop phase margin row, with 2 ns of loop delay"),
         Check("crossover_mhz", None, None, "loop closes")],
        shown=("amp_dc_gain_db", "amp_gbw_mhz")),
    "controller_ramp": Bench(
        "ramp", "vdd",
        [Check("ramp_bottom_v", 0.25, None, "above the amplifier's lowest output, so zero duty is reachable"),
         Check("max_duty_pct", 50, None, "above the 40 % that 4.75 V and 100 mA need with the bridge's losses")],
        shown=("ramp_top_v", "reset_ns", "slope_v_per_ns")),
    "controller_comparator_delay": Bench(
        "PWM comparator", "vdd",
        [Check("delay_rise_ns", None, 0.6, "plan's 0.6 ns at 20 mV of overdrive, missed at tt too"),
         Check("delay_fall_ns", None, 0.6, "plan's 0.6 ns at 20 mV of overdrive, missed at tt too")],
        shown=("offset_mv", "comparator_current_ua")),
    "level_shift_chain": Bench(
        "level shifters", "supply",
        [Check("shifter_peak_v", None, STRESS_PEAK, "terminal pairs, peak during edges"),
         Check("shifter_steady_v", None, STRESS_STEADY, "terminal pairs, steady states"),
         Check("top_high_v", lambda c: c.vdd - 0.1, None, "top output reaches VIN"),
         Check("top_low_v", None, lambda c: 2 * c.vdd / 3 + 0.1, "top output returns to VM2"),
         Check("mid_rise_ps", None, None, "middle shifter switches"),
         Check("top_fall_ps", None, None, "top shifter switches")],
        shown=("mid_fall_ps", "top_rise_ps")),
    "gate_drive_timing": Bench(
        "gate drive, dead time and LX detector", "supply",
        [Check("gate_drive_peak_v", None, STRESS_PEAK, "terminal pairs, peak during edges"),
         Check("gate_drive_steady_v", None, STRESS_STEADY, "terminal pairs, steady states"),
         Check("dead_rise_ns", 0.0, None, "bottom stack off before the top stack turns on"),
         Check("mid_lag_ns", 0.0, None, "middle phase rises after the top phase"),
         Check("release_ns", None, None, "detector releases bot_on every cycle")],
        shown=("dead_rise_ns", "pwm_to_top_rise_ns")),
    "power_on_reset_ramp": Bench(
        "power-on reset", "vinv",
        [Check("release_v", 0.7, 1.4, "the cell's release range, below the lowest VM1 of 1.58 V"),
         Check("static_current_ua", None, 1.0, "under 1 uA from VM1")],
        shown=("release_us",)),
    "clock_buffer_gate": Bench(
        "clock buffer", "vinv",
        [Check(f"rise{k}", (start - 2) * 1e-9, (start + 2) * 1e-9, "pulses pass only while the gate is open")
         for k, start in enumerate((31, 41, 51, 81, 91, 101, 111), 1)]
        + [Check(f"width{k}", 4.5e-9, 5.5e-9, "each pulse passes whole") for k in range(1, 8)]
        + [Check("closed_max", None, 0.1, "nothing passes once the gate has closed"),
           Check("gated_current_na", None, 1000, "small against the 30 uA power-down budget")],
        pad="vpad", shown=("running_current_ua",)),
    "input_buffer_clock": Bench(
        "input buffer", "vinv",
        [Check("duty_pct", 45, 55, "clock duty kept through the buffer"),
         Check("stress_peak_v", None, STRESS_STEADY, "terminal pairs, pad and rail levels are steady"),
         Check("delay_rise", None, None, "buffer switches"),
         Check("delay_fall", None, None, "buffer switches")],
        pad="vpad", shown=("current_vm1_ua",)),
    "deep_nwell_junction": Bench(
        "deep n-well junction", None,
        [Check("junction_leakage_a", None, 1e-6, "small against the 30 uA power-down budget"),
         Check("well_v", None, None, "operating point solves")],
        literals=[(r"^vdnw dnw 0 .*$", lambda c: f"vdnw dnw 0 {c.vdd}"),
                  (r"^vrail rail 0 .*$", lambda c: f"vrail rail 0 {c.vdd / 3:.4f}")],
        # the deck's first transient shows the kit diode's series-resistance fault and is meant to stop
        tolerated=("Timestep too small", "simulation(s) aborted")),
}

# longer benches of blocks that a bench above already covers
NOT_RUN = {
    "holder_step": "ladder and rail holders, 13 us at 0.5 ns steps against 10 us at 2 ns",
    "controller_loop_tran": "the controller's loop, covered by the type-III and wake-up benches",
    "gate_drive_rest": "gate drive at rest, the drive's timing bench switches it",
    "gate_drive_power_stage": "gate drive with the bridge, longer than the timing bench",
    "gate_drive_edges": "gate drive with the bridge, forced edges",
    "power_stage_open": "bridge alone with ideal phases",
    "p_stack_device": "device characterisation, not a block",
}

FAILURE_MARKS = re.compile(
    r"timestep too small|simulation\(s\) aborted|iteration limit|no convergence|\berror\b|\bfatal\b"
    r"|segmentation fault|failed!", re.IGNORECASE)

# the deck's title is echoed with these, and a title may name the error amplifier
TITLE_LINES = re.compile(r"^\s*(circuit:|reset re-loads circuit)", re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r"|nan|inf|-inf)(?![\w.])", re.IGNORECASE)
SKIPPED_NAMES = {"at", "from", "to", "targ", "trig"}


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        for name, value in FIGURE.findall(line):
            if name.lower() in SKIPPED_NAMES:
                continue
            figures.setdefault(name, []).append(float(value))
    return figures


def failure_lines(text, tolerated=()):
    found = []
    for line in text.splitlines():
        if TITLE_LINES.match(line) or any(mark.lower() in line.lower() for mark in tolerated):
            continue
        if FAILURE_MARKS.search(line):
            found.append(line.strip())
    return found


def settings_read(text):
    # ngspice names the compatibility modes it took from .spiceinit
    return re.search(r"compatibility modes selected:.*\bhs\b.*\ba\b", text, re.IGNORECASE) is not None


def analysis_temperatures(text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (" + NUMBER + ")", text)]


def bound(limit, crossing):
    return limit(crossing) if callable(limit) else limit


def margin(value, low, high):
    if not math.isfinite(value):
        return -math.inf
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins) if margins else math.inf


def judge(check, figures, crossing):
    values = figures.get(check.figure)
    if not values:
        return {"figure": check.figure, "status": "error", "value": None, "note": "no figure printed"}
    low = bound(check.low, crossing)
    high = bound(check.high, crossing)
    worst = min(values, key=lambda value: margin(value, low, high))
    ok = all(math.isfinite(value) and margin(value, low, high) >= 0 for value in values)
    return {"figure": check.figure, "status": "pass" if ok else "fail", "value": worst,
            "low": low, "high": high, "count": len(values), "reason": check.reason}


def rewrite_deck(text, bench, crossing, source_dir):
    lines = []
    lib = re.compile(r"^\.lib\s+(\S*sky130\.lib\.spice)\s+\w+\s*$", re.IGNORECASE)
    include = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
    shell_path = re.compile(r"^(\s*shell\s+PYTHONPATH=)(\S+)(\s.*)$")
    found_lib = False
    found_supply = bench.supply is None
    found_pad = bench.pad is None
    for line in text.splitlines():
        if re.match(r"^\.temp\b", line, re.IGNORECASE):
            continue
        match = lib.match(line)
        if match:
            found_lib = True
            lines.append(f".lib {match.group(1)} {crossing.process}")
            if crossing.passives != "nom":
                # after the corner library, so that these values replace its nominal ones
                lines.append(f".include {KIT}/continuous/parameters_res_{crossing.passives}.spice")
                lines.append(f".include {KIT}/continuous/parameters_cap_{crossing.passives}.spice")
            lines.append(f".temp {crossing.temp}")
            continue
        match = include.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str((source_dir / match.group(2)).resolve())
        match = shell_path.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str((source_dir / match.group(2)).resolve()) + match.group(3)
        for name, value, flag in ((bench.supply, crossing.vdd, "supply"), (bench.pad, crossing.vio, "pad")):
            if name is None:
                continue
            pattern = re.compile(r"^(\.param\b.*?\b" + name + r"\s*=\s*)" + NUMBER, re.IGNORECASE)
            if pattern.match(line):
                line = pattern.sub(lambda m: m.group(1) + f"{value}", line)
                if flag == "supply":
                    found_supply = True
                else:
                    found_pad = True
        for pattern, replacement in bench.literals:
            if re.match(pattern, line, re.IGNORECASE):
                line = replacement(crossing)
        lines.append(line)
    if not found_lib:
        raise ValueError("no sky130 .lib line to rewrite")
    if not found_supply:
        raise ValueError(f"no .param {bench.supply} to rewrite")
    if not found_pad:
        raise ValueError(f"no .param {bench.pad} to rewrite")
    return "\n".join(lines) + "\n"


def copy_settings(source_dir, folder):
    settings = source_dir / ".spiceinit"
    if not settings.exists():
        raise ValueError(f"no {settings}")
    lines = {line.strip() for line in settings.read_text().splitlines()}
    missing = [line for line in SETTINGS if line not in lines]
    if missing:
        raise ValueError(f"{settings} lacks {', '.join(missing)}")
    shutil.copyfile(settings, folder / ".spiceinit")


def run_deck(deck, log, timeout):
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        timer = threading.Timer(timeout, lambda: os.killpg(process.pid, signal.SIGKILL))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    returncode = os.waitstatus_to_exitcode(status)
    elapsed = time.monotonic() - start
    return returncode, usage.ru_utime + usage.ru_stime, elapsed, elapsed >= timeout


def run_one(name, bench, label, crossing, timeout):
    folder = OUT / label / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    result = {"crossing": label, "bench": name, "block": bench.block}
    try:
        deck.write_text(rewrite_deck((BLOCKS / f"{name}.sp").read_text(), bench, crossing, BLOCKS))
        copy_settings(BLOCKS, folder)
    except ValueError as problem:
        result.update(status="error", problems=[str(problem)], checks=[], cpu_s=0.0)
        return result
    returncode, cpu, wall, timed_out = run_deck(deck, log, timeout)
    text = log.read_text(errors="replace")
    figures = parse_figures(text)
    problems = []
    if timed_out:
        problems.append(f"stopped after {timeout} s")
    elif returncode != 0:
        problems.append(f"ngspice exit {returncode}")
    problems += failure_lines(text, bench.tolerated)
    if not settings_read(text):
        problems.append("ngspice did not report ngbehavior=hsa from .spiceinit")
    temperatures = analysis_temperatures(text)
    if not temperatures or any(abs(value - crossing.temp) > 1e-6 for value in temperatures):
        problems.append(f"analysis temperatures {sorted(set(temperatures))} against {crossing.temp}")
    checks = [judge(check, figures, crossing) for check in bench.checks]
    shown = {key: figures[key] for key in bench.shown if key in figures}
    if problems or any(check["status"] == "error" for check in checks):
        status = "error"
    elif all(check["status"] == "pass" for check in checks):
        status = "pass"
    else:
        status = "fail"
    result.update(status=status, problems=problems, checks=checks, shown=shown, cpu_s=round(cpu, 1),
                  wall_s=round(wall, 1))
    return result


def describe(result):
    lines = [f"{result['crossing']:18} {result['bench']:28} {result['status'].upper():5} "
             f"{result['cpu_s']:7.1f} s"]
    for problem in result["problems"][:5]:
        lines.append(f"    problem: {problem}")
    for check in result["checks"]:
        if check["status"] != "pass" or check.get("low") is not None or check.get("high") is not None:
            value = "none" if check["value"] is None else f"{check['value']:.4g}"
            limits = f"[{check.get('low')}, {check.get('high')}]"
            lines.append(f"    {check['status']:5} {check['figure']} = {value} {limits}")
    for key, values in result.get("shown", {}).items():
        lines.append(f"    info  {key} = " + ", ".join(f"{value:.4g}" for value in values))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=sorted({**CROSSINGS, **EXTRA}))
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=float, default=1800)
    args = parser.parse_args(argv)

    labels = args.crossing or list(CROSSINGS)
    names = args.bench or list(BENCHES)
    corners = {**CROSSINGS, **EXTRA}
    for name, why in NOT_RUN.items():
        print(f"not run: {name} ({why})")

    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(name, BENCHES[name], label, corners[label]) for label in labels for name in names]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = [pool.submit(run_one, *job, args.timeout) for job in jobs]
        results = []
        for future in futures:
            result = future.result()
            results.append(result)
            print(describe(result), flush=True)
    wall = time.monotonic() - start

    (OUT / "results.json").write_text(json.dumps(results, indent=1))
    cpu = sum(result["cpu_s"] for result in results)
    print(f"{len(results)} runs, {cpu / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall time")
    bad = [result for result in results if result["status"] != "pass"]
    for result in bad:
        print(f"{result['status'].upper()}: {result['bench']} at {result['crossing']}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
