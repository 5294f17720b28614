import numpy as np

from .table import MeasureError


def headroom(table, reference, limit, margin):
    """Lowest passing supply, the gain and margin at the reference, and whether the sweep ended first."""
    supply = table.real("vdd")
    gain = table.real("gain_db")
    slack = table.real("margin_v")

    order = np.argsort(-supply, kind="stable")
    supply, gain, slack = supply[order], gain[order], slack[order]
    if np.any(np.diff(supply) == 0):
        raise MeasureError(f"{table.path}: a supply appears more than once in the table")
    matches = np.flatnonzero(np.abs(supply - reference) <= 1e-6)
    if matches.size == 0:
        raise MeasureError(f"{table.path}: the reference supply {reference:g} V is not in the table")
    start = int(matches[0])
    gain_ref = float(gain[start])
    margin_ref = float(slack[start])
    if margin_ref < margin:
        raise MeasureError(f"the reference point fails its own margin ({margin_ref:.4g} V against {margin:g} V)")

    # Walk down from the reference
    deviation = gain - gain_ref
    for index in range(start + 1, len(supply)):
        gain_fails = abs(deviation[index]) > limit
        margin_fails = slack[index] < margin
        if not (gain_fails or margin_fails):
            continue
        upper, lower = supply[index - 1], supply[index]
        crossings = []
        if gain_fails:
            edge = np.sign(deviation[index]) * limit
            share = (edge - deviation[index - 1]) / (deviation[index] - deviation[index - 1])
            crossings.append(upper + share * (lower - upper))
        if margin_fails:
            share = (margin - slack[index - 1]) / (slack[index] - slack[index - 1])
            crossings.append(upper + share * (lower - upper))
        return float(max(crossings)), gain_ref, margin_ref, False
    return float(supply[-1]), gain_ref, margin_ref, True
