import subprocess
import sys

import numpy as np
import pytest

from bqmeas.series import corner_series, netlist_of, run_folder, sweep_series
from bqmeas.table import MeasureError

from helpers import CASES, ROOT

TEMPERATURE = CASES / "series_temperature.log"
SWEEP = CASES / "series_sweep.log"


def rows(*argv):
    return subprocess.run([sys.executable, "-m", "bqmeas.series", "rows", *argv], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def garbled(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    log = tmp_path / "signoff.log"
    log.write_text(text.replace(old, new))
    return log


# CORNER SERIES
@pytest.mark.parametrize("corners", [["tt_m40", "tt", "tt_125"], ["tt_125", "tt_m40", "tt"]])
def test_series_follow_corner_order(corners):
    expected = {"tt_m40": (60.5, 9.5), "tt": (52, 11), "tt_125": (44.25, 13.5)}
    series = corner_series(TEMPERATURE, ["ac.fc_a_mhz", "noise.noise_a_pa"], corners)
    assert list(series["ac.fc_a_mhz"]) == [expected[corner][0] for corner in corners]
    assert list(series["noise.noise_a_pa"]) == [expected[corner][1] for corner in corners]


@pytest.mark.parametrize("figures, corners, message", [
    (["ac.fc_a_mhz"], ["tt", "tt_20"], "no result of ac at tt_20"),
    (["noise.noise_c_pa"], ["tt"], "printed no noise_c_pa"),
    (["fc_a_mhz"], ["tt"], "must be BENCH.NAME"),
])
def test_series_missing_figure_fails(figures, corners, message):
    with pytest.raises(MeasureError, match=message):
        corner_series(TEMPERATURE, figures, corners)


def test_series_failed_run_fails(tmp_path):
    log = garbled(tmp_path, TEMPERATURE, "noise tt: noise_a_pa=11, noise_b_pa=9.75",
                  "noise tt: ngspice: singular matrix; see run.log")
    with pytest.raises(MeasureError, match="noise at tt failed"):
        corner_series(log, ["noise.noise_a_pa"], ["tt"])


# SWEEP SERIES
@pytest.mark.parametrize("corner, values", [("tt", [50, 51, 55]), ("ff_hot", [60, 61, 64])])
def test_sweep_in_parameter_order(corner, values):
    name, parameter, fc = sweep_series(SWEEP, "vcm_check.fc_a_mhz", corner)
    assert name == "rvcm"
    assert list(parameter) == [0, 2, 10]
    assert list(fc) == values


def test_sweep_needs_points(tmp_path):
    log = garbled(tmp_path, SWEEP, "vcm_check tt rvcm=2.0:", "vcm_check tt:")
    with pytest.raises(MeasureError, match="its own values"):
        sweep_series(log, "vcm_check.fc_a_mhz", "tt")


# NETLISTS OF THE RUNS
def extracted_log(tmp_path, text):
    """A copy of the temperature log whose runs sit in tmp_path, beside an extracted biquad."""
    (tmp_path / "run" / "cells" / "biquad").mkdir(parents=True)
    log = tmp_path / "signoff.log"
    log.write_text(text.replace("build/records/temperature/spec", str(tmp_path / "run" / "spec")))
    return log


def test_netlist_from_closing_line(tmp_path):
    log = extracted_log(tmp_path, TEMPERATURE.read_text())
    assert netlist_of(log, "biquad") == "extracted"
    assert netlist_of(log, "bias") == "schematic"
    assert netlist_of(SWEEP, "biquad") == "schematic"


def test_netlist_needs_extraction(tmp_path):
    log = extracted_log(tmp_path, TEMPERATURE.read_text())
    with pytest.raises(MeasureError, match="neither among the schematics nor extracted"):
        netlist_of(log, "biqaud")
    bare = tmp_path / "bare.log"
    bare.write_text(log.read_text().replace(str(tmp_path / "run"), str(tmp_path / "bare")))
    with pytest.raises(MeasureError, match="neither among the schematics nor extracted"):
        netlist_of(bare, "biquad")


@pytest.mark.parametrize("old, new, message", [
    ("Not a sign-off. Schematic of bias; runs in build/records/temperature/spec", "", "no closing line"),
    ("Schematic of bias;", "Schematic of bias and 2 more;", "cut short"),
    ("runs in build/records/temperature/spec",
     "runs in build/records/temperature/spec\nNot a sign-off. Schematic of bias, biquad; runs in build/other",
     "in some runs and extracted in others"),
])
def test_netlist_unknown_fails(tmp_path, old, new, message):
    text = TEMPERATURE.read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        netlist_of(extracted_log(tmp_path, text.replace(old, new)), "biquad")


# TABLE, A CORNER A ROW
def test_rows_table(tmp_path):
    out = tmp_path / "table.md"
    result = rows(str(extracted_log(tmp_path, TEMPERATURE.read_text())), "--figure", "ac.fc_b_mhz", "--figure", "noise.noise_b_pa",
                  "--row", "tt_125=125", "--row", "tt_m40=-40", "--heading", "Temperature (C)",
                  "--cell", "biquad", "--cell", "bias", "--title", "Test", "--run", "make test", "--date", "2026-01-02",
                  "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines() == [
        "# Test, from `make test` on 2026-01-02", "",
        "Every run had the biquad extracted from its layout and the bias as its schematic.", "",
        "| Temperature (C) | ac.fc_b_mhz | noise.noise_b_pa |", "|---|---|---|",
        "| 125 | 21.75 | 12 |", "| -40 | 29.5 | 8.25 |"]


@pytest.mark.parametrize("log, extra", [
    (CASES / "none.log", []),
    (TEMPERATURE, ["--row", "tt=27"]),
    (TEMPERATURE, ["--row", "tt"]),
    (SWEEP, []),
])
def test_rows_bad_input_fails(tmp_path, log, extra):
    out = tmp_path / "table.md"
    result = rows(str(log), "--figure", "ac.fc_a_mhz", "--row", "tt=27", *extra, "--heading", "T",
                  "--title", "Test", "--run", "make test", "--out", str(out))
    assert result.returncode != 0
    assert not out.exists()


def test_run_folder():
    assert str(run_folder(SWEEP)) == "build/records/vcm_sweep/spec"
    log = CASES / "series_two_folders.log"
    with pytest.raises(MeasureError, match="more than one folder"):
        run_folder(log)
