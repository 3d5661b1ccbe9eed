"""Cycle averages, settling, overshoot, ripple, efficiency and loop gain from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _window(time, values, start, stop):
    if stop <= start:
        raise MeasureError("empty window")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def average(time, values, start, stop):
    grid, sampled = _window(time, values, start, stop)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, sampled = _window(time, values, start, stop)
    return float(sampled.max() - sampled.min())


def crossings(time, values, level, direction=0):
    """Interpolated times where values cross level; direction +1 rising, -1 falling, 0 both."""
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in change:
        rising = above[index + 1]
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        v0, v1 = values[index], values[index + 1]
        fraction = (level - v0) / (v1 - v0)
        times.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return times


def moving_average(time, values, period, start, stop, step=None):
    """Average over one period ending at each point of a uniform grid from start + period to stop."""
    step = step or period / 20
    ends = np.arange(start + period, stop + step / 2, step)
    ends = ends[ends <= stop + 1e-15]
    if ends.size == 0:
        raise MeasureError("window shorter than one period")
    grid = np.union1d(time[(time >= start) & (time <= stop)], np.concatenate((ends, ends - period)))
    sampled = np.interp(grid, time, values)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (sampled[1:] + sampled[:-1]) / 2)))
    upper = np.interp(ends, grid, integral)
    lower = np.interp(ends - period, grid, integral)
    return ends, (upper - lower) / period


def settling_time(time, values, target, band, event, period, stop=None):
    """Time from event until the cycle average stays within target*(1 +- band).

    Returns (seconds, settled); when the average has not settled by the end of the
    run, seconds is the run's length after event, a lower bound.
    """
    stop = time[-1] if stop is None else stop
    ends, averaged = moving_average(time, values, period, event, stop)
    outside = np.abs(averaged - target) > band * abs(target)
    if not outside.any():
        return float(ends[0] - event), True
    last = int(np.nonzero(outside)[0][-1])
    if last == len(ends) - 1:
        return float(stop - event), False
    return float(ends[last + 1] - event), True


def overshoot_percent(time, values, target, event, period, stop=None):
    stop = time[-1] if stop is None else stop
    _, averaged = moving_average(time, values, period, event, stop)
    return float(max(0.0, (averaged.max() - target) / target * 100.0))


def efficiency_percent(time, vout, iout, vin, iin, start, stop):
    output = average(time, vout * iout, start, stop)
    supplied = average(time, vin * iin, start, stop)
    if supplied <= 0:
        raise MeasureError("no power drawn from the supply")
    return float(output / supplied * 100.0)


def tone(time, values, frequency, start, stop):
    """Complex amplitude of one tone over a whole number of its periods.

    The tone is fitted together with an offset and a straight line, because a
    settling output drifts through the window and a whole-period sine is not
    orthogonal to a ramp.
    """
    periods = np.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"window holds no whole period at {frequency:.4g} Hz")
    stop = start + periods / frequency
    grid = np.linspace(start, stop, int(periods * 400) + 1)
    sampled = np.interp(grid, time, values)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), grid - start, np.cos(angle), np.sin(angle)))
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(coefficients[2], -coefficients[3])


def _line_and_tones(time, values, frequencies, start, stop):
    """Least-squares offset, slope and cosine and sine of every tone over the window."""
    length = stop - start
    # 50 ps steps, so that the switching ripple and its harmonics cannot alias onto a tone
    grid = np.linspace(start, stop, max(int(length * max(frequencies) * 40), int(length / 50e-12)) + 1)
    sampled = np.interp(grid, time, values)
    columns = [np.ones_like(grid), grid - start]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return coefficients


def tones(time, values, frequencies, start, stop):
    """Complex amplitudes of several tones fitted together with an offset and a straight line.

    The window must hold a whole number of periods of every tone. A tone is orthogonal to the other tones
    over such a window but not to the line, so fitting them one at a time would let each leak into the others.
    """
    length = stop - start
    for frequency in frequencies:
        periods = length * frequency
        if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"the window of {length * 1e9:.3f} ns holds no whole number of periods at {frequency:.4g} Hz")
    coefficients = _line_and_tones(time, values, frequencies, start, stop)
    return [complex(coefficients[2 + 2 * index], -coefficients[3 + 2 * index]) for index in range(len(frequencies))]


def drift_under_tones(time, values, frequencies, start, stop):
    """Change of a wave across the window once the tones are taken out: the fitted line's slope times the window."""
    return float(_line_and_tones(time, values, frequencies, start, stop)[1] * (stop - start))


def phase_margin(frequencies, loop_gains):
    """Crossover frequency and phase margin from loop gain T = -out/in at a few tones."""
    order = np.argsort(frequencies)
    frequencies = np.asarray(frequencies, dtype=float)[order]
    gains = np.asarray(loop_gains, dtype=complex)[order]
    magnitude = np.log10(np.abs(gains))
    phase = np.unwrap(np.angle(gains))
    for index in range(len(frequencies) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            log_f = np.log10(frequencies[index]) + fraction * (np.log10(frequencies[index + 1]) - np.log10(frequencies[index]))
            angle = phase[index] + fraction * (phase[index + 1] - phase[index])
            margin = 180.0 + np.degrees(angle)
            margin = (margin + 180.0) % 360.0 - 180.0
            return float(10 ** log_f), float(margin)
    raise MeasureError("the loop gain does not cross unity between the tones")
