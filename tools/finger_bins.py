#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
OUT = ROOT / "build" / "finger_bins"
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SETTINGS = ("set ng_nomodcheck", "set ngbehavior=hsa", "set num_threads=1")

# process, temperature and supply of the locked corners
CORNERS = {"tt": ("tt", 27, 5.0), "slow": ("ss", -40, 4.75), "fast": ("ff", 85, 5.25)}
FINGERS = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 10.0)
WIDE = 20.0
DRAIN = 0.05
# a device counts as in a bad bin when its own finger reads this much above the best finger tried
STEP = 1.1

DEVICE = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.IGNORECASE)


@dataclass
class Device:
    cell: str
    name: str
    model: str
    width: float
    length: float
    fingers: int
    copies: int

    @property
    def finger(self):
        return self.width / self.fingers

    @property
    def total(self):
        return self.width * self.copies

    @property
    def label(self):
        return f"{self.cell}.{self.name}"


def wide_devices(folder=CIRCUITS, wide=WIDE):
    found = []
    for path in sorted(folder.glob("*.sp")):
        text = re.sub(r"\n\s*\+", " ", path.read_text())
        for line in text.splitlines():
            match = DEVICE.match(line)
            if not match:
                continue
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(7).lower()))
            try:
                device = Device(path.stem, match.group(1).lower(), match.group(6).lower(), float(values["w"]),
                                float(values["l"]), int(float(values.get("nf", 1))), int(float(values.get("m", 1))))
            except (KeyError, ValueError) as error:
                raise ValueError(f"{path.name}: {match.group(1)} has no plain w, l, nf and m") from error
            if device.total > wide:
                found.append(device)
    if not found:
        raise ValueError(f"no device wider than {wide} um in {folder}")
    return found


def instance(index, device, finger, gate):
    # ten fingers of the trial width, scaled to the device's total afterwards
    count = 10
    width = finger * count
    pmos = "pfet" in device.model
    drain, bias = (-DRAIN, -gate) if pmos else (DRAIN, gate)
    ad = 0.29 * finger * (count // 2)
    source = 0.29 * finger * (count // 2 + 1)
    return (f"vd{index} d{index} 0 {drain}\n"
            f"x{index} d{index} g{index} 0 0 {device.model} w={width:g} l={device.length:g} nf={count} "
            f"ad={ad:.4g} as={source:.4g} pd={2 * (ad / 0.29 + 0.29 * count / 2):.4g} "
            f"ps={2 * (source / 0.29 + 0.29 * (count / 2 + 1)):.4g} nrd={0.29 / width:.4g} nrs={0.29 / width:.4g}\n"
            f"vg{index} g{index} 0 {bias}\n")


def deck(corner, trials):
    process, temperature, supply = CORNERS[corner]
    gate = supply / 3
    lines = [f"finger width against model bin at {corner}", f".lib {LIBRARY} {process}", f".temp {temperature}"]
    for index, (device, finger) in enumerate(trials):
        lines.append(instance(index, device, finger, gate))
    lines += [".control", *SETTINGS[2:], "op"]
    lines += [f"print i(vd{index})" for index in range(len(trials))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trials_for(devices):
    trials = []
    for device in devices:
        for finger in sorted(set(FINGERS) | {device.finger}):
            trials.append((device, finger))
    return trials


def read_currents(log, count):
    if "compatibility modes selected: hs a" not in log.lower():
        raise RuntimeError("ngspice did not take ngbehavior=hsa")
    currents = {}
    for index, value in re.findall(r"^i\(vd(\d+)\)\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE):
        currents[int(index)] = abs(float(value))
    if sorted(currents) != list(range(count)):
        raise RuntimeError(f"{len(currents)} drain currents printed for {count} devices")
    for index, current in currents.items():
        if not math.isfinite(current) or current <= 0:
            raise RuntimeError(f"no drain current in device {index}")
    return [currents[index] for index in range(count)]


def resistance(device, finger, current):
    # ten fingers simulated, the device's whole width wanted
    return DRAIN / current * (10 * finger) / device.total


def step(row, own):
    """The own finger's on-resistance over the best of the fingers tried."""
    return row[own] / min(row.values())


def run(devices, corner):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    trials = trials_for(devices)
    (folder / "bins.sp").write_text(deck(corner, trials))
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "bins.log").write_text(log)
    try:
        currents = read_currents(log, len(trials))
    except RuntimeError as error:
        raise RuntimeError(f"{corner}: {error}, see {folder / 'bins.log'}") from error
    table = {}
    for (device, finger), current in zip(trials, currents):
        table.setdefault(device.label, {})[finger] = resistance(device, finger, current)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    devices = wide_devices()
    tables = {corner: run(devices, corner) for corner in corners}

    header = f"{'device':24} {'model':10} {'l':>5} {'total':>7} {'own':>5}  corner  " + " ".join(
        f"{finger:>7g}" for finger in FINGERS) + "   own ohm  step"
    print(f"on-resistance in ohm at |vds| = {DRAIN * 1e3:g} mV and |vgs| = VIN/3, by finger width in um")
    print(header)
    flagged = []
    for device in devices:
        for corner in corners:
            row = tables[corner][device.label]
            ratio = step(row, device.finger)
            mark = " bad" if ratio > STEP else ""
            cells = " ".join(f"{row[finger]:7.4g}" for finger in FINGERS)
            print(f"{device.label:24} {device.model[14:]:10} {device.length:5g} {device.total:7g} "
                  f"{device.finger:5g}  {corner:6}  {cells}  {row[device.finger]:8.4g}  {ratio:4.2f}{mark}")
            if mark:
                flagged.append((device.label, corner, ratio))
    for label, corner, ratio in flagged:
        print(f"bad bin: {label} at {corner}, {ratio:.2f} times the best finger's on-resistance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
