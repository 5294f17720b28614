import math

import numpy as np
import pytest

from bqmeas.cli import main
from bqmeas.linearity import compression
from bqmeas.table import write_table

from helpers import printed

TONE = 52e6
BASE = 1e6


def tone_file(path, fundamental, second=0.0, third=0.0, per_period=128, periods=16):
    time = np.arange(per_period * periods + 1) / (per_period * TONE)
    signal = 5e-6 + fundamental * np.sin(2 * np.pi * TONE * time)
    signal += second * np.sin(4 * np.pi * TONE * time + 0.4) + third * np.sin(6 * np.pi * TONE * time + 1.1)
    write_table(path, "time", time, {"iout": signal})


def two_tone_file(path, levels, points=2048, periods=3):
    time = np.arange(points * periods + 1) / (points * BASE)
    signal = np.zeros(time.size)
    for order, level in levels.items():
        signal += level * np.cos(2 * np.pi * order * BASE * time + 0.2 * order)
    write_table(path, "time", time, {"iout": signal})


# GAIN AND THD AGAINST DRIVE
def test_amplitude_sweep_gain_thd_and_compression(capsys, tmp_path):
    # Gain 3 (9.54 dB) at 1 and 10 uA, then 1.5 dB lower at 30 uA, so the 1 dB point is at 23.3 uA.
    tone_file(tmp_path / "p1.dat", 3e-6, second=0.03e-6)
    tone_file(tmp_path / "p10.dat", 30e-6, second=0.3e-6, third=0.3e-6)
    tone_file(tmp_path / "p30.dat", 90e-6 * 10 ** (-1.5 / 20), second=3e-6)
    result = dict(printed(capsys, "amplitude", "--vector", "iout", "--freq", str(TONE), "--periods", "8",
                          "--point", "30e-6", "p30.dat", "--point", "1e-6", "p1.dat", "--point", "10e-6", "p10.dat",
                          "--name", "a", "--dir", str(tmp_path), "--out", str(tmp_path / "sweep.txt"),
                          text=("compression_a_ua",)))
    assert result["gain_a_db"] == pytest.approx(20 * math.log10(3), abs=1e-4)
    assert result["thd_a_1ua_db"] == pytest.approx(-40, abs=1e-3)
    assert result["thd_a_10ua_db"] == pytest.approx(10 * math.log10(2e-4), abs=1e-3)
    assert float(result["compression_a_ua"]) == pytest.approx(10 + 20 * (1 / 1.5), rel=1e-3)
    rows = (tmp_path / "sweep.txt").read_text().splitlines()
    assert rows[0] == "drive_ua gain_db thd_db" and rows[1].startswith("1 ") and rows[3].startswith("30 ")


def test_compression_in_either_order_and_not_reached():
    drives, gains = [1e-6, 20e-6, 30e-6], [16.0, 15.5, 14.5]
    assert compression(drives, gains) == pytest.approx(25e-6)
    assert compression(drives[::-1], gains[::-1]) == pytest.approx(25e-6)
    assert compression(drives, [16.0, 15.9, 15.5]) is None


def test_amplitude_wrong_tone_fails(capsys, tmp_path):
    tone_file(tmp_path / "p1.dat", 3e-6, second=0.03e-6)
    code = main(["amplitude", "--vector", "iout", "--freq", str(0.9 * TONE), "--periods", "8",
                 "--point", "1e-6", "p1.dat", "--point", "2e-6", "p1.dat", "--name", "a", "--dir", str(tmp_path)])
    assert code == 2 and "not coherent" in capsys.readouterr().err


# TWO TONES
def test_intermod_known_products(capsys, tmp_path):
    # 30 uA out of each 10 uA tone, the upper product 0.6 uA: IM3 -33.98 dBc and IIP3 70.7 uA
    two_tone_file(tmp_path / "imd.dat", {52: 30e-6, 54: 30e-6, 50: 0.3e-6, 56: 0.6e-6})
    result = dict(printed(capsys, "intermod", "imd.dat", "--vector", "iout", "--base", str(BASE),
                          "--tone", "54", "52", "--periods", "2", "--drive", "10e-6", "--name", "a",
                          "--dir", str(tmp_path)))
    assert result["gain_a_db"] == pytest.approx(20 * math.log10(3), abs=1e-4)
    assert result["im3_a_dbc"] == pytest.approx(20 * math.log10(0.02), abs=1e-3)
    assert result["iip3_a_ua"] == pytest.approx(10 / math.sqrt(0.02), rel=1e-4)


def test_intermod_missing_and_garbled_files_fail(capsys, tmp_path):
    argv = ["intermod", "imd.dat", "--vector", "iout", "--base", str(BASE), "--tone", "52", "54",
            "--periods", "2", "--drive", "10e-6", "--name", "a", "--dir", str(tmp_path)]
    assert main(argv) == 2
    (tmp_path / "imd.dat").write_text("time iout\n0 1\nnot a number\n")
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert "no such file" in err


def test_intermod_same_tone_twice_fails(tmp_path):
    two_tone_file(tmp_path / "imd.dat", {52: 30e-6, 54: 30e-6, 50: 0.3e-6})
    assert main(["intermod", "imd.dat", "--vector", "iout", "--base", str(BASE), "--tone", "52", "52",
                 "--periods", "2", "--drive", "10e-6", "--name", "a", "--dir", str(tmp_path)]) == 2
