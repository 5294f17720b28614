import os
import subprocess
import sys

import numpy as np
import pytest

from bqmeas.table import MeasureError, read_table, write_table

from helpers import ROOT, CASES, run


GOOD = """ frequency       ha              ha              hb              hb              mag
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.0e-01  2.0e-02  3.0
 2.00000000e+06  9.0e-01 -1.0e-02  2.0e-01  3.0e-02  4.0
 4.00000000e+06  8.0e-01 -2.0e-02  3.0e-01  4.0e-02  5.0
"""


# READING
def test_vectors_by_name(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(GOOD)
    table = read_table(path)
    assert table.names == ["frequency", "ha", "hb", "mag"]
    assert len(table) == 3
    assert np.allclose(table.expect_scale("frequency"), [1e6, 2e6, 4e6])
    assert table.complex("ha")[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert table.complex("HB")[2] == pytest.approx(0.3 + 0.04j)
    assert np.allclose(table.real("mag"), [3, 4, 5])


def test_real_and_complex_are_not_mixed_up(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(GOOD)
    table = read_table(path)
    with pytest.raises(MeasureError, match="'mag' is real"):
        table.complex("mag")
    with pytest.raises(MeasureError, match="'ha' is complex"):
        table.real("ha")
    with pytest.raises(MeasureError, match="scale is 'frequency', expected 'time'"):
        table.expect_scale("time")


def test_ngspice_output():
    table = read_table(CASES / "tank_ac.dat")
    assert table.names == ["frequency", "h"]
    assert len(table) == 61
    assert table.scale[0] == 1e6
    assert table.complex("h")[0] == pytest.approx(1.58000977e-04 + 1.25688509e-02j)


def test_written_table_reads_back(tmp_path):
    frequency = np.logspace(6, 7, 5)
    response = np.exp(1j * frequency / 1e7) / 3
    write_table(tmp_path / "w.dat", "frequency", frequency, {"h": response, "level": np.abs(response)})
    table = read_table(tmp_path / "w.dat")
    assert np.array_equal(table.scale, frequency)
    assert np.array_equal(table.complex("h"), response)
    assert np.array_equal(table.real("level"), np.abs(response))


def test_table_without_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("vdd gain_db margin_v\n1.8 14 0.2\n1.6 14 0.1\n1.7 14 0.15\n")
    assert list(read_table(path, scale=False).real("vdd")) == [1.8, 1.6, 1.7]
    with pytest.raises(MeasureError, match="does not increase"):
        read_table(path)


# REFUSALS
BROKEN = {
    "missing vector": (GOOD, "no vector 'hc'"),
    "garbled line": (GOOD.replace("4.0\n", "4.0x\n"), "line 3 does not parse"),
    "short row": (GOOD.replace(" 5.0\n", "\n"), "line 4 has 5 values, expected 6"),
    "long row": (GOOD.replace(" 5.0\n", " 5.0 6.0\n"), "line 4 has 7 values, expected 6"),
    "nan": (GOOD.replace("2.0e-01", "nan"), "line 3 holds NaN"),
    "minus nan": (GOOD.replace("2.0e-01", "-nan"), "line 3 holds NaN"),
    "two rows": ("\n".join(GOOD.splitlines()[:3]) + "\n", "2 rows of data, at least 3"),
    "scale falls": (GOOD.replace("4.00000000e+06", "1.50000000e+06"), "does not increase strictly"),
    "scale repeats": (GOOD.replace("4.00000000e+06", "2.00000000e+06"), "does not increase strictly"),
    "no header": ("\n".join(GOOD.splitlines()[1:]) + "\n", "expected a header of vector names"),
    "empty": ("", "the file is empty"),
    "second header": (GOOD + GOOD, "line 5 does not parse"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_reader_refuses(tmp_path, case):
    text, message = BROKEN[case]
    path = tmp_path / "ac.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path).complex("hc" if case == "missing vector" else "ha")


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_reader_refuses_duplicate_names(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(GOOD.replace("mag", "ha"))
    with pytest.raises(MeasureError, match="'ha' appears more than once"):
        read_table(path)


@pytest.mark.parametrize("case", ["missing vector", "garbled line", "short row", "nan", "two rows",
                                  "scale falls"])
def test_command_line_refuses(tmp_path, case):
    text, message = BROKEN[case]
    (tmp_path / "ac.dat").write_text(text)
    vector = "hc:a" if case == "missing vector" else "ha:a"
    result = run("response", "ac.dat", "--vector", vector, "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert message in result.stderr
    assert "Traceback" not in result.stderr


def test_command_line_missing_file(tmp_path):
    result = run("response", "absent.dat", "--vector", "h:a", "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and "no such file" in result.stderr


def test_directory_from_environment(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = subprocess.run([sys.executable, "-m", "bqmeas", "response", "tank_ac.dat", "--vector", "h:a"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("fc_a_mhz = 53.0")
