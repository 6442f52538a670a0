"""Calibration time, offsets and THD from transient waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def rising(time, signal, level):
    """First time the signal rises through level, interpolated."""
    found = risings(time, signal, level)
    if not found:
        raise WaveError(f"the signal never rises through {level:g}")
    return found[0]


def risings(time, signal, level):
    """Every time the signal rises through level, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape:
        raise WaveError("need a waveform of two points or more")
    up = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    return [float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])) for i in up]


def mean(time, signal, start, stop):
    """Time average of the signal over [start, stop]."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveError("the window holds fewer than two points")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def thd(time, signal, frequency, periods, harmonics=9):
    """THD in dBc of the last whole periods of a sine, resampled evenly."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise WaveError("the run is shorter than the periods asked for")
    samples = 64 * periods * 4
    grid = np.linspace(time[-1] - span, time[-1], samples, endpoint=False)
    values = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) / samples
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise WaveError("no fundamental")
    orders = [n * periods for n in range(2, harmonics + 1) if n * periods < spectrum.size]
    return float(20 * np.log10(np.sqrt(np.sum(spectrum[orders] ** 2)) / fundamental))
