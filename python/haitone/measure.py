"""Waveform and spectrum figures of the burst bench."""

import numpy as np

LOAD_OHMS = 50.0


class MeasureError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be two equal vectors of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, values


def crossings(time, values, level, direction):
    """Interpolated times at which the waveform crosses level, rising (+1) or falling (-1)."""
    time, values = _checked(time, values)
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    above = values > level
    if direction == 1:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[edges], values[edges + 1]
    return time[edges] + (level - first) / (second - first) * (time[edges + 1] - time[edges])


def toggles(time, values, level):
    """Every crossing of level, in time order, with its direction."""
    rising = crossings(time, values, level, 1)
    falling = crossings(time, values, level, -1)
    events = sorted([(t, 1) for t in rising] + [(t, -1) for t in falling])
    return np.array([t for t, _ in events]), np.array([d for _, d in events])


def ring_period(time, ring_div, level, ratio=16, settled_periods=2):
    """Ring period from the prescaled output.

    Every edge of a chain of toggle stages comes ratio / 2 ring periods after the last one,
    so the last 2 * settled_periods intervals are used, starting and ending on edges of
    one direction so that unequal rise and fall delays cancel. The first edge is never
    used, since the prescaler starts from an unknown state.
    """
    times, directions = toggles(time, ring_div, level)
    intervals = 2 * settled_periods
    if len(times) < intervals + 2:
        raise MeasureError(f"ring_div has {len(times)} edges, and {intervals + 2} are needed")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasureError("ring_div edges do not alternate")
    used = times[-(intervals + 1):]
    periods = used[2:] - used[:-2]
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise MeasureError("ring_div is not settled: its periods differ")
    return (used[-1] - used[0]) / (intervals * ratio / 2)


def tester_count(period, window=2**10 * 100e-9, ratio=16):
    """The count a tester reads over the window, C = floor(W / (ratio T))."""
    if not period > 0:
        raise MeasureError("ring period must be positive")
    return int(np.floor(window / (ratio * period)))


def counted_period(count, window=2**10 * 100e-9, ratio=16):
    """The ring period that a tester infers from its count."""
    if count < 1:
        raise MeasureError("a count of zero gives no period")
    return window / (ratio * count)


def predicted_fsw(period4, period2):
    """f_SW = 4 / (T4 - T2): the rings differ by two units, each passed twice a period."""
    difference = period4 - period2
    if not difference > 0:
        raise MeasureError("the ring of 4 must be slower than the ring of 2")
    return 4.0 / difference


def pulse_fsw(time, gate, level):
    """f_SW in pulse mode, 3 over the time from the first to the fourth rising gate crossing."""
    rising = crossings(time, gate, level, 1)
    if len(rising) < 4:
        raise MeasureError(f"the switch gate crosses {len(rising)} times, and 4 kicks are needed")
    return 3.0 / (rising[3] - rising[0])


def kick_timing(time, gate, level, low=0.3):
    """Kick timing of one burst at the switch gate, each figure a share of t_d in percent.

    t_d is the mean spacing of the first four rising crossings of level. Widths are taken
    at level, and a gap is the longest stretch below low between two kicks.
    """
    time, gate = _checked(time, gate)
    rising = crossings(time, gate, level, 1)
    falling = crossings(time, gate, level, -1)
    if len(rising) < 4:
        raise MeasureError(f"the switch gate crosses {len(rising)} times, and 4 kicks are needed")
    falling = falling[falling > rising[0]]
    if len(falling) < 4 or np.any(falling[:4] < rising[:4]) or np.any(falling[:3] > rising[1:4]):
        raise MeasureError("the switch gate does not fall once after each kick")
    unit = (rising[3] - rising[0]) / 3
    widths = falling[:4] - rising[:4]
    below_up = crossings(time, gate, low, 1)
    below_down = crossings(time, gate, low, -1)
    gaps = []
    for end, start in zip(falling[:3], rising[1:4]):
        downs = below_down[(below_down > end) & (below_down < start)]
        ups = below_up[(below_up > end) & (below_up < start)]
        stretches = [min(ups[ups > down], default=start) - down for down in downs]
        if not stretches:
            raise MeasureError("the switch gate stays above the low level between two kicks")
        gaps.append(max(stretches))
    return {
        "kick_width_min_pct": 100 * widths.min() / unit,
        "kick_width_max_pct": 100 * widths.max() / unit,
        "kick_width_spread_pct": 100 * np.ptp(widths) / widths.mean(),
        "kick_gap_min_pct": 100 * min(gaps) / unit,
    }


def merge_skew(time, inputs, gate, level):
    """Spread of the delays from each p_k_n falling edge to the k-th rising edge of the gate."""
    rising = crossings(time, gate, level, 1)
    if len(rising) != len(inputs):
        raise MeasureError(f"the switch gate rises {len(rising)} times for {len(inputs)} kicks")
    delays = []
    for pulse, edge in zip(inputs, rising):
        falls = crossings(time, pulse, level, -1)
        if len(falls) != 1:
            raise MeasureError(f"a merge input falls {len(falls)} times, not once")
        delays.append(edge - falls[0])
    return float(np.ptp(delays))


def peak_to_peak(time, values):
    time, values = _checked(time, values)
    return float(values.max() - values.min())


def spectrum(time, values, bin_hz=10e6, step=2e-12):
    """One-sided PSD (V^2/Hz scale, arbitrary) of a single record, zero-padded to bin_hz bins."""
    time, values = _checked(time, values)
    samples = int(round(1.0 / (bin_hz * step)))
    uniform = np.arange(time[0], time[-1], step)
    if len(uniform) > samples:
        raise MeasureError("record is longer than one bin's period")
    resampled = np.interp(uniform, time, values)
    resampled = resampled - resampled[-1]
    power = np.abs(np.fft.rfft(resampled, n=samples)) ** 2 * step / samples
    frequency = np.fft.rfftfreq(samples, step)
    return frequency, power


def _peak_index(frequency, power):
    frequency, power = np.asarray(frequency), np.asarray(power)
    if len(frequency) < 3 or frequency.shape != power.shape:
        raise MeasureError("spectrum needs equal frequency and power vectors")
    if not np.any(power[1:] > 0):
        raise MeasureError("spectrum is empty")
    return 1 + int(np.argmax(power[1:]))


def center_frequency(frequency, power):
    """Frequency of the PSD peak, DC excluded."""
    return float(frequency[_peak_index(frequency, power)])


def bandwidth_10db(frequency, power):
    """Width of the contiguous band around the peak within 10 dB of it, edges interpolated in dB."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    peak = _peak_index(frequency, power)
    floor_db = 10 * np.log10(power[peak]) - 10
    level = 10 * np.log10(np.maximum(power, 1e-300))

    def edge(step):
        index = peak
        while 0 < index + step < len(power) and level[index + step] >= floor_db:
            index += step
        outer = index + step
        if not 0 < outer < len(power):
            raise MeasureError("the band within 10 dB reaches the end of the spectrum")
        share = (level[index] - floor_db) / (level[index] - level[outer])
        return frequency[index] + share * (frequency[outer] - frequency[index])

    return float(edge(1) - edge(-1))


def low_band_rejection(frequency, power, limit=2e9):
    """Peak PSD over the highest PSD from the first non-DC bin up to limit, in dB."""
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(power, dtype=float)
    peak = _peak_index(frequency, power)
    band = (frequency > 0) & (frequency <= limit)
    if not np.any(band):
        raise MeasureError("no bin lies between DC and the limit")
    if frequency[peak] <= limit:
        raise MeasureError("the peak lies in the low band")
    return float(10 * np.log10(power[peak] / max(power[band].max(), 1e-300)))


def energy(time, volts, amps, start, stop):
    """Energy delivered by a source between start and stop, from ngspice's sign of current."""
    time, volts = _checked(time, volts)
    _, amps = _checked(time, amps)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)


def figure_of_merit(vpp, burst_energy, bandwidth, load=LOAD_OHMS):
    """Vpp^2 / (8 R_L) over burst energy times the -10 dB bandwidth, as a fraction."""
    if not (burst_energy > 0 and bandwidth > 0):
        raise MeasureError("burst energy and bandwidth must be positive")
    return vpp**2 / (8 * load) / (burst_energy * bandwidth)
