import math
from pathlib import Path

import numpy as np
import pytest

from bqmeas.table import write_table

from helpers import CASES, printed, run
from test_response import FC_A, FC_B, filter_response


def table_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.startswith("| ") and not line.startswith("| Figure"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def corners(tmp_path, log, *arguments):
    out = tmp_path / "table.md"
    result = run("corners", str(CASES / log), *arguments, "--title", "Test", "--run", "make test",
                 "--date", "2026-01-02", "--out", str(out))
    return result, out


# FC AGAINST A REFERENCE
def test_fc_error_against_reference(capsys, tmp_path):
    frequency = np.logspace(6, 9, 301)
    write_table(tmp_path / "ideal.dat", "frequency", frequency,
                {"ha": filter_response(frequency, FC_A), "hb": filter_response(frequency, FC_B)})
    result = dict(printed(capsys, "response", "ideal.dat", "--vector", "ha:a", "--vector", "hb:b",
                          "--error", "a:b", "--error", "b:a", "--dir", str(tmp_path)))
    assert result["fc_a_error_pct"] == pytest.approx(100, abs=0.05)
    assert result["fc_b_error_pct"] == pytest.approx(-50, abs=0.05)


@pytest.mark.parametrize("error", ["a:c", "a:a", "a", "c:a"])
def test_fc_error_needs_two_vectors(tmp_path, error):
    frequency = np.logspace(6, 9, 301)
    write_table(tmp_path / "ideal.dat", "frequency", frequency,
                {"ha": filter_response(frequency, FC_A), "hb": filter_response(frequency, FC_B)})
    result = run("response", "ideal.dat", "--vector", "ha:a", "--vector", "hb:b", "--error", error,
                 "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "--error" in result.stderr
    assert result.stdout == ""


# TABLE OF CORNERS
@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_corner_columns(tmp_path, order):
    arguments = ["--bench", "ccii_block", "--bench", "capbank_ron"]
    for corner in order:
        arguments += ["--corner", corner]
    result, out = corners(tmp_path, "records_corners.log", *arguments)
    assert result.returncode == 0, result.stderr
    values = {"tt": {"ccii_block.rx_filter_ohm": "212.76", "ccii_block.z_idle_filter_ua": "-0.17044",
                     "ccii_block.worst": "source", "capbank_ron.ron_ohm": "91.565"},
              "ss_cold": {"ccii_block.rx_filter_ohm": "305.1", "ccii_block.z_idle_filter_ua": "0.4521",
                          "ccii_block.worst": "input", "capbank_ron.ron_ohm": "140.2"}}
    rows = table_rows(out)
    for figure in values["tt"]:
        assert rows[figure] == [values[corner][figure] for corner in order]
    assert f"| Figure | {order[0]} | {order[1]} |" in out.read_text()
    assert out.read_text().startswith("# Test, from `make test` on 2026-01-02\n")


def test_chosen_figures_in_order(tmp_path):
    result, out = corners(tmp_path, "records_corners.log", "--bench", "ccii_block", "--corner", "tt",
                          "--figure", "lx_filter_nh", "--figure", "rx_filter_ohm")
    assert result.returncode == 0, result.stderr
    assert list(table_rows(out)) == ["ccii_block.lx_filter_nh", "ccii_block.rx_filter_ohm"]


def test_change_from_reference_point(tmp_path):
    result, out = corners(tmp_path, "records_sweep.log", "--bench", "vcm_check", "--corner", "tt",
                          "--corner", "ff_hot", "--relative-to", "rvcm=0.0")
    assert result.returncode == 0, result.stderr
    rows = table_rows(out)
    assert rows["vcm_check.fc_a_mhz at rvcm=10.0"] == ["55", "54"]
    assert rows["vcm_check.fc_a_mhz at rvcm=10.0, change from rvcm=0.0, %"] == ["+10.00", "-10.00"]
    assert rows["vcm_check.fc_b_mhz at rvcm=10.0, change from rvcm=0.0, %"] == ["-4.00", "+10.00"]


@pytest.mark.parametrize("arguments, message", [
    (["--bench", "ccii_block", "--corner", "ff_hot"], "no result of ccii_block at ff_hot"),
    (["--bench", "ideal", "--corner", "tt"], "no result of ideal at tt"),
    (["--bench", "ccii_block", "--corner", "tt", "--figure", "lx_input_nh"], "printed no lx_input_nh"),
])
def test_missing_result_fails(tmp_path, arguments, message):
    result, out = corners(tmp_path, "records_corners.log", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_failed_run_fails(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text((CASES / "records_corners.log").read_text().replace(
        "capbank_ron ss_cold: ron_ohm=140.2",
        "capbank_ron ss_cold: ngspice: vector ron is not available; see run.log"))
    out = tmp_path / "table.md"
    result = run("corners", str(log), "--bench", "capbank_ron", "--corner", "tt", "--corner", "ss_cold",
                 "--title", "Test", "--run", "make test", "--out", str(out))
    assert result.returncode != 0
    assert "capbank_ron at ss_cold failed" in result.stderr
    assert not out.exists()


def test_missing_log_fails(tmp_path):
    result = run("corners", str(tmp_path / "none.log"), "--bench", "ac", "--corner", "tt",
                 "--title", "Test", "--run", "make test", "--out", str(tmp_path / "table.md"))
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


# MISMATCH SPREAD
def test_spread_cells(tmp_path):
    out = tmp_path / "spread.md"
    result = run("spread", str(CASES / "records_mismatch.log"), "--bench", "ac", "--corner", "ff_hot",
                 "--corner", "ss_cold", "--title", "Test", "--run", "make test", "--out", str(out))
    assert result.returncode == 0, result.stderr
    rows = table_rows(out)
    assert rows["ac.fc_a_mhz"] == ["58.3 (57.9 to 59.1, sigma 0.31)", "45.2 (44.1 to 46.3, sigma 0.52)"]
    assert rows["ac.gain_a_db"] == ["14.6 (-14.9 to -14.2, sigma 0.2)", "16.5 (16.1 to 16.9, sigma 0.18)"]


@pytest.mark.parametrize("old, new, message", [
    ("ac ff_hot mismatch: fc_a_mhz=57.9..59.1(sigma 0.31), ", "ac ff_hot mismatch: ", "printed no fc_a_mhz"),
    ("57.9..59.1(sigma 0.31)", "57.9 to 59.1", "does not parse"),
    ("ac ss_cold mismatch", "ac tt mismatch", "no mismatch result of ac at ss_cold"),
])
def test_spread_garbled_fails(tmp_path, old, new, message):
    log = tmp_path / "signoff.log"
    text = (CASES / "records_mismatch.log").read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    result = run("spread", str(log), "--bench", "ac", "--corner", "ss_cold", "--corner", "ff_hot",
                 "--title", "Test", "--run", "make test", "--out", str(tmp_path / "spread.md"))
    assert result.returncode != 0
    assert message in result.stderr


# ROWS OF ONE CORNER
@pytest.fixture
def config(tmp_path):
    (tmp_path / "rows.toml").write_text((CASES / "rows.toml").read_text())
    (tmp_path / "limits.toml").write_text((CASES / "rows_limits.toml").read_text())
    return tmp_path


@pytest.mark.parametrize("corner, benches", [("tt", "noise supply thd"), ("ss_cold", "margins thd")])
def test_rows_of_a_corner(config, corner, benches):
    result = run("rows", "rows.toml", "--corner", corner, cwd=config)
    assert result.returncode == 0, result.stderr
    assert result.stdout == benches + "\n"


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "limits.toml").unlink(), "cannot be read"),
    (lambda folder: (folder / "limits.toml").write_text("[[spec]\nname = "), "cannot be read"),
    (lambda folder: (folder / "limits.toml").write_text(
        '[[spec]]\nname = "x"\nfigure = "ac.fc_a_mhz"\nmax = 1\n'), "no bench has that name"),
    (lambda folder: (folder / "limits.toml").write_text('[[spec]]\nname = "x"\nmax = 1\n'), "BENCH.FIGURE"),
])
def test_rows_fail_on_a_bad_configuration(config, damage, message):
    damage(config)
    result = run("rows", "rows.toml", "--corner", "tt", cwd=config)
    assert result.returncode == 2 and message in result.stderr


def test_rows_fail_for_a_corner_without_rows(config):
    # thd_a names no corners, so it belongs to every corner until it names tt
    text = (config / "rows.toml").read_text()
    (config / "rows.toml").write_text(text.replace('name = "thd_a"\n', 'name = "thd_a"\ncorners = ["tt"]\n'))
    assert run("rows", "rows.toml", "--corner", "ff_hot", cwd=config).stdout == "margins\n"
    result = run("rows", "rows.toml", "--corner", "ff_cold", cwd=config)
    assert result.returncode == 2 and "no row is judged at ff_cold" in result.stderr


# JOINED TABLE OF SEVERAL RUNS
TABLE_HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                "|---|---|---|---|---|---|---|---|\n")


def sim_run(folder, rows, schematic_cells):
    """A signoff sim run folder and log; rows are (name, about, value, where, status)."""
    (folder / "spec").mkdir(parents=True)
    table, values = TABLE_HEADER, "row,where,value,unit,netlist\n"
    for name, about, value, where, status in rows:
        table += f"| {about} | at most 2.2 | {value} | mA | {where} | {value} | {value} | {status} |\n"
        values += f"{name},{where},{value},mA,schematic\n"
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    log = folder.with_suffix(".log")
    log.write_text(f"row x, met on the schematic: 1.9\nNot a sign-off. Schematic of {schematic_cells}; "
                   f"runs in {folder}/spec\n")
    return [str(folder), str(log)]


def join(config, runs, order=None):
    arguments = []
    for index in order or range(len(runs)):
        arguments += ["--run", *runs[index]]
    return run("join", "--config", "rows.toml", "--corner", "tt", *arguments, "--drawn", "biquad",
               "--out", "table.md", cwd=config)


def standard_runs(config):
    return [
        sim_run(config / "supply", [("idd", "Supply current", "1.9", "tt", "met on the schematic")], "bias"),
        sim_run(config / "noise", [("noise_stretch", "Stretch noise", "16.2", "tt",
                                    "missed on the schematic (stretch)")], "bias"),
        sim_run(config / "thd", [
            ("thd_a", "THD, range A", "-44.7", "tt", "met on the schematic"),
            ("thd_a_conditions_tt", "THD at 500 Ohm", "-38.2", "tt rload=500", "missed on the schematic"),
            ("thd_a_conditions_ss_cold", "THD at 1 mOhm", "-39.9", "tt rload=1m", "missed on the schematic"),
        ], "bias, biquad")]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_join_keeps_the_rows_of_the_corner(config, order):
    result = join(config, standard_runs(config), order)
    assert result.returncode == 0, result.stderr
    rows = table_rows(config / "table.md")
    assert rows["Row"][-1] == "Status"
    assert rows["Supply current"][-1] == "met, extracted biquad"
    assert rows["THD, range A"][-1] == "met, schematic biquad"
    assert rows["THD at 500 Ohm"][-1] == "missed, schematic biquad"
    assert "THD at 1 mOhm" not in rows
    expected = ["Supply current", "Stretch noise", "THD, range A", "THD at 500 Ohm"]
    if order[0] == 2:
        expected = expected[2:] + expected[1::-1]
    assert list(rows)[1:] == expected


@pytest.mark.parametrize("status, shown", [("met on the schematic (stretch)", "reached (stretch)"),
                                           ("missed on the schematic (stretch)", "not reached (stretch)")])
def test_join_prints_stretch_rows(config, status, shown):
    runs = standard_runs(config)
    text = Path(runs[1][0], "spec", "table.md").read_text()
    Path(runs[1][0], "spec", "table.md").write_text(text.replace("missed on the schematic (stretch)", status))
    assert join(config, runs).returncode == 0
    assert table_rows(config / "table.md")["Stretch noise"][-1] == f"{shown}, extracted biquad"


def test_join_reads_a_row_of_several_values(config):
    # function_tt prints three tone gains, which values.csv lists on three lines and table.md on one
    runs = standard_runs(config)
    spec = Path(runs[0][0]) / "spec"
    (spec / "table.md").write_text(TABLE_HEADER + "| Supply current | at most 2.2 | 1.9 | mA | tt | 1.2 | 1.9 | "
                                   "met on the schematic |\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nidd,tt,1.9,mA,schematic\n"
                                     "idd,tt,1.2,mA,schematic\nidd,tt,1.5,mA,schematic\n")
    assert join(config, runs).returncode == 0
    assert table_rows(config / "table.md")["Supply current"][:6] == ["at most 2.2", "1.9", "mA", "tt", "1.2", "1.9"]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nidd,tt,1.9,mA,schematic\n"
                                     "idd,tt,1.1,mA,schematic\nidd,tt,1.5,mA,schematic\n")
    result = join(config, runs)
    assert result.returncode == 2 and "does not match row idd at tt" in result.stderr


def test_join_fails_without_closing_line(config):
    runs = standard_runs(config)
    Path(runs[0][1]).write_text("row x, met on the schematic: 1.9\n")
    result = join(config, runs)
    assert result.returncode != 0
    assert "closing line" in result.stderr


def test_join_fails_on_a_missing_row(config):
    result = join(config, standard_runs(config)[:2])
    assert result.returncode == 2
    assert "no run printed the row(s) thd_a, thd_a_conditions_tt" in result.stderr


@pytest.mark.parametrize("garble, message", [
    ("missing table", "cannot be read"),
    ("missing values", "cannot be read"),
    ("empty", "no table"),
    ("short row", "does not parse"),
    ("other value", "does not match"),
    ("extra value", "rows and"),
    ("value at another place", "does not match row idd at tt"),
    ("unknown status", "has the status"),
])
def test_join_fails_on_a_bad_table(config, garble, message):
    runs = standard_runs(config)
    spec = Path(runs[0][0]) / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    if garble == "missing table":
        table.unlink()
    elif garble == "missing values":
        values.unlink()
    elif garble == "empty":
        table.write_text("")
    elif garble == "short row":
        table.write_text(TABLE_HEADER + "| Supply current | 1.9 | met on the schematic |\n")
    elif garble == "other value":
        values.write_text(values.read_text().replace("1.9", "1.8"))
    elif garble == "extra value":
        values.write_text(values.read_text() + "noise,tt,1.7,mA,schematic\n")
    elif garble == "value at another place":
        values.write_text(values.read_text() + "idd,ss_cold,1.7,mA,schematic\n")
    else:
        table.write_text(table.read_text().replace("met on the schematic", "timed out"))
    result = join(config, runs)
    assert result.returncode == 2
    assert result.stderr.startswith("error:") and message in result.stderr


