import math

import numpy as np
import pytest

from haitone import measure

STEP = 1e-12


def gaussian_burst(center, sigma, amplitude=1.0, delay=5e-9, length=20e-9):
    time = np.arange(0, length, STEP)
    return time, amplitude * np.exp(-((time - delay) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * center * (time - delay))


def square(time, half_period, start, high=1.8):
    phase = np.floor((time - start) / half_period)
    return np.where((time >= start) & (phase % 2 == 0), high, 0.0)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(2 * np.pi * 2e9 * (time - 0.1e-9))
    assert np.allclose(measure.crossings(time, wave, 0.0, 1), [0.1e-9, 0.6e-9], atol=1e-13)
    assert np.allclose(measure.crossings(time, wave, 0.0, -1), [0.35e-9, 0.85e-9], atol=1e-13)


def test_ring_period_from_toggles():
    period = 2.5e-9
    time = np.arange(0, 200e-9, 5e-12)
    ring_div = square(time, 8 * period, 3.7e-9)
    assert measure.ring_period(time, ring_div, 0.9) == pytest.approx(period, rel=1e-3)


def test_ring_period_cancels_unequal_edges():
    period = 2e-9
    time = np.arange(0, 200e-9, 1e-12)
    edges = 1e-9 + 8 * period * np.arange(12)
    corners = np.concatenate([[edge, edge + (300e-12 if index % 2 == 0 else 40e-12)] for index, edge in enumerate(edges)])
    levels = np.concatenate([[0.0, 1.8] if index % 2 == 0 else [1.8, 0.0] for index in range(len(edges))])
    ring_div = np.interp(time, corners, levels)
    assert measure.ring_period(time, ring_div, 1.2) == pytest.approx(period, rel=1e-4)


def test_ring_period_needs_settled_edges():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_period(time, square(time, 20e-9, 1e-9), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ring_period(time, np.zeros_like(time), 0.9)


def test_ring_period_refuses_uneven_edges():
    time = np.arange(0, 200e-9, 5e-12)
    edges = [5e-9, 25e-9, 45e-9, 65e-9, 85e-9, 115e-9, 135e-9]
    ring_div = np.zeros_like(time)
    for index, edge in enumerate(edges):
        ring_div = np.where(time >= edge, 1.8 * ((index + 1) % 2), ring_div)
    with pytest.raises(measure.MeasureError):
        measure.ring_period(time, ring_div, 0.9)


def test_tester_count_and_period():
    assert measure.tester_count(2.5e-9) == 2560
    assert measure.counted_period(2560) == pytest.approx(2.5e-9)
    assert measure.tester_count(2.5e-9 * 1.0001) == 2559
    with pytest.raises(measure.MeasureError):
        measure.tester_count(0)
    with pytest.raises(measure.MeasureError):
        measure.counted_period(0)


def test_predicted_fsw_cancels_closure():
    unit, closure = 240e-12, 180e-12
    period4, period2 = 2 * (5 * unit + closure), 2 * (3 * unit + closure)
    assert measure.predicted_fsw(period4, period2) == pytest.approx(1 / unit)
    with pytest.raises(measure.MeasureError):
        measure.predicted_fsw(period2, period4)


def test_pulse_fsw_from_gate():
    time = np.arange(0, 3e-9, 1e-12)
    gate = np.zeros_like(time)
    for kick in range(4):
        start = 0.5e-9 + kick * 240e-12
        gate[(time >= start) & (time < start + 100e-12)] = 1.8
    assert measure.pulse_fsw(time, gate, 0.9) == pytest.approx(1 / 240e-12, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.pulse_fsw(time, np.where(time < 1e-9, gate, 0), 0.9)


def test_peak_to_peak():
    time = np.linspace(0, 1e-9, 1001)
    assert measure.peak_to_peak(time, 0.15 * np.sin(2 * np.pi * 4e9 * time) + 0.02) == pytest.approx(0.3, rel=1e-3)


def test_spectrum_center_and_bandwidth():
    sigma = 200e-12
    time, wave = gaussian_burst(4.2e9, sigma)
    frequency, power = measure.spectrum(time, wave)
    assert frequency[1] == pytest.approx(10e6)
    assert measure.center_frequency(frequency, power) == pytest.approx(4.2e9, abs=20e6)
    expected = 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert measure.bandwidth_10db(frequency, power) == pytest.approx(expected, rel=0.01)


def test_bandwidth_scales_with_burst_length():
    narrow = measure.bandwidth_10db(*measure.spectrum(*gaussian_burst(4e9, 150e-12)))
    wide = measure.bandwidth_10db(*measure.spectrum(*gaussian_burst(4e9, 300e-12)))
    assert narrow / wide == pytest.approx(2.0, rel=0.02)


def test_low_band_rejection_takes_the_highest_low_bin():
    time, main = gaussian_burst(4e9, 200e-12)
    _, strong = gaussian_burst(1e9, 1e-9, amplitude=0.02, delay=10e-9)
    _, weak = gaussian_burst(1.6e9, 1e-9, amplitude=0.002, delay=10e-9)
    for low in (strong + weak, weak + strong):
        frequency, power = measure.spectrum(time, main + low)
        assert measure.low_band_rejection(frequency, power) == pytest.approx(20.0, abs=0.3)


def test_low_band_rejection_starts_at_first_bin():
    time, main = gaussian_burst(4e9, 200e-12)
    slow = 0.01 * np.exp(-((time - 10e-9) ** 2) / (2 * (3e-9) ** 2))
    frequency, power = measure.spectrum(time, main + slow)
    assert frequency[1] < 50e6
    assert measure.low_band_rejection(frequency, power) < measure.low_band_rejection(*measure.spectrum(time, main))


def test_low_band_rejection_refuses_a_low_peak():
    time, wave = gaussian_burst(1.5e9, 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.low_band_rejection(*measure.spectrum(time, wave))


def test_center_frequency_picks_the_larger_peak_in_either_order():
    time, low = gaussian_burst(3.7e9, 600e-12, amplitude=0.5)
    _, high = gaussian_burst(4.6e9, 600e-12, amplitude=1.0, delay=12e-9)
    assert measure.center_frequency(*measure.spectrum(time, low + high)) == pytest.approx(4.6e9, abs=30e6)
    _, low = gaussian_burst(3.7e9, 600e-12, amplitude=1.0)
    _, high = gaussian_burst(4.6e9, 600e-12, amplitude=0.5, delay=12e-9)
    assert measure.center_frequency(*measure.spectrum(time, low + high)) == pytest.approx(3.7e9, abs=30e6)


def test_energy_of_a_source():
    time = np.linspace(0, 20e-9, 2001)
    volts = np.full_like(time, 1.8)
    amps = np.where((time > 5e-9) & (time < 15e-9), -1e-3, 0.0)
    assert measure.energy(time, volts, amps, 0, 20e-9) == pytest.approx(18e-12, rel=2e-3)
    assert measure.energy(time, volts, amps, 0, 10e-9) == pytest.approx(9e-12, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, volts, amps, 0, 30e-9)


def test_figure_of_merit():
    assert measure.figure_of_merit(0.3, 5e-12, 1.3e9) == pytest.approx(0.0346, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.figure_of_merit(0.3, 0, 1.3e9)


@pytest.mark.parametrize("time, values", [
    ([0, 1e-9, 2e-9], [0, float("nan"), 1]),
    ([0, 2e-9, 1e-9], [0, 1, 0]),
    ([0, 1e-9], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, values)


def gate_pulses(starts, widths, time, high=1.8, edge=20e-12):
    """Trapezoid gate pulses, each width measured at half height."""
    corners, levels = [0.0], [0.0]
    for start, width in zip(starts, widths):
        corners += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, corners, levels)


def test_kick_timing_known_train():
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    gate = gate_pulses(starts, [90e-12, 90e-12, 90e-12, 90e-12], time)
    figures = measure.kick_timing(time, gate, 0.9)
    assert figures["kick_width_min_pct"] == pytest.approx(37.5, abs=0.1)
    assert figures["kick_width_max_pct"] == pytest.approx(37.5, abs=0.1)
    assert figures["kick_width_spread_pct"] == pytest.approx(0, abs=0.1)
    # below 0.3 V from 0.3/1.8 of an edge after one kick to before the next
    gap = 240e-12 - 90e-12 - 2 * (0.5 - 0.3 / 1.8) * 20e-12
    assert figures["kick_gap_min_pct"] == pytest.approx(100 * gap / 240e-12, abs=0.1)


@pytest.mark.parametrize("order", [(60e-12, 120e-12), (120e-12, 60e-12)])
def test_kick_timing_unequal_widths_in_both_orders(order):
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    widths = [order[0], 90e-12, 90e-12, order[1]]
    figures = measure.kick_timing(time, gate_pulses(starts, widths, time), 0.9)
    assert figures["kick_width_min_pct"] == pytest.approx(25, abs=0.1)
    assert figures["kick_width_max_pct"] == pytest.approx(50, abs=0.1)
    assert figures["kick_width_spread_pct"] == pytest.approx(100 * 60 / 90, abs=0.2)


def test_kick_timing_short_gap_and_merged_kicks():
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    narrow = measure.kick_timing(time, gate_pulses(starts, [200e-12] * 4, time), 0.9)
    gap = 240e-12 - 200e-12 - 2 * (0.5 - 0.3 / 1.8) * 20e-12
    assert narrow["kick_gap_min_pct"] == pytest.approx(100 * gap / 240e-12, abs=0.1)
    merged = gate_pulses([0.5e-9, 0.98e-9, 1.22e-9], [460e-12, 90e-12, 90e-12], time)
    with pytest.raises(measure.MeasureError):
        measure.kick_timing(time, merged, 0.9)


def test_kick_timing_refuses_inverted_and_garbled_gates():
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    gate = gate_pulses(starts, [90e-12] * 4, time)
    with pytest.raises(measure.MeasureError):
        measure.kick_timing(time, 1.8 - gate, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.kick_timing(time, np.where(time > 2e-9, np.nan, gate), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.kick_timing(time[:-1], gate, 0.9)


def input_pulse(start, time, width=100e-12, high=1.8):
    return high - gate_pulses([start], [width], time, high)


@pytest.mark.parametrize("late", [0, 3])
def test_merge_skew_picks_the_spread(late):
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    delays = [200e-12, 203e-12, 201e-12, 200e-12]
    delays[late] += 6e-12
    gate = gate_pulses(starts + np.array(delays), [90e-12] * 4, time)
    inputs = [input_pulse(start, time) for start in starts]
    assert measure.merge_skew(time, inputs, gate, 0.9) == pytest.approx(6e-12, abs=0.1e-12)


def test_merge_skew_refuses_missing_kicks():
    time = np.arange(0, 3e-9, 1e-12)
    starts = 0.5e-9 + 240e-12 * np.arange(4)
    inputs = [input_pulse(start, time) for start in starts]
    merged = gate_pulses([0.7e-9], [700e-12], time)
    with pytest.raises(measure.MeasureError):
        measure.merge_skew(time, inputs, merged, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.merge_skew(time, inputs[:3] + [np.full_like(time, 1.8)], gate_pulses(starts + 2e-10, [90e-12] * 4, time), 0.9)
