import math

import numpy as np

from .spectrum import MIN_PER_PERIOD, uniform_step
from .table import MeasureError

COMPRESSION_DB = 1.0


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
    spectrum = 2 * np.abs(np.fft.rfft(window - window.mean())) / samples
    return spectrum, periods, samples


def amplitudes(time, signal, base, periods, orders):
    spectrum, periods, samples = coherent_spectrum(time, signal, base, periods)
    highest = max(orders)
    if samples / (periods * highest) < MIN_PER_PERIOD:
        raise MeasureError(f"{samples / (periods * highest):.3g} samples per period at {highest} x {base:.6g} Hz, "
                           f"at least {MIN_PER_PERIOD} are needed")
    return np.array([spectrum[periods * order] for order in orders])


def tone_point(time, signal, frequency, periods, harmonics, drive):
    """Gain of the fundamental against the drive's peak, and THD, of one coherently sampled tone."""
    if harmonics < 2:
        raise MeasureError(f"--harmonics must be at least 2, got {harmonics}")
    if drive <= 0:
        raise MeasureError(f"the drive must be above zero, got {drive:g}")
    levels = amplitudes(time, signal, frequency, periods, range(1, harmonics + 1))
    if levels[0] == 0:
        raise MeasureError(f"no signal at {frequency:.6g} Hz")
    distortion = float(np.sum(levels[1:] ** 2))
    if distortion == 0:
        raise MeasureError("the harmonics are exactly zero, so THD has no finite value")
    return 20 * math.log10(levels[0] / drive), 10 * math.log10(distortion / levels[0] ** 2)


def compression(drives, gains, drop_db=COMPRESSION_DB):
    """Input peak at which the gain has fallen drop_db below its value at the smallest drive, or None."""
    drives = np.asarray(drives, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if drives.size < 2:
        raise MeasureError("a compression point needs at least two drive levels")
    order = np.argsort(drives)
    drives, gains = drives[order], gains[order]
    if np.any(np.diff(drives) == 0):
        raise MeasureError("two points of the sweep have the same drive")
    target = gains[0] - drop_db
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        return None
    last = below[0]
    # Linear in dB between the two drives that bracket the drop
    low, high = last - 1, last
    share = (gains[low] - target) / (gains[low] - gains[high])
    return float(drives[low] + share * (drives[high] - drives[low]))


def intermod(time, signal, base, first, second, periods, drive):
    """Two tones at first and second times base: fundamentals, third-order products and IIP3."""
    if first == second or first < 1 or second < 1:
        raise MeasureError(f"the tones must be two different multiples of the base, got {first} and {second}")
    if drive <= 0:
        raise MeasureError(f"the drive must be above zero, got {drive:g}")
    low, high = sorted((first, second))
    orders = [low, high, 2 * low - high, 2 * high - low]
    if orders[2] < 1:
        raise MeasureError(f"the lower product 2 x {low} - {high} falls at or below zero frequency")
    levels = amplitudes(time, signal, base, periods, orders)
    fundamental = float(np.sqrt(levels[0] * levels[1]))
    if fundamental == 0:
        raise MeasureError("no signal at the two tones")
    product = float(max(levels[2], levels[3]))
    if product == 0:
        raise MeasureError("the third-order products are exactly zero, so IM3 has no finite value")
    ratio = product / fundamental
    return {
        "gain_db": 20 * math.log10(fundamental / drive),
        "im3_dbc": 20 * math.log10(ratio),
        "iip3_ua": 1e6 * drive / math.sqrt(ratio),
    }
