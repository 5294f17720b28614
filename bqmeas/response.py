import numpy as np

from .table import MeasureError


def level_db(frequency, response):
    if frequency[0] <= 0:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, a log-f measure needs f > 0")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        at = frequency[int(np.argmax(magnitude == 0))]
        raise MeasureError(f"|H| is exactly zero at {at:.6g} Hz")
    return 20 * np.log10(magnitude)


def peak(frequency, response):
    level = level_db(frequency, response)
    top = int(np.argmax(level))
    if top == 0 or top == len(level) - 1:
        end = "low" if top == 0 else "high"
        raise MeasureError(f"the peak of |H| is at the {end} end of the sweep ({frequency[top]:.6g} Hz)")

    # Parabola in log f and dB, centred on the top sample
    x = np.log10(frequency[top - 1:top + 2])
    y = level[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a < 0:
        offset = -b / (2 * a)
        top_level = c - b * b / (4 * a)
    else:
        offset, top_level = 0.0, y[1]
    return 10 ** (x[1] + offset), top_level


def level_at(frequency, level, at):
    return float(np.interp(np.log10(at), np.log10(frequency), level))


def response_figures(frequency, response):
    centre, gain = peak(frequency, response)
    stop = 5 * centre
    if stop > frequency[-1]:
        raise MeasureError(f"5 fc = {stop:.6g} Hz lies beyond the sweep, which ends at {frequency[-1]:.6g} Hz")
    level = level_db(frequency, response)
    return centre, gain, gain - level_at(frequency, level, stop)


def noise_at(frequency, spectrum, centre):
    if frequency[0] <= 0:
        raise MeasureError(f"the noise sweep starts at {frequency[0]:g} Hz, a log-f measure needs f > 0")
    if not frequency[0] <= centre <= frequency[-1]:
        raise MeasureError(f"fc = {centre:.6g} Hz is outside the noise sweep "
                           f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    if np.any(spectrum <= 0):
        at = frequency[int(np.argmax(spectrum <= 0))]
        raise MeasureError(f"the noise spectrum is zero or negative at {at:.6g} Hz, so it cannot be trusted")
    return float(np.interp(np.log10(centre), np.log10(frequency), spectrum))
