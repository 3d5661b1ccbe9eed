"""Terminal-pair stress of a block testbench, read from its raw file."""

import argparse
import os
import re
import sys

import numpy as np

from .netlist import flatten
from .raw import read_raw, signal
from .stress import PAIRS, worst_pair

# gate to drain is gd in the figures that the benches have always printed
EACH_NAMES = {"dg": "gd"}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class StressError(ValueError):
    pass


def read_with_includes(deck):
    """The deck without its title line, followed by every file that it includes, depth first."""
    seen = set()
    parts = []

    def visit(path, title):
        path = os.path.realpath(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise StressError(f"cannot read {path}: {error.strerror}") from error
        if title:
            text = text.split("\n", 1)[1] if "\n" in text else ""
        parts.append(text)
        for line in text.splitlines():
            match = INCLUDE.match(line)
            if match:
                name = match.group(1).strip("'\"")
                visit(os.path.join(os.path.dirname(path), name), False)

    visit(deck, True)
    return "\n".join(parts)


def sample_mask(waves, window, vector):
    time = np.real(waves["time"])
    mask = np.ones_like(time, dtype=bool)
    if window is not None:
        start, stop = window
        if stop <= start:
            raise StressError(f"the window {start:g} to {stop:g} s is empty")
        mask &= (time >= start) & (time <= stop)
    if vector is not None:
        mask &= np.real(signal(waves, vector)) != 0
    if not np.any(mask):
        raise StressError("the stress window holds no sample")
    return mask


def pair_peaks(waves, devices, mask):
    """Largest voltage in the mask of every terminal pair of every device, in netlist order.

    A device whose body sits on its source repeats its source pairs as body pairs, which are left out.
    """
    peaks = []
    for device in devices:
        terminals = device.terminals()
        for first, second in PAIRS:
            if device.body == device.source and "b" in first + second:
                continue
            difference = np.abs(np.real(signal(waves, terminals[first]))[mask]
                                - np.real(signal(waves, terminals[second]))[mask])
            peaks.append((device.name, first + second, float(difference.max())))
    return peaks


def measure(deck, raw, window=None, peak_mask=None, steady_mask=None, under=""):
    devices = [device for device in flatten(read_with_includes(deck)) if device.name.startswith(under.lower())]
    if not devices:
        raise StressError(f"no device under {under}")
    waves = read_raw(raw)
    if "time" not in waves:
        raise StressError(f"{raw} is not a transient")
    peak_samples = sample_mask(waves, window, peak_mask)
    peak = worst_pair(waves, devices, peak_samples)
    steady = None
    if steady_mask is not None:
        steady = worst_pair(waves, devices, peak_samples & sample_mask(waves, window, steady_mask))
    return devices, waves, peak_samples, peak, steady


def describe(result):
    return f"{result.device} ({result.pair}) at {result.time * 1e9:.3f} ns"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tavmeas.blocks")
    parser.add_argument("deck")
    parser.add_argument("raw")
    parser.add_argument("--name", default="stress", help="figures are NAME_peak_v and NAME_steady_v")
    parser.add_argument("--plain", action="store_true", help="figures are peak_v and steady_v")
    parser.add_argument("--under", default="", metavar="PATH", help="only the devices under this instance path")
    parser.add_argument("--each", action="store_true", help="print the peak of every pair of every device")
    parser.add_argument("--window", nargs=2, type=float, metavar=("START", "STOP"))
    parser.add_argument("--mask", help="raw-file vector, nonzero where the peak is taken")
    parser.add_argument("--steady", help="raw-file vector, nonzero where the steady figure is taken")
    parser.add_argument("--over", type=float, help="list every pair whose peak exceeds this many volts")
    args = parser.parse_args(argv)

    prefix = "" if args.plain else f"{args.name}_"
    try:
        devices, waves, samples, peak, steady = measure(args.deck, args.raw, args.window, args.mask, args.steady,
                                                        args.under)
        print(f"{prefix}peak_v = {peak.volts:.6g}")
        print(f"{prefix}peak set by {describe(peak)}")
        if steady is not None:
            print(f"{prefix}steady_v = {steady.volts:.6g}")
            print(f"{prefix}steady set by {describe(steady)}")
        if args.each or args.over is not None:
            peaks = pair_peaks(waves, devices, samples)
        if args.each:
            for device, pair, value in peaks:
                # bridge devices print as peak_pa_ds_v, their instance name without the x
                short = device[len(args.under):].lstrip("x").replace(".", "_")
                print(f"peak_{short}_{EACH_NAMES.get(pair, pair)}_v = {value:.6g}")
        if args.over is not None:
            for device, pair, value in peaks:
                if value > args.over:
                    print(f"over {args.over:g} V: {device} ({pair}) {value:.4f}")
    except (ValueError, OSError) as error:
        print(f"error: {prefix}peak_v not measured: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
