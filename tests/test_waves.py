import numpy as np
import pytest

from tavmeas import waves


def sine_wave(frequency=1e8, offset=1.8, amplitude=0.02, stop=200e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def test_average_of_offset_sine_is_its_offset():
    time, values = sine_wave()
    assert waves.average(time, values, 50e-9, 150e-9) == pytest.approx(1.8, abs=1e-6)


def test_peak_to_peak_is_twice_the_amplitude():
    time, values = sine_wave(amplitude=0.025)
    assert waves.peak_to_peak(time, values, 0, 200e-9) == pytest.approx(0.05, rel=1e-3)


def test_window_outside_the_run_fails():
    time, values = sine_wave()
    with pytest.raises(waves.MeasureError):
        waves.average(time, values, 100e-9, 300e-9)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert waves.crossings(time, values, 1.0, +1) == pytest.approx([0.5, 2.5])
    assert waves.crossings(time, values, 1.0, -1) == pytest.approx([1.5])


def test_settling_of_a_first_order_step():
    tau = 0.3e-6
    time = np.linspace(0, 4e-6, 40001)
    values = 1.8 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / tau))
    seconds, settled = waves.settling_time(time, values, 1.8, 0.02, 1e-6, 10e-9)
    # within 2 % after ln(50) tau, plus half a period of averaging lag
    assert settled
    assert seconds == pytest.approx(tau * np.log(50) + 5e-9, abs=15e-9)


def test_settling_reports_a_lower_bound_when_never_settled():
    time = np.linspace(0, 2e-6, 2001)
    values = np.full_like(time, 1.5)
    seconds, settled = waves.settling_time(time, values, 1.8, 0.02, 0.5e-6, 10e-9)
    assert not settled
    assert seconds == pytest.approx(1.5e-6)


def test_overshoot_of_a_known_peak():
    time = np.linspace(0, 2e-6, 20001)
    values = 1.8 + 0.09 * np.exp(-((time - 1e-6) / 0.2e-6) ** 2)
    assert waves.overshoot_percent(time, values, 1.8, 0.0, 10e-9) == pytest.approx(5.0, rel=0.02)


def test_efficiency_from_known_powers():
    time = np.linspace(0, 1e-6, 1001)
    ones = np.ones_like(time)
    result = waves.efficiency_percent(time, 1.8 * ones, 0.1 * ones, 5.0 * ones, 0.048 * ones, 0, 1e-6)
    assert result == pytest.approx(75.0)
    with pytest.raises(waves.MeasureError):
        waves.efficiency_percent(time, 1.8 * ones, 0.1 * ones, 5.0 * ones, 0 * ones, 0, 1e-6)


def test_tone_gives_amplitude_and_sign_of_phase():
    time = np.linspace(0, 2e-6, 200001)
    values = 0.01 * np.cos(2 * np.pi * 5e6 * time - np.pi / 3)
    phasor = waves.tone(time, values, 5e6, 0.2e-6, 2e-6)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-60, abs=0.5)


def test_tone_ignores_a_linear_drift():
    time = np.linspace(0, 1e-6, 100001)
    values = 1.7 + 0.1e6 * time + 0.01 * np.sin(2 * np.pi * 4e6 * time)
    phasor = waves.tone(time, values, 4e6, 0.5e-6, 1e-6)
    assert abs(phasor) == pytest.approx(0.01, rel=0.02)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90, abs=2)


def loop_gain(frequency, crossover, margin):
    # integrator with extra lag, set so the phase at crossover gives the margin
    lag = np.radians(90 - margin)
    return crossover / (1j * frequency) * np.exp(-1j * lag * frequency / crossover)


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_of_a_known_loop_in_either_order(order):
    frequencies = np.array([3e6, 6e6, 9e6, 14e6])[::order]
    gains = [loop_gain(frequency, 7.5e6, 50.0) for frequency in frequencies]
    crossover, margin = waves.phase_margin(frequencies, gains)
    assert crossover == pytest.approx(7.5e6, rel=0.05)
    assert margin == pytest.approx(50.0, abs=3.0)


def test_phase_margin_needs_a_crossing():
    frequencies = [1e6, 2e6]
    with pytest.raises(waves.MeasureError):
        waves.phase_margin(frequencies, [10 + 0j, 5 + 0j])


def test_tones_fitted_together_through_a_drift():
    time = np.linspace(0, 1e-6, 20001)
    values = 0.3 + 0.02 * time / 1e-6 + 0.01 * np.cos(2 * np.pi * 4e6 * time) + 0.003 * np.sin(2 * np.pi * 10e6 * time)
    first, second = waves.tones(time, values, [4e6, 10e6], 0.25e-6, 0.75e-6)
    assert first == pytest.approx(complex(0.01, 0), abs=1e-6)
    # a sine is the phasor -j
    assert second == pytest.approx(complex(0, -0.003), abs=1e-6)


def test_tones_need_whole_periods():
    time = np.linspace(0, 1e-6, 20001)
    with pytest.raises(waves.MeasureError):
        waves.tones(time, np.zeros_like(time), [4e6, 6e6], 0.25e-6, 0.6e-6)


def test_drift_under_tones_keeps_the_sign_and_ignores_the_tones():
    time = np.linspace(0, 1e-6, 20001)
    tone_part = 0.02 * np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.cos(2 * np.pi * 3e6 * time)
    assert waves.drift_under_tones(time, 1.6 + tone_part, [1e6, 3e6], 0, 1e-6) == pytest.approx(0, abs=1e-6)
    assert waves.drift_under_tones(time, 1.6 - 0.005 * time / 1e-6 + tone_part, [1e6, 3e6], 0, 1e-6) == pytest.approx(-0.005, abs=1e-5)
