import math

import numpy as np
import pytest

from bqmeas.loop import loop_gain
from bqmeas.table import write_table

from helpers import ROOT, printed, run

FREQUENCY = np.logspace(5, 10, 501)


def figures(capsys, *argv):
    return printed(capsys, *argv, text=("worst_pm", "note"))


# SYNTHETIC LOOP
def probe_runs(admittance_s, admittance_d, transconductance, voltage, current):
    """vd, vs and ip of the unilateral loop by nodal analysis, with the probe's two sources."""
    vd, vs, ip = [], [], []
    for ys, yd, gm in zip(admittance_s, admittance_d, transconductance):
        # Unknowns v(d), v(s), i(Vprobe)
        matrix = np.array([[0, ys, -1],       # s: Ys v(s) = ip + iinj
                           [yd, gm, 1],       # d: -gm v(s) = Yd v(d) + ip
                           [1, -1, 0]])       # Vprobe: v(d) - v(s) = vinj
        solution = np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))
        vd.append(solution[0])
        vs.append(solution[1])
        ip.append(solution[2])
    return {"vd": np.array(vd), "vs": np.array(vs), "ip": np.array(ip)}


def loop_parts(frequency, gain, poles):
    """Ys, Yd and gm whose loop gain is gain over (1 + jf/p) for each pole, the last pole in Ys + Yd."""
    omega = 2j * np.pi * frequency
    conductance = 2e-3
    capacitance = conductance / (2 * np.pi * poles[-1])
    admittance_s = 0.3 * conductance + omega * 0.8 * capacitance
    admittance_d = 0.7 * conductance + omega * 0.2 * capacitance
    transconductance = gain * conductance * np.ones_like(omega)
    for pole in poles[:-1]:
        transconductance = transconductance / (1 + 1j * frequency / pole)
    return admittance_s, admittance_d, transconductance


def write_probe(folder, name, gain, poles, frequency=FREQUENCY):
    parts = loop_parts(frequency, gain, poles)
    for suffix, voltage, current in (("v", 1, 0), ("i", 0, 1)):
        write_table(folder / f"{name}_{suffix}.dat", "frequency", frequency, probe_runs(*parts, voltage, current))
    return [name, f"{name}_v.dat", f"{name}_i.dat"]


def analytic(gain, poles):
    """Phase and gain margins of gain / prod(1 + jf/p), solved by bisection in log f."""
    def level(frequency):
        return 20 * math.log10(gain) - sum(10 * math.log10(1 + (frequency / pole) ** 2) for pole in poles)

    def phase(frequency):
        return -sum(math.degrees(math.atan(frequency / pole)) for pole in poles)

    def solve(function, target):
        low, high = 1.0, 1e12
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if function(middle) > target else (low, middle)
        return low

    unity = solve(level, 0)
    turn = solve(phase, -180) if len(poles) > 2 else None
    return 180 + phase(unity), (-level(turn) if turn else None)


def test_loop_gain_against_nodal_model():
    # Two poles, with unequal complex Ys and Yd and a complex gm
    parts = loop_parts(FREQUENCY, 30, [40e6, 300e6])
    exact = parts[2] / (parts[0] + parts[1])
    gain = loop_gain(probe_runs(*parts, 1, 0), probe_runs(*parts, 0, 1))
    assert np.max(np.abs(gain - exact) / np.abs(exact)) < 1e-9
    assert abs(np.angle(gain[0], deg=True)) < 1


def test_loading_cancels():
    # T depends on Ys + Yd alone, while each injection ratio on its own depends on the split.
    parts = loop_parts(FREQUENCY, 5, [80e6, 200e6])
    swapped = (parts[1], parts[0], parts[2])
    exact = parts[2] / (parts[0] + parts[1])
    gain = loop_gain(probe_runs(*swapped, 1, 0), probe_runs(*swapped, 0, 1))
    assert np.max(np.abs(gain - exact) / np.abs(exact)) < 1e-9
    tv = -probe_runs(*parts, 1, 0)["vd"] / probe_runs(*parts, 1, 0)["vs"]
    assert np.max(np.abs(tv - exact) / np.abs(exact)) > 0.1


def test_margins_of_a_three_pole_loop(capsys, tmp_path):
    probe = write_probe(tmp_path, "x1", 4, [100e6, 100e6, 100e6])
    result = dict(figures(capsys, "loop", "--probe", *probe, "--dir", str(tmp_path)))
    phase_margin = 180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1)))
    assert phase_margin == pytest.approx(analytic(4, [100e6] * 3)[0])
    assert result["pm_x1_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert result["gm_x1_db"] == pytest.approx(20 * math.log10(8 / 4), abs=0.02)
    assert result["pm_deg"] == result["pm_x1_deg"]
    assert result["gm_db"] == result["gm_x1_db"]
    assert result["worst_pm"] == "x1"
    assert "note" not in result


def test_ngspice_probe(capsys):
    # cases/loop.sp holds the same loop as four ideal transconductors, T = 4 / (1 + jf/100meg)^3.
    result = dict(figures(capsys, "loop", "--probe", "x", "loop_v.dat", "loop_i.dat",
                          "--dir", str(ROOT / "tests" / "cases")))
    phase_margin, gain_margin = analytic(4, [100e6] * 3)
    assert result["pm_x_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert result["gm_x_db"] == pytest.approx(gain_margin, abs=0.02)


PROBES = {
    "xf1": (1000, [0.1e6, 100e6, 2e9]),       # the lower phase margin
    "xi1": (1.5, [100e6, 100e6, 100e6]),      # the lower gain margin
}


@pytest.mark.parametrize("order", [("xf1", "xi1"), ("xi1", "xf1")])
def test_worst_of_two_probes(capsys, tmp_path, order):
    arguments = []
    for name in order:
        arguments += ["--probe", *write_probe(tmp_path, name, *PROBES[name])]
    result = figures(capsys, "loop", *arguments, "--dir", str(tmp_path))
    values = dict(result)
    expected = {name: analytic(*PROBES[name]) for name in PROBES}
    for name in PROBES:
        assert values[f"pm_{name}_deg"] == pytest.approx(expected[name][0], abs=0.05)
        assert values[f"gm_{name}_db"] == pytest.approx(expected[name][1], abs=0.02)
    assert expected["xf1"][0] < expected["xi1"][0] and expected["xi1"][1] < expected["xf1"][1]
    assert values["pm_deg"] == values["pm_xf1_deg"]
    assert values["gm_db"] == values["gm_xi1_db"]
    assert values["worst_pm"] == "xf1"
    names = [name for name, _ in result]
    assert names == [f"{figure}_{name}_{unit}" for name in order for figure, unit in (("pm", "deg"), ("gm", "db"))] \
        + ["pm_deg", "gm_db", "worst_pm"]


def test_gain_margin_bound_without_phase_crossing(capsys, tmp_path):
    probe = write_probe(tmp_path, "xi2", 20, [10e6, 300e6])
    result = dict(figures(capsys, "loop", "--probe", *probe, "--dir", str(tmp_path)))
    assert result["pm_xi2_deg"] == pytest.approx(analytic(20, [10e6, 300e6])[0], abs=0.05)
    last = 20 * math.log10(20) - 10 * math.log10(1 + (1e10 / 10e6) ** 2) - 10 * math.log10(1 + (1e10 / 300e6) ** 2)
    assert result["gm_xi2_db"] == pytest.approx(-last, abs=1e-3)
    assert "xi2" in result["note"] and "lower bound" in result["note"]


@pytest.mark.parametrize("gain, poles, stop, message", [
    (0.5, [100e6, 100e6, 100e6], 1e10, "|T| starts below 1"),
    (1000, [0.1e6, 100e6, 2e9], 5e6, "|T| never falls through 1"),
    (-4, [100e6, 100e6, 100e6], 1e10, "negative real part"),
])
def test_loop_refuses(tmp_path, gain, poles, stop, message):
    frequency = FREQUENCY[FREQUENCY <= stop]
    probe = write_probe(tmp_path, "xf2", gain, poles, frequency)
    result = run("loop", "--probe", *probe, "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_loop_refuses_swapped_runs(tmp_path):
    name, voltage_file, current_file = write_probe(tmp_path, "xf1", 4, [100e6] * 3)
    result = run("loop", "--probe", name, current_file, voltage_file, "--dir", str(tmp_path))
    assert result.returncode == 2 and result.stdout == "" and "not the run with vinj = 1" in result.stderr


def test_loop_prints_nothing_when_one_probe_fails(tmp_path):
    good = write_probe(tmp_path, "xf1", 4, [100e6] * 3)
    bad = write_probe(tmp_path, "xi1", 0.5, [100e6] * 3)
    result = run("loop", "--probe", *good, "--probe", *bad, "--dir", str(tmp_path))
    assert result.returncode == 2 and result.stdout == "" and "probe xi1" in result.stderr


def test_loop_refuses_missing_branch_current(tmp_path):
    name, voltage_file, current_file = write_probe(tmp_path, "xf1", 4, [100e6] * 3)
    runs = probe_runs(*loop_parts(FREQUENCY, 4, [100e6] * 3), 0, 1)
    del runs["ip"]
    write_table(tmp_path / current_file, "frequency", FREQUENCY, runs)
    result = run("loop", "--probe", name, voltage_file, current_file, "--dir", str(tmp_path))
    assert result.returncode == 2 and "no vector 'ip'" in result.stderr


def test_loop_refuses_different_sweeps(tmp_path):
    name, voltage_file, _ = write_probe(tmp_path, "xf1", 4, [100e6] * 3)
    _, _, current_file = write_probe(tmp_path, "other", 4, [100e6] * 3, np.logspace(5, 10, 401))
    result = run("loop", "--probe", name, voltage_file, current_file, "--dir", str(tmp_path))
    assert result.returncode == 2 and "same frequency sweep" in result.stderr


def test_loop_refuses_repeated_probe(tmp_path):
    probe = write_probe(tmp_path, "xf1", 4, [100e6] * 3)
    result = run("loop", "--probe", *probe, "--probe", *probe, "--dir", str(tmp_path))
    assert result.returncode == 2 and "given twice" in result.stderr
