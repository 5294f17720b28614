import math

import numpy as np

from .table import MeasureError
from .transient import check_window

STEP_SPREAD = 1e-6
MIN_PER_PERIOD = 8
GRID_PER_PERIOD = 256


def uniform_step(time):
    step = (time[-1] - time[0]) / (len(time) - 1)
    spread = float(np.max(np.abs(np.diff(time) - step)) / step)
    if spread > STEP_SPREAD:
        # Default wrdata output keeps nine digits, which alone can exceed the limit on a long run.
        raise MeasureError(f"the time steps vary by {spread:.2g} relative (limit {STEP_SPREAD:g}); "
                           "linearize the vectors, and set numdgt=15 before wrdata")
    return step


def coherent_spectrum(time, signal, base, periods):
    """Amplitude spectrum of the last whole periods of base, one bin per multiple of base."""
    if periods < 1:
        raise MeasureError(f"--periods must be at least 1, got {periods}")
    step = uniform_step(time)
    count = periods / (base * step)
    samples = round(count)
    if samples == 0 or abs(count - samples) > 1e-6 * count:
        raise MeasureError(f"{periods} periods of {base:.6g} Hz span {count:.6f} samples of {step:.6g} s, "
                           "not a whole number, so the sampling is not coherent")
    if samples > len(signal):
        held = len(signal) * step * base
        raise MeasureError(f"{periods} periods are asked for, the run holds only {held:.3f}")
    window = signal[-samples:]
    return 2 * np.abs(np.fft.rfft(window - window.mean())) / samples, samples


def amplitudes(time, signal, base, periods, orders, what="harmonic"):
    """Peak amplitudes at the given multiples of base, from the last whole periods of base."""
    spectrum, samples = coherent_spectrum(time, signal, base, periods)
    highest = max(orders)
    per_period = samples / (periods * highest)
    if per_period < MIN_PER_PERIOD:
        raise MeasureError(f"{per_period:.3g} samples per period of {what} {highest}, "
                           f"at least {MIN_PER_PERIOD} are needed")
    return np.array([spectrum[periods * order] for order in orders])


def thd(time, signal, frequency, periods, harmonics):
    if harmonics < 2:
        raise MeasureError(f"--harmonics must be at least 2, got {harmonics}")
    power = amplitudes(time, signal, frequency, periods, range(1, harmonics + 1)) ** 2
    if power[0] == 0:
        raise MeasureError(f"no signal at {frequency:.6g} Hz")
    distortion = power[1:].sum()
    if distortion == 0:
        raise MeasureError("the harmonics are exactly zero, so THD has no finite value")
    return 10 * math.log10(distortion / power[0])


def tone_gain(time, output, reference, frequency, start, stop):
    check_window(time, start, stop, "tone")
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds no whole period of {frequency:.6g} Hz")

    # Trim from the start, so that the window keeps the most settled periods.
    begin = stop - periods / frequency
    inside = np.count_nonzero((time >= begin) & (time <= stop))
    if inside < MIN_PER_PERIOD * periods:
        raise MeasureError(f"the run has {inside / periods:.3g} points a period of {frequency:.6g} Hz "
                           f"in the window, at least {MIN_PER_PERIOD} are needed")

    # Single-bin DFT on a uniform grid
    grid = begin + np.arange(periods * GRID_PER_PERIOD) / (GRID_PER_PERIOD * frequency)
    phasor = np.exp(-2j * np.pi * frequency * (grid - begin))
    source = np.interp(grid, time, reference)
    into = 2 * abs(source @ phasor) / grid.size
    out = 2 * abs(np.interp(grid, time, output) @ phasor) / grid.size

    # A wrong --freq or a window past the tone leaves only leakage, which would still give a number.
    swing = (source.max() - source.min()) / 2
    if into <= 0.5 * swing:
        share = into / swing if swing else 0
        raise MeasureError(f"the input holds no tone at {frequency:.6g} Hz "
                           f"(the component is {100 * share:.2g}% of its swing)")
    if out == 0:
        raise MeasureError(f"the output holds no tone at {frequency:.6g} Hz")
    return 20 * math.log10(out / into)
