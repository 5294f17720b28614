import math

import numpy as np

from .table import MeasureError

GRID_PER_PERIOD = 128
MIN_PER_PERIOD = 8
LOW_MARK = 0.25
HIGH_MARK = 0.75
DRIFT_SHARE = 0.1


def edges(time, signal):
    """Each swing of signal across its full range, as (time of the midpoint, +1 rising or -1 falling)."""
    low, high = float(signal.min()), float(signal.max())
    if high - low <= 0:
        raise MeasureError("the signal is flat, so it has no edge")
    middle = (low + high) / 2

    # An edge counts once it passes both marks, so that ripple about the middle is not an edge.
    below = signal < low + LOW_MARK * (high - low)
    above = signal > low + HIGH_MARK * (high - low)
    found, state, last = [], 0, 0
    for index in range(len(signal)):
        level = 1 if above[index] else -1 if below[index] else 0
        if level == 0:
            continue
        if state and level != state:
            found.append((_crossing(time, signal, middle, last, index), level))
        state, last = level, index
    return found


def _crossing(time, signal, level, first, last):
    span = slice(first, last + 1)
    side = signal[span] > level
    index = first + int(np.argmax(side != side[0])) - 1
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_before(time, signal, moment, direction, what):
    """The last edge of signal at or before moment, which must go the given way."""
    found = [(at, way) for at, way in edges(time, signal) if at <= moment]
    if not found:
        raise MeasureError(f"{what} has no edge before {moment:g} s")
    at, way = found[-1]
    if way != direction:
        expected = "rising" if direction > 0 else "falling"
        actual = "rising" if way > 0 else "falling"
        raise MeasureError(f"the last edge of {what} before {moment:g} s is {actual} at {at:g} s, "
                           f"expected a {expected} one")
    return at


def check_window(time, start, stop, what):
    if stop <= start:
        raise MeasureError(f"the {what} window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the {what} window {start:g} to {stop:g} s is not inside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")


def _grid(time, signal, frequency, start, stop):
    period = 1 / frequency
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_PER_PERIOD * (stop - start) / period:
        raise MeasureError(f"the run has {inside * period / (stop - start):.3g} points a period of "
                           f"{frequency:.6g} Hz, at least {MIN_PER_PERIOD} are needed")
    step = period / GRID_PER_PERIOD
    grid = start + step * np.arange(int(math.floor((stop - start) / step + 1e-6)) + 1)
    return grid, np.interp(grid, time, signal)


def sliding_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone over one period, for every period-long window inside start to stop.

    Each amplitude is placed at the centre of its window. A whole period rejects the offset and the
    harmonics exactly.
    """
    grid, values = _grid(time, signal, frequency, start, stop)
    if grid.size <= GRID_PER_PERIOD:
        raise MeasureError(f"{start:g} to {stop:g} s holds no whole period of {frequency:.6g} Hz")
    rotated = values * np.exp(-2j * np.pi * frequency * grid)
    sums = np.concatenate([[0], np.cumsum(rotated)])
    window = sums[GRID_PER_PERIOD:] - sums[:-GRID_PER_PERIOD]
    centres = grid[:grid.size - GRID_PER_PERIOD + 1] + (GRID_PER_PERIOD - 1) / 2 * (grid[1] - grid[0])
    return centres, 2 * np.abs(window) / GRID_PER_PERIOD


def settled_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone over the whole periods that end the window."""
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise MeasureError(f"the settled window {start:g} to {stop:g} s holds no whole period "
                           f"of {frequency:.6g} Hz")
    begin = stop - periods / frequency
    grid, values = _grid(time, signal, frequency, begin, stop)
    grid, values = grid[:periods * GRID_PER_PERIOD], values[:periods * GRID_PER_PERIOD]
    amplitude = 2 * abs(values @ np.exp(-2j * np.pi * frequency * grid)) / grid.size

    # A wrong frequency leaves only leakage, which would still give a number.
    swing = (values.max() - values.min()) / 2
    if amplitude <= 0.5 * swing:
        share = amplitude / swing if swing else 0
        raise MeasureError(f"the output holds no tone at {frequency:.6g} Hz in the settled window "
                           f"(the component is {100 * share:.2g}% of its swing)")
    return amplitude


def excursion(time, signal, change, start, stop):
    """How far the output goes outside the band of the settled tone between the change and the window.

    The band is the lowest to the highest value in the settled window. The worse of the two sides is
    returned, and a negative value means the output stayed inside the band.
    """
    settled = signal[(time >= start) & (time <= stop)]
    after = signal[(time >= change) & (time < start)]
    if settled.size == 0 or after.size == 0:
        raise MeasureError(f"no samples between the change at {change:g} s and the settled window "
                           f"{start:g} to {stop:g} s")
    return max(after.max() - settled.max(), settled.min() - after.min())


def recovery(time, signal, frequency, change, start, stop, limit_db):
    """Time from the change until the tone amplitude stays within limit_db of its settled value."""
    reference = settled_amplitude(time, signal, frequency, start, stop)
    centres, amplitude = sliding_amplitude(time, signal, frequency, max(time[0], change - 1 / frequency), stop)
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitude / reference))
    after = centres >= change
    outside = np.flatnonzero(after & (error > limit_db))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= centres.size or centres[last + 1] >= start:
        moment = centres[min(last + 1, centres.size - 1)]
        raise MeasureError(f"the tone amplitude is still {error[last]:.2f} dB from its settled value at "
                           f"{moment:g} s, past the start of the settled window at {start:g} s")
    return centres[last + 1] - change


def step_response(time, signal, step, start, stop, band):
    """Overshoot (percent) and settling time (s) of a band-pass step response.

    The final value is the mean of the output over start to stop. The main peak is the largest
    deviation from it after the step, and the overshoot is the largest swing to the other side after
    that peak, in percent of the peak. The settling time runs from the step until the deviation stays
    within band times the peak.
    """
    if not 0 < band < 1:
        raise MeasureError(f"the band must lie between 0 and 1, got {band:g}")
    if start <= step:
        raise MeasureError(f"the final window starts at {start:g} s, not after the step at {step:g} s")
    final = signal[(time >= start) & (time <= stop)]
    if final.size < 2:
        raise MeasureError(f"the final window {start:g} to {stop:g} s holds fewer than 2 samples")
    deviation = signal - final.mean()

    after = np.flatnonzero((time >= step) & (time <= stop))
    peak_index = after[np.argmax(np.abs(deviation[after]))]
    peak = deviation[peak_index]
    if abs(peak) <= 1e-9 * np.max(np.abs(signal)):
        raise MeasureError("the output does not move after the step")
    tail = deviation[peak_index:after[-1] + 1]
    back = max(0.0, float(np.max(-np.sign(peak) * tail)))
    overshoot = 100 * back / abs(peak)

    # Ringing or a slow tail that lasts into the final window leaves no settled value to measure against.
    limit = band * abs(peak)
    inside = deviation[(time >= start) & (time <= stop)]
    outside = after[np.abs(deviation[after]) > limit]
    last = outside[-1]
    if time[last] >= start:
        spread = np.max(np.abs(inside))
        raise MeasureError(f"the output is still {100 * spread / abs(peak):.3g}% of its peak away from its "
                           f"final value in the final window {start:g} to {stop:g} s, so it has not settled")
    halves = np.array_split(inside, 2)
    drift = abs(halves[1].mean() - halves[0].mean())
    if drift > DRIFT_SHARE * limit:
        raise MeasureError(f"the output drifts by {100 * drift / abs(peak):.3g}% of its peak across the final "
                           f"window {start:g} to {stop:g} s, so the final value is not settled")
    t0, t1 = time[last], time[last + 1]
    d0, d1 = abs(deviation[last]), abs(deviation[last + 1])
    leave = t0 + (d0 - limit) * (t1 - t0) / (d0 - d1)
    return overshoot, leave - step
