import math

import numpy as np
import pytest

from bqmeas.table import write_table

from helpers import CASES, printed, run

FA = 53.1e6
FB = 26.55e6
CHANGE = 400e-9
SETTLED = (900e-9, 1200e-9)
STEP = 20e-9


# RANGE CHANGE
def change_run(path, envelope, spikes=(), back=None, seed=3):
    """Tone A up to the change, then tone B with the given envelope, on ragged time steps."""
    rng = np.random.default_rng(seed)
    nominal = 0.2e-9
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.5, 1.5, 7000) * nominal)])
    time = np.append(time[time < SETTLED[1]], SETTLED[1])
    late = np.clip(time - CHANGE, 0, None)
    phase = np.where(time < CHANGE, FA * time, FA * CHANGE + FB * late)
    amplitude = np.where(time < CHANGE, 30e-6, 28e-6 * envelope(late))
    output = 2e-6 + amplitude * np.sin(2 * np.pi * phase) + 0.3e-6 * np.sin(4 * np.pi * phase)
    for at, height in spikes:
        output += height * np.exp(-0.5 * ((time - at) / 2e-9) ** 2)
    control = np.where(time < CHANGE, 0.0, np.minimum(1.8, 1.8 * (time - CHANGE) / 1e-9))
    if back is not None:
        control = np.where(time < back, control, np.maximum(0.0, 1.8 - 1.8 * (time - back) / 1e-9))
    write_table(path, "time", time, {"iout": output, "range": control})


def change(tmp_path, *extra, edge="rise", freq=FB, settled=SETTLED):
    return ["change", "tran.dat", "--out", "iout", "--range", "range", "--edge", edge, "--freq", repr(freq),
            "--settled", repr(settled[0]), repr(settled[1]), "--limit-db", "0.5", "--name", "ab",
            "--dir", str(tmp_path), *extra]


@pytest.mark.parametrize("depth, tau, expected", [
    # above the settled tone: 1 + e^(-t/tau) reaches 10^(0.5/20) at tau ln(1/0.0593)
    (1.0, 60e-9, 60e-9 * math.log(1 / (10 ** (0.5 / 20) - 1))),
    # below it: 1 - 0.8 e^(-t/tau) reaches 10^(-0.5/20) at tau ln(0.8/0.0559)
    (-0.8, 60e-9, 60e-9 * math.log(0.8 / (1 - 10 ** (-0.5 / 20)))),
    (1.0, 100e-9, 100e-9 * math.log(1 / (10 ** (0.5 / 20) - 1))),
])
def test_recovery_of_a_decaying_envelope(capsys, tmp_path, depth, tau, expected):
    change_run(tmp_path / "tran.dat", lambda late: 1 + depth * np.exp(-late / tau))
    result = dict(printed(capsys, *change(tmp_path)))
    assert result["recovery_ab_ns"] == pytest.approx(expected * 1e9, abs=2.5)


def test_recovery_without_a_transient(capsys, tmp_path):
    # An envelope already settled recovers within a period, the length of the amplitude window.
    change_run(tmp_path / "tran.dat", lambda late: np.ones_like(late))
    result = dict(printed(capsys, *change(tmp_path)))
    assert 0 <= result["recovery_ab_ns"] < 1e9 / FB
    assert result["excursion_ab_ua"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("up, down", [(300e-6, -100e-6), (100e-6, -300e-6)])
def test_excursion_takes_the_worse_side(capsys, tmp_path, up, down):
    # Each spike sits on a zero crossing of tone B, so the output peaks at the 2 uA offset plus the spike,
    # while the settled tone reaches 28 uA either side of the offset.
    crossing = CHANGE + (math.ceil(FA * CHANGE) - FA * CHANGE + 4) / FB
    change_run(tmp_path / "tran.dat", lambda late: np.ones_like(late),
               spikes=[(crossing, up), (crossing + 2 / FB, down)])
    result = dict(printed(capsys, *change(tmp_path)))
    assert result["excursion_ab_ua"] == pytest.approx(300 - 28, abs=1)


def test_excursion_inside_the_band_is_negative(capsys, tmp_path):
    change_run(tmp_path / "tran.dat", lambda late: 1 - 0.5 * np.exp(-late / 20e-9))
    result = dict(printed(capsys, *change(tmp_path)))
    assert -1 < result["excursion_ab_ua"] < 0


def test_change_figure_names(capsys, tmp_path):
    change_run(tmp_path / "tran.dat", lambda late: 1 + np.exp(-late / 30e-9))
    result = printed(capsys, *change(tmp_path))
    assert [name for name, _ in result] == ["excursion_ab_ua", "recovery_ab_ns"]


@pytest.mark.parametrize("extra, message", [
    ({"edge": "fall"}, "is rising at 4.005e-07 s, expected a falling one"),
    ({"settled": (300e-9, 1200e-9)}, "has no edge before 3e-07 s"),
    ({"freq": FA}, "holds no tone at 5.31e+07 Hz"),
    ({"settled": (900e-9, 1300e-9)}, "not inside the run"),
    ({"settled": (900e-9, 900e-9)}, "is empty"),
])
def test_change_refuses(tmp_path, extra, message):
    change_run(tmp_path / "tran.dat", lambda late: 1 + np.exp(-late / 30e-9))
    result = run(*change(tmp_path, **extra))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_change_refuses_an_edge_inside_the_settled_window(tmp_path):
    change_run(tmp_path / "tran.dat", lambda late: 1 + np.exp(-late / 30e-9), back=1000e-9)
    result = run(*change(tmp_path))
    assert result.returncode == 2 and result.stdout == ""
    assert "has an edge at 1.0005e-06 s, inside the settled window" in result.stderr


def test_change_refuses_a_tone_that_has_not_recovered(tmp_path):
    change_run(tmp_path / "tran.dat", lambda late: 1 + np.exp(-late / 400e-9))
    result = run(*change(tmp_path))
    assert result.returncode == 2 and result.stdout == ""
    assert "past the start of the settled window" in result.stderr


def test_change_refuses_a_flat_range_signal(tmp_path):
    time = np.arange(6001) * 0.2e-9
    write_table(tmp_path / "tran.dat", "time", time,
                {"iout": 1e-5 * np.sin(2 * np.pi * FB * time), "range": np.zeros(time.size)})
    result = run(*change(tmp_path))
    assert result.returncode == 2 and "flat" in result.stderr


# STEP RESPONSE
def step_run(path, response, edge=1, seed=5):
    """Input current stepped at STEP with a 1 ns edge; the output is response(t) after the midpoint."""
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.5, 1.5, 6000) * 0.1e-9)])
    time = np.append(time[time < 500e-9], 500e-9)
    ramp = np.clip((time - STEP) / 1e-9, 0, 1)
    source = 1e-6 + edge * 5e-6 * ramp
    late = np.clip(time - (STEP + 0.5e-9), 0, None)
    output = -0.4e-6 + np.where(time > STEP + 0.5e-9, response(late), 0)
    write_table(path, "time", time, {"iout": output, "isrc": source})


def step(tmp_path, *extra, edge="rise", final=(400e-9, 500e-9)):
    return ["step", "tran.dat", "--out", "iout", "--in", "isrc", "--edge", edge,
            "--final", repr(final[0]), repr(final[1]), "--band", "0.02", "--name", "a", "--dir", str(tmp_path),
            *extra]


def ringing(q, frequency=FA, height=8e-6):
    sigma = 2 * math.pi * frequency / (2 * q)
    damped = 2 * math.pi * frequency * math.sqrt(1 - 1 / (4 * q * q))
    return lambda late: height * np.exp(-sigma * late) * np.sin(damped * late)


@pytest.mark.parametrize("sign, edge", [(1, "rise"), (-1, "rise"), (-1, "fall"), (1, "fall")])
def test_overshoot_of_a_ringing_band_pass(capsys, tmp_path, sign, edge):
    # Successive extremes of e^(-sigma t) sin(w t) shrink by exp(-pi sigma / w), 16.30% at Q = 1.
    shape = ringing(1.0)
    step_run(tmp_path / "tran.dat", lambda late: sign * shape(late), edge=1 if edge == "rise" else -1)
    result = dict(printed(capsys, *step(tmp_path, edge=edge)))
    assert result["overshoot_a_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), abs=0.05)


def test_overshoot_grows_with_q(capsys, tmp_path):
    step_run(tmp_path / "tran.dat", ringing(2.0))
    result = dict(printed(capsys, *step(tmp_path)))
    assert result["overshoot_a_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(15)), abs=0.05)


def test_critically_damped_band_pass(capsys, tmp_path):
    # (t/tau) e^(1 - t/tau) peaks at tau and falls to 2% of its peak at x tau, x e^(1 - x) = 0.02.
    tau = 3e-9
    step_run(tmp_path / "tran.dat", lambda late: 9e-6 * (late / tau) * np.exp(1 - late / tau))
    low, high = 1.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if middle * math.exp(1 - middle) > 0.02 else (low, middle)
    result = dict(printed(capsys, *step(tmp_path)))
    assert result["overshoot_a_pct"] == pytest.approx(0, abs=1e-6)
    assert result["settling_a_ns"] == pytest.approx(low * tau * 1e9, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_single_decay(capsys, tmp_path, sign):
    # e^(-t/tau) reaches 2% at tau ln 50, counted from the midpoint of the input edge.
    tau = 10e-9
    step_run(tmp_path / "tran.dat", lambda late: sign * 6e-6 * np.exp(-late / tau))
    result = dict(printed(capsys, *step(tmp_path)))
    assert result["settling_a_ns"] == pytest.approx(tau * math.log(50) * 1e9, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.10, 0.30), (0.30, 0.10)])
def test_overshoot_takes_the_larger_back_swing(capsys, tmp_path, first, second):
    def shape(late):
        main = 8e-6 * np.exp(-0.5 * ((late - 10e-9) / 3e-9) ** 2)
        back = -8e-6 * (first * np.exp(-0.5 * ((late - 30e-9) / 3e-9) ** 2)
                        + second * np.exp(-0.5 * ((late - 60e-9) / 3e-9) ** 2))
        return main + back
    step_run(tmp_path / "tran.dat", shape)
    result = dict(printed(capsys, *step(tmp_path)))
    assert result["overshoot_a_pct"] == pytest.approx(30, abs=0.05)


def test_ngspice_tank(capsys):
    # cases/ring.sp: a parallel RLC tank with a Q of 1 (tau = 2RC = 6 ns), stepped up at 10 ns and down at
    # 110 ns. The resistor current settles to 2% of its peak once the envelope has, within half a period.
    q, tau, frequency = 1.0, 6e-9, 1 / (2 * math.pi * math.sqrt(900e-9 * 10e-12))
    phase = math.atan(math.sqrt(4 * q * q - 1))
    damped = 2 * math.pi * frequency * math.sqrt(1 - 1 / (4 * q * q))
    envelope = phase / damped + tau * math.log(1 / (0.02 * math.sin(phase)))
    for edge, final in (("rise", (80e-9, 110e-9)), ("fall", (180e-9, 210e-9))):
        result = dict(printed(capsys, "step", "ring.dat", "--out", "iout", "--in", "isrc", "--edge", edge,
                              "--final", repr(final[0]), repr(final[1]), "--band", "0.02", "--name", "a",
                              "--dir", str(CASES)))
        assert result["overshoot_a_pct"] == pytest.approx(100 * math.exp(-math.pi / math.sqrt(3)), abs=0.1)
        assert envelope * 1e9 - 0.5 / frequency * 1e9 < result["settling_a_ns"] < envelope * 1e9 + 0.5


@pytest.mark.parametrize("response, extra, message", [
    (ringing(1.0), {"edge": "fall"}, "is rising at 2.05e-08 s, expected a falling one"),
    (ringing(1.0), {"final": (10e-9, 500e-9)}, "has no edge before 1e-08 s"),
    (ringing(200.0), {}, "away from its final value in the final window"),
    (lambda late: 6e-6 * np.exp(-late / 100e-9), {}, "drifts by 0."),
    (lambda late: 0 * late, {}, "does not move after the step"),
    (ringing(1.0), {"final": (400e-9, 600e-9)}, "not inside the run"),
])
def test_step_refuses(tmp_path, response, extra, message):
    step_run(tmp_path / "tran.dat", response)
    result = run(*step(tmp_path, **extra))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_step_refuses_a_wide_band(tmp_path):
    step_run(tmp_path / "tran.dat", ringing(1.0))
    arguments = step(tmp_path)
    arguments[arguments.index("--band") + 1] = "1.5"
    result = run(*arguments)
    assert result.returncode == 2 and "between 0 and 1" in result.stderr


# FILES
@pytest.mark.parametrize("command", ["change", "step"])
def test_missing_file(tmp_path, command):
    arguments = change(tmp_path) if command == "change" else step(tmp_path)
    result = run(*arguments)
    assert result.returncode == 2 and result.stdout == "" and "no such file" in result.stderr


@pytest.mark.parametrize("command", ["change", "step"])
def test_garbled_file(tmp_path, command):
    if command == "change":
        change_run(tmp_path / "tran.dat", lambda late: np.ones_like(late))
        arguments = change(tmp_path)
    else:
        step_run(tmp_path / "tran.dat", ringing(1.0))
        arguments = step(tmp_path)
    lines = (tmp_path / "tran.dat").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "tran.dat").write_text("\n".join(lines[:2000]) + "\n")
    result = run(*arguments)
    assert result.returncode == 2 and result.stdout == "" and "line 101 does not parse" in result.stderr


@pytest.mark.parametrize("command, vector", [("change", "range"), ("step", "isrc")])
def test_missing_vector(tmp_path, command, vector):
    time = np.arange(4000) * 0.2e-9
    write_table(tmp_path / "tran.dat", "time", time, {"iout": np.sin(2 * np.pi * FB * time)})
    arguments = change(tmp_path) if command == "change" else step(tmp_path, final=(400e-9, 700e-9))
    result = run(*arguments)
    assert result.returncode == 2 and f"no vector '{vector}'" in result.stderr
