import math

import numpy as np
import pytest

from bqmeas.table import write_table

from helpers import CASES, printed, run


ALPHA = 2.25
FC_A = 1 / (2 * math.pi * 1.5e3 * 2e-12)  # R1 = R2 = 1.5 kOhm, C1 = C2 = 2 pF
FC_B = FC_A / 2


def bandpass(frequency, centre, quality=0.5, gain=1.0):
    s = 1j * frequency / centre
    return gain * (s / quality) / (s * s + s / quality + 1)


def filter_response(frequency, centre):
    # Two biquads of alpha^2 s tau / (1 + s tau)^2, the ideal wispbq
    return bandpass(frequency, centre, gain=ALPHA ** 2 / 2) ** 2


figures = printed


@pytest.fixture
def sweep(tmp_path):
    frequency = np.logspace(6, 9, 301)
    write_table(tmp_path / "ac.dat", "frequency", frequency,
                {"ha": filter_response(frequency, FC_A), "hb": filter_response(frequency, FC_B),
                 "level": np.abs(filter_response(frequency, FC_A))})
    return tmp_path


# RESPONSE
def test_ideal_filter(capsys, sweep):
    result = dict(figures(capsys, "response", "ac.dat", "--vector", "ha:a", "--vector", "hb:b",
                          "--dir", str(sweep)))
    gain = 20 * math.log10(ALPHA ** 4 / 4)
    atten = 40 * math.log10(26 / 10)
    assert result["fc_a_mhz"] == pytest.approx(FC_A / 1e6, rel=1e-4)
    assert result["fc_b_mhz"] == pytest.approx(FC_B / 1e6, rel=1e-4)
    assert result["gain_a_db"] == pytest.approx(gain, abs=1e-3)
    assert result["gain_b_db"] == pytest.approx(gain, abs=1e-3)
    assert result["atten_a_db"] == pytest.approx(atten, abs=1e-3)
    assert result["atten_b_db"] == pytest.approx(atten, abs=1e-3)


def test_lopsided_response(capsys, tmp_path):
    # An extra pole at 200 MHz makes the skirts unequal, so 5 fc and fc / 5 give different answers.
    def response(frequency):
        return filter_response(frequency, FC_A) / (1 + 1j * frequency / 200e6)

    frequency = np.logspace(6, 9, 301)
    write_table(tmp_path / "ac.dat", "frequency", frequency, {"h": response(frequency)})
    result = dict(figures(capsys, "response", "ac.dat", "--vector", "h:a", "--dir", str(tmp_path)))

    fine = np.geomspace(FC_A / 2, FC_A * 2, 200001)
    level = 20 * np.log10(abs(response(fine)))
    centre, gain = fine[np.argmax(level)], level.max()
    assert abs(centre / FC_A - 1) > 0.02
    assert result["fc_a_mhz"] == pytest.approx(centre / 1e6, rel=1e-4)
    assert result["gain_a_db"] == pytest.approx(gain, abs=1e-3)
    below = gain - 20 * math.log10(abs(response(centre / 5)))
    above = gain - 20 * math.log10(abs(response(centre * 5)))
    assert above - below > 3
    assert result["atten_a_db"] == pytest.approx(above, abs=2e-3)


@pytest.mark.parametrize("order", [("ha:a", "hb:b"), ("hb:b", "ha:a")])
def test_vectors_print_in_order(capsys, sweep, order):
    arguments = []
    for vector in order:
        arguments += ["--vector", vector]
    names = [name for name, _ in figures(capsys, "response", "ac.dat", *arguments, "--dir", str(sweep))]
    suffixes = [vector[-1] for vector in order]
    assert names == [f"{figure}_{suffix}_{unit}" for suffix in suffixes
                     for figure, unit in (("fc", "mhz"), ("gain", "db"), ("atten", "db"))]


def test_peak_between_coarse_points(capsys, tmp_path):
    # 10 points a decade put the samples 26% apart, the parabola must find the peak between them.
    frequency = np.logspace(6, 9, 31)
    centre = 44.7e6
    write_table(tmp_path / "ac.dat", "frequency", frequency, {"h": bandpass(frequency, centre, 1, 4.0)})
    result = dict(figures(capsys, "response", "ac.dat", "--vector", "h:q", "--dir", str(tmp_path)))
    sampled = frequency[np.argmin(abs(np.log(frequency / centre)))]
    assert abs(sampled / centre - 1) > 0.05
    assert result["fc_q_mhz"] == pytest.approx(centre / 1e6, rel=1e-3)
    assert result["gain_q_db"] == pytest.approx(20 * math.log10(4), abs=0.05)
    stop = 20 * math.log10(abs(bandpass(5 * centre, centre, 1, 4.0)))
    assert result["atten_q_db"] == pytest.approx(20 * math.log10(4) - stop, abs=0.05)


def test_ngspice_tank(capsys):
    # Parallel RLC of 450 Ohm, 900 nH and 10 pF, so f0 = 53.05 MHz and Q = 1.5
    result = dict(figures(capsys, "response", "tank_ac.dat", "--vector", "h:t", "--dir", str(CASES)))
    centre = 1 / (2 * math.pi * math.sqrt(900e-9 * 10e-12))
    assert result["fc_t_mhz"] == pytest.approx(centre / 1e6, rel=5e-4)
    assert result["gain_t_db"] == pytest.approx(0, abs=0.05)
    assert result["atten_t_db"] == pytest.approx(10 * math.log10(1 + 1.5 ** 2 * (5 - 0.2) ** 2), abs=0.05)


@pytest.mark.parametrize("start, stop, message", [
    (7.5e7, 1e9, "peak of |H| is at the low end"),
    (1e6, 4e7, "peak of |H| is at the high end"),
    (1e6, 2.5e8, "5 fc = 2.65"),
])
def test_response_refuses_edges(tmp_path, start, stop, message):
    frequency = np.geomspace(start, stop, 200)
    write_table(tmp_path / "ac.dat", "frequency", frequency, {"h": filter_response(frequency, FC_A)})
    result = run("response", "ac.dat", "--vector", "h:a", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_no_figure_when_a_later_vector_fails(sweep):
    result = run("response", "ac.dat", "--vector", "ha:a", "--vector", "level:b", "--dir", str(sweep))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "'level' is real" in result.stderr


@pytest.mark.parametrize("vectors, message", [
    (["ha"], "must be NAME:SUFFIX"),
    (["ha:a-b"], "letters, digits"),
    (["ha:a", "hb:a"], "suffix 'a' is given twice"),
])
def test_response_refuses_bad_suffix(sweep, vectors, message):
    arguments = []
    for vector in vectors:
        arguments += ["--vector", vector]
    result = run("response", "ac.dat", *arguments, "--dir", str(sweep))
    assert result.returncode == 2 and result.stdout == "" and message in result.stderr


def test_response_refuses_transient_file(tmp_path):
    write_table(tmp_path / "tran.dat", "time", np.arange(5) * 1e-9, {"h": np.ones(5) + 1j})
    result = run("response", "tran.dat", "--vector", "h:a", "--dir", str(tmp_path))
    assert result.returncode == 2 and "expected 'frequency'" in result.stderr


# NOISE
def noise_file(path, frequency, spectrum):
    write_table(path, "frequency", frequency, {"inoise_spectrum": spectrum, "onoise_spectrum": 10 * spectrum})


def test_noise_at_centre(capsys, sweep):
    # Linear in log f, so the interpolation in log f is exact
    frequency = np.logspace(6, 9, 61)
    noise_file(sweep / "noise.dat", frequency, (5 + 2 * np.log10(frequency / 1e6)) * 1e-12)
    result = figures(capsys, "noise", "ac.dat", "noise.dat", "--vector", "ha:a",
                     "--spectrum", "inoise_spectrum", "--dir", str(sweep))
    assert result == [("noise_a_pa", pytest.approx(5 + 2 * math.log10(FC_A / 1e6), abs=1e-3))]
    result = figures(capsys, "noise", "ac.dat", "noise.dat", "--vector", "hb:b", "--dir", str(sweep))
    assert result == [("noise_b_pa", pytest.approx(5 + 2 * math.log10(FC_B / 1e6), abs=1e-3))]


def test_ngspice_tank_noise(capsys):
    # The 450 Ohm resistor alone is noisy, so the input noise is sqrt(4kT/R) at 27 C.
    result = figures(capsys, "noise", "tank_ac.dat", "tank_noise.dat", "--vector", "h:t", "--dir", str(CASES))
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 / 450) * 1e12
    assert result == [("noise_t_pa", pytest.approx(expected, rel=1e-4))]


@pytest.mark.parametrize("case, message", [
    ("outside", "outside the noise sweep"),
    ("negative", "zero or negative"),
    ("missing", "no vector 'inoise_spectrum'"),
    ("complex", "is complex"),
])
def test_noise_refuses(sweep, case, message):
    frequency = np.logspace(6, 7.5, 31) if case == "outside" else np.logspace(6, 9, 31)
    spectrum = np.full(frequency.size, 8e-12)
    if case == "negative":
        spectrum[20] = -1e-12
    if case == "missing":
        write_table(sweep / "noise.dat", "frequency", frequency, {"onoise_spectrum": spectrum})
    elif case == "complex":
        write_table(sweep / "noise.dat", "frequency", frequency, {"inoise_spectrum": spectrum + 0j})
    else:
        noise_file(sweep / "noise.dat", frequency, spectrum)
    result = run("noise", "ac.dat", "noise.dat", "--vector", "ha:a", "--dir", str(sweep))
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_noise_refuses_missing_noise_file(sweep):
    result = run("noise", "ac.dat", "absent.dat", "--vector", "ha:a", "--dir", str(sweep))
    assert result.returncode == 2 and result.stdout == "" and "no such file" in result.stderr
