import math

import numpy as np
import pytest

from bqmeas.cli import main

from bqmeas.table import write_table

from helpers import CASES, printed, run

FREQUENCY = 53.1e6


figures = printed


def distorted(time, amplitudes, offset=40e-6):
    signal = np.full(time.size, offset)
    for order, amplitude in amplitudes.items():
        signal += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + 0.3 * order)
    return signal


def tone_run(path, per_period=128, periods=50, settled=20):
    # Heavy second harmonic while the bench settles, clean afterwards
    time = np.arange(per_period * periods + 1) / (per_period * FREQUENCY)
    clean = {1: 10e-6, 2: 0.05 * 10e-6, 3: 0.02 * 10e-6, 10: 0.1 * 10e-6}
    early = {**clean, 2: 5e-6}
    signal = np.where(time < (periods - settled) / FREQUENCY, distorted(time, early), distorted(time, clean))
    write_table(path, "time", time, {"iout": signal})
    return time, signal


def thd(tmp_path, *extra):
    return ["thd", "tran.dat", "--vector", "iout", "--freq", str(FREQUENCY), "--dir", str(tmp_path), *extra]


# THD
def test_thd_of_known_harmonics(capsys, tmp_path):
    tone_run(tmp_path / "tran.dat")
    result = figures(capsys, *thd(tmp_path, "--periods", "20", "--name", "thd_a_db"))
    assert result == [("thd_a_db", pytest.approx(10 * math.log10(0.05 ** 2 + 0.02 ** 2), abs=1e-4))]


def test_thd_counts_harmonics_up_to_the_last(capsys, tmp_path):
    tone_run(tmp_path / "tran.dat")
    result = figures(capsys, *thd(tmp_path, "--periods", "20", "--harmonics", "10", "--name", "thd_b_db"))
    assert result == [("thd_b_db", pytest.approx(10 * math.log10(0.05 ** 2 + 0.02 ** 2 + 0.1 ** 2), abs=1e-4))]


def test_thd_takes_the_last_periods(capsys, tmp_path):
    # Reaching back into the settling periods picks up the large early second harmonic.
    tone_run(tmp_path / "tran.dat")
    result = dict(figures(capsys, *thd(tmp_path, "--periods", "40", "--name", "thd_a_db")))
    assert result["thd_a_db"] > -15


def test_ngspice_square_law(capsys):
    # cases/tran.sp squares a 1 V tone with a coefficient of 0.05, so HD2 is 0.025.
    result = figures(capsys, "thd", "tran_lin.dat", "--vector", "v(out)", "--freq", "53.1e6", "--periods", "4",
                     "--name", "thd_a_db", "--dir", str(CASES))
    assert result == [("thd_a_db", pytest.approx(20 * math.log10(0.025), abs=0.01))]


def test_thd_refuses_an_ngspice_run_without_linearize():
    result = run("thd", "tran_raw.dat", "--vector", "v(in)", "--freq", "53.1e6", "--periods", "4",
                 "--name", "thd_a_db", "--dir", str(CASES))
    assert result.returncode == 2 and result.stdout == "" and "linearize" in result.stderr


def test_thd_at_sixteen_harmonics(capsys, tmp_path):
    tone_run(tmp_path / "tran.dat")
    assert main(thd(tmp_path, "--periods", "20", "--harmonics", "16", "--name", "thd")) == 0


@pytest.mark.parametrize("extra, message", [
    (["--harmonics", "17"], "7.53 samples per period of harmonic 17, at least 8"),
    (["--periods", "60"], "60 periods are asked for, the run holds only 50"),
    (["--freq", "52e6"], "not a whole number"),
])
def test_thd_refuses(tmp_path, extra, message):
    tone_run(tmp_path / "tran.dat")
    arguments = thd(tmp_path, "--periods", "20", "--name", "thd_a_db")
    if "--freq" in extra:
        arguments[arguments.index("--freq") + 1] = extra[1]
    else:
        arguments += extra
    result = run(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_thd_refuses_uneven_steps(tmp_path):
    time, signal = tone_run(tmp_path / "tran.dat")
    time[3000] += 1e-3 * (time[1] - time[0])
    write_table(tmp_path / "tran.dat", "time", time, {"iout": signal})
    result = run(*thd(tmp_path, "--periods", "20", "--name", "thd_a_db"))
    assert result.returncode == 2 and result.stdout == ""
    assert "time steps vary by 0.001" in result.stderr and "linearize" in result.stderr


def test_thd_refuses_nine_digit_times(tmp_path):
    # Default wrdata precision rounds a long linearized run beyond the step limit.
    time, signal = tone_run(tmp_path / "tran.dat", per_period=64, periods=100)
    lines = [" time            iout"] + [f" {t:.8e} {s: .8e}" for t, s in zip(time, signal)]
    (tmp_path / "tran.dat").write_text("\n".join(lines) + "\n")
    result = run(*thd(tmp_path, "--periods", "20", "--name", "thd_a_db"))
    assert result.returncode == 2 and "numdgt" in result.stderr


def test_thd_refuses_a_complex_signal(tmp_path):
    time = np.arange(10) * 1e-9
    write_table(tmp_path / "tran.dat", "time", time, {"iout": time + 1j})
    result = run(*thd(tmp_path, "--periods", "1", "--name", "thd_a_db"))
    assert result.returncode == 2 and "is complex" in result.stderr


# TONE
def ragged_run(path, tones, points_per_period=100, seed=1):
    # Steps vary between half and one and a half of the nominal, as in an ngspice transient.
    rng = np.random.default_rng(seed)
    stop = max(end for _, _, end, _ in tones)
    nominal = 1 / (points_per_period * max(frequency for frequency, _, _, _ in tones))
    time = np.concatenate([[0], np.cumsum(rng.uniform(0.5, 1.5, int(1.2 * stop / nominal)) * nominal)])
    time = time[time <= stop]
    source = np.full(time.size, 3e-6)
    output = np.full(time.size, 250e-6)
    for frequency, start, end, gain in tones:
        inside = (time >= start) & (time < end)
        source += inside * 10e-6 * np.sin(2 * np.pi * frequency * time)
        output += inside * gain * 10e-6 * np.sin(2 * np.pi * frequency * time - 1.1)
        output += inside * 4e-6 * np.sin(2 * np.pi * 2.7 * frequency * time)
    write_table(path, "time", time, {"i(vout)": output, "i(vin)": source})


def tone(tmp_path, *groups):
    arguments = ["tone", "tran.dat", "--out", "i(vout)", "--in", "i(vin)", "--name", "gain_db",
                 "--dir", str(tmp_path)]
    for frequency, start, stop in groups:
        arguments += ["--freq", repr(frequency), "--window", repr(start), repr(stop)]
    return arguments


TONES = [(53.1e6, 0, 1e-6, 5.2), (26.5e6, 1e-6, 2.5e-6, 4.4)]


def test_tone_gain(capsys, tmp_path):
    ragged_run(tmp_path / "tran.dat", TONES)
    # 10.6 periods in the window, so the trim matters against the large output offset
    result = figures(capsys, *tone(tmp_path, (53.1e6, 0.7e-6, 0.7e-6 + 10.6 / 53.1e6)))
    assert result == [("gain_db", pytest.approx(20 * math.log10(5.2), abs=0.01))]


def test_tone_trims_the_early_part(capsys, tmp_path):
    # The output settles to its gain 0.5 period into the window, which the trim must leave out.
    settled = 0.5e-6
    time = np.arange(0, 1e-6, 1 / (200 * FREQUENCY))
    source = 10e-6 * np.sin(2 * np.pi * FREQUENCY * time)
    output = np.where(time < settled, 1.0, 5.2) * source + 250e-6
    write_table(tmp_path / "tran.dat", "time", time, {"i(vout)": output, "i(vin)": source})
    result = figures(capsys, *tone(tmp_path, (FREQUENCY, settled - 0.5 / FREQUENCY, settled + 10 / FREQUENCY)))
    assert result == [("gain_db", pytest.approx(20 * math.log10(5.2), abs=0.01))]


def test_ngspice_tone(capsys):
    # The raw ngspice time steps of cases/tran.sp, with lin = 3 in + 0.5
    result = figures(capsys, "tone", "tran_raw.dat", "--out", "v(lin)", "--in", "v(in)", "--freq", "53.1e6",
                     "--window", "10e-9", "112e-9", "--name", "gain_db", "--dir", str(CASES))
    assert result == [("gain_db", pytest.approx(20 * math.log10(3), abs=1e-3))]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tones_print_in_order(capsys, tmp_path, order):
    ragged_run(tmp_path / "tran.dat", TONES)
    windows = [(53.1e6, 0.4e-6, 0.95e-6), (26.5e6, 1.5e-6, 2.45e-6)]
    result = figures(capsys, *tone(tmp_path, *(windows[index] for index in order)))
    expected = [20 * math.log10(TONES[index][3]) for index in order]
    assert [name for name, _ in result] == ["gain_db", "gain_db"]
    assert [value for _, value in result] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("groups, message", [
    ([(53.1e6, 0.5e-6, 3e-6)], "not inside the run"),
    ([(53.1e6, 0.5e-6, 0.5e-6 + 0.9 / 53.1e6)], "holds no whole period"),
    ([(53.1e6, 0.6e-6, 0.5e-6)], "is empty"),
    ([(26.5e6, 0.1e-6, 0.9e-6)], "input holds no tone at 2.65e+07 Hz"),
    ([(53.1e6, 1.2e-6, 1.4e-6)], "input holds no tone at 5.31e+07 Hz"),
])
def test_tone_refuses(tmp_path, groups, message):
    ragged_run(tmp_path / "tran.dat", [(53.1e6, 0, 1e-6, 5.2), (60e6, 1e-6, 1.5e-6, 1.0)])
    result = run(*tone(tmp_path, *groups))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_tone_refuses_sparse_run(tmp_path):
    ragged_run(tmp_path / "tran.dat", [TONES[0]], points_per_period=5)
    result = run(*tone(tmp_path, (53.1e6, 0.2e-6, 0.9e-6)))
    assert result.returncode == 2 and "at least 8 are needed" in result.stderr


def test_tone_refuses_unpaired_groups(tmp_path):
    ragged_run(tmp_path / "tran.dat", [TONES[0]])
    arguments = tone(tmp_path, (53.1e6, 0.2e-6, 0.9e-6)) + ["--freq", "26.5e6"]
    result = run(*arguments)
    assert result.returncode == 2 and result.stdout == "" and "2 --freq against 1 --window" in result.stderr


def test_tone_refuses_missing_vector(tmp_path):
    ragged_run(tmp_path / "tran.dat", [TONES[0]])
    arguments = tone(tmp_path, (53.1e6, 0.2e-6, 0.9e-6))
    arguments[arguments.index("i(vin)")] = "i(vsrc)"
    result = run(*arguments)
    assert result.returncode == 2 and "no vector 'i(vsrc)'" in result.stderr
