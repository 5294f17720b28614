import numpy as np

from .table import MeasureError


def loop_gain(voltage_run, current_run):
    """Loop gain from the runs with vinj = 1 and iinj = 1, each a dict of vd, vs and ip."""
    with np.errstate(divide="ignore", invalid="ignore"):
        # Voltage injection, return ratio of the node voltages
        tv = -voltage_run["vd"] / voltage_run["vs"]

        # Current injection, Iprobe's 1 A splits at s into ip + 1 for the sensing side and -ip into d
        ti = -current_run["ip"] / (current_run["ip"] + 1)

        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the probe runs give no finite loop gain (a node at exactly zero)")
    return gain


def check_injection(frequency_v, voltage_run, frequency_i, current_run, name):
    if len(frequency_v) != len(frequency_i) or np.any(
            np.abs(frequency_v - frequency_i) > 1e-6 * np.abs(frequency_v)):
        raise MeasureError(f"probe {name}: the two runs are not on the same frequency sweep")

    # Catch swapped files before they turn into a plausible margin
    across = voltage_run["vd"] - voltage_run["vs"]
    size = np.maximum(1, np.maximum(abs(voltage_run["vd"]), abs(voltage_run["vs"])))
    if np.any(abs(across - 1) > 1e-6 * size):
        raise MeasureError(f"probe {name}: v(d) - v(s) is not 1 in the voltage run, so it is not the run "
                           "with vinj = 1 and iinj = 0")
    across = current_run["vd"] - current_run["vs"]
    size = np.maximum(abs(current_run["vd"]), abs(current_run["vs"]))
    if np.any(abs(across) > 1e-6 * size):
        raise MeasureError(f"probe {name}: v(d) - v(s) is not 0 in the current run, so it is not the run "
                           "with vinj = 0 and iinj = 1")


def _crossing(x, y, level, index):
    # Linear in x between index - 1 and index, where y passes level
    share = (level - y[index - 1]) / (y[index] - y[index - 1])
    return x[index - 1] + share * (x[index] - x[index - 1])


def margins(frequency, gain):
    """Phase margin (deg), gain margin (dB) and whether the gain margin is only a lower bound."""
    if np.any(gain == 0):
        raise MeasureError("T is exactly zero within the sweep")
    if gain[0].real <= 0:
        raise MeasureError(f"T at {frequency[0]:.6g} Hz has a negative real part, so the loop is not "
                           "negative feedback there (check the probe orientation)")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    x = np.log10(frequency)

    if level[0] < 0:
        raise MeasureError(f"|T| starts below 1 ({level[0]:.3g} dB at {frequency[0]:.6g} Hz)")
    below = np.flatnonzero(level < 0)
    if below.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {frequency[-1]:.6g} Hz")
    unity = _crossing(x, level, 0.0, below[0])
    phase_margin = 180 + float(np.interp(unity, x, phase))

    beyond = np.flatnonzero(phase <= -180)
    if beyond.size == 0:
        return phase_margin, -float(level[-1]), True
    turn = _crossing(x, phase, -180.0, beyond[0])
    return phase_margin, -float(np.interp(turn, x, level)), False
