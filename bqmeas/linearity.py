import math

import numpy as np

from .spectrum import amplitudes
from .table import MeasureError

COMPRESSION_DB = 1.0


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
    levels = amplitudes(time, signal, base, periods, orders, what="multiple")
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
