import json
import shutil

import pytest

from helpers import CASES, run

REPORT = CASES / "pending_run" / "report.json"           # written by hand, with items of the wispbq run
REAL = CASES / "pending_wispbq" / "report.json"
SIM = CASES / "pending_sim" / "ac"


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# OPEN ITEMS\n\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return path


def compared(tmp_path, rows, *runs, config="wispbq"):
    result = run("pending", str(pending(tmp_path, *rows)), *map(str, runs), "--config", config,
                 "--tolerance", "0.1")
    lines = {line.split()[1]: line for line in result.stdout.splitlines() if line[:4] in ("ok  ", "FAIL")}
    return result, lines


def sim_folder(folder, row, limit, values):
    """A signoff sim --out folder holding one row, with its table."""
    (folder / "spec").mkdir(parents=True)
    numbers = [value for _, value in values]
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},MHz,schematic\n" for where, value in values))
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| Some row | {limit} | {values[0][1]} | MHz | {values[0][0]} | {min(numbers):.5g} | {max(numbers):.5g} | met |\n")
    return folder


# MATCHES
def test_known_rows_match(tmp_path):
    result, lines = compared(tmp_path, [("wispbq:spec:device_margin", "-884.8 mV at ff_hot against 50 mV"),
                                        ("wispbq:spec:thd_a_mismatch", "-37.9 dB in sample 29 at ss_cold"),
                                        ("thd-goal", "not a row of signoff")], REPORT)
    assert result.returncode == 0, result.stderr
    assert lines["wispbq:spec:device_margin"].startswith("ok")
    assert "run -884.77 mV at ff_hot" in lines["wispbq:spec:device_margin"]
    assert "at ss_cold sample 29" in lines["wispbq:spec:thd_a_mismatch"]
    assert "2 rows of wispbq:spec compared within 10%, 0 failed; 1 rows of other keys" in result.stdout


@pytest.mark.parametrize("key, figure, unit", [("fc_a", 42.12071, "MHz"), ("device_margin", -884.77, "mV")])
@pytest.mark.parametrize("factor, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_ten_percent_both_signs(tmp_path, key, figure, unit, factor, passes):
    result, lines = compared(tmp_path, [(f"wispbq:spec:{key}", f"{figure * factor:.6g} {unit} at some corner")],
                             REPORT)
    assert (result.returncode == 0) == passes
    assert lines[f"wispbq:spec:{key}"].startswith("ok" if passes else "FAIL")


def test_stale_row_fails(tmp_path):
    result, lines = compared(tmp_path, [("wispbq:spec:device_margin", "27.9 mV at ff_hot against 50 mV")], REPORT)
    assert result.returncode != 0
    assert lines["wispbq:spec:device_margin"].startswith("FAIL")
    assert "1 pending rows do not carry" in result.stderr


def test_real_report(tmp_path):
    # The case is build/signoff/wispbq/report.json and its spec/values.csv from `signoff run
    # signoff/wispbq.toml`, cut down to six items and their values.
    rows = [("wispbq:spec:device_margin", "-884.8 mV at ff_hot against 50 mV, -563.5 mV at ss_cold"),
            ("wispbq:spec:thd_a_mismatch", "-37.9 dB at ss_cold sample 29 against -40 dB"),
            ("wispbq:spec:thd_a_conditions_*_1", "-35.5 dB at ss_cold iref_dc=22.5u rload=500"),
            ("wispbq:spec:fc_a", "42.1 MHz at ss_cold, 51.6 MHz at tt and 60.8 MHz at ff_hot")]
    result, lines = compared(tmp_path, rows, REAL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "4 rows of wispbq:spec compared within 10%, 0 failed" in result.stdout

    stale = [("wispbq:spec:device_margin", "27.9 mV at ff_hot against 50 mV (extracted); 56.9 mV at ss_cold"),
             ("wispbq:spec:fc_a", "51.6 MHz at ss_cold")]
    result, lines = compared(tmp_path, stale, REAL)
    assert result.returncode != 0
    assert lines["wispbq:spec:device_margin"].startswith("FAIL")
    assert lines["wispbq:spec:fc_a"].startswith("FAIL")


# FIGURES AT A NAMED PLACE
@pytest.mark.parametrize("reason, passes", [
    ("-884.8 mV at ff_hot, -563.5 mV at ss_cold", True),
    ("-884.8 mV at ff_hot, 56.9 mV at ss_cold", False),
    ("-884.8 mV at ff_hot; before the pull-downs, 27.9 mV (ff_hot)", True),
    ("-884.8 mV at ff_hot, 27.9 mV at ff_hot before the pull-downs", False),
    ("-884.8 mV at ff_hot, -563.5 mV at tt", True),
    ("-563.5 mV at ss_cold, -884.8 mV at ff_hot", False)])
def test_figure_at_a_place(tmp_path, reason, passes):
    result, lines = compared(tmp_path, [("wispbq:spec:device_margin", reason)], REPORT)
    assert (result.returncode == 0) == passes, result.stdout


@pytest.mark.parametrize("second, passes", [("-40.2", True), ("-44.5", False)])
def test_sample_place_is_not_a_prefix(tmp_path, second, passes):
    reason = f"-37.9 dB at ss_cold sample 29, next {second} dB at ss_cold sample 2"
    result, lines = compared(tmp_path, [("wispbq:spec:thd_a_mismatch", reason)], REPORT)
    assert (result.returncode == 0) == passes, result.stdout
    assert "at ss_cold sample 2," in result.stdout


# WORST OF SEVERAL VALUES
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_item_under_a_pattern(tmp_path, order):
    report = json.loads(REPORT.read_text())
    items = report["checks"]["spec"]["items"]
    pair = [item for item in items if item["name"].startswith("thd_a_conditions_tt")]
    report["checks"]["spec"]["items"] = [pair[index] for index in order]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    shutil.copytree(REPORT.parent / "spec", tmp_path / "spec")
    result, lines = compared(tmp_path, [("wispbq:spec:thd_a_conditions_tt_*", "-38.2 dB at tt")], path)
    assert result.returncode == 0, result.stdout
    assert "run -38.2392 dB at tt iref_dc=22.5u rload=500 vcm_shift=-0.05" in lines["wispbq:spec:thd_a_conditions_tt_*"]


@pytest.mark.parametrize("limit, values, expected", [
    ("at least 38, at most 68", [("tt", 51.6), ("ss_cold", 42.1), ("ff_hot", 60.8)], ("ss_cold", "42.1")),
    ("at least 38, at most 68", [("ss_cold_1v62_rclow", 79.2), ("ff_cold_1v98_rclow", 34.3)],
     ("ss_cold_1v62_rclow", "79.2")),
    ("at least 38", [("tt", 51.6), ("ff_hot", 60.8)], ("tt", "51.6")),
    ("at most 68", [("tt", 51.6), ("ff_hot", 60.8)], ("ff_hot", "60.8"))])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_of_a_sim_folder(tmp_path, limit, values, expected, reverse):
    folder = sim_folder(tmp_path / "ac", "fc_a", limit, values[::-1] if reverse else values)
    where, figure = expected
    result, lines = compared(tmp_path, [("crossings:spec:fc_a", f"{figure} MHz at {where}")], folder,
                             config="crossings")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"run {figure} MHz at {where}," in lines["crossings:spec:fc_a"]


def test_sim_folders_joined(tmp_path):
    first = sim_folder(tmp_path / "first", "fc_a", "at least 38", [("tt", 51.6)])
    second = sim_folder(tmp_path / "second", "fc_a", "at least 38", [("ss_cold", 42.1)])
    result, lines = compared(tmp_path, [("crossings:spec:fc_a", "42.1 MHz at ss_cold")], first, second,
                             config="crossings")
    assert result.returncode == 0, result.stdout


def test_crossings_case(tmp_path):
    # The case is the spec folder of a real run, `signoff sim crossings/crossings.toml ac --corner
    # tt,ff_cold_1v98_rclow --schematic --samples 0`, where the range A hold stuck at the cold crossing.
    result, lines = compared(tmp_path, [("crossings:spec:fc_a", "74.1 MHz at ff_cold_1v98_rclow"),
                                        ("crossings:spec:fc_b", "34.3 MHz at ff_cold_1v98_rclow")], SIM,
                             config="crossings")
    assert result.returncode != 0
    assert lines["crossings:spec:fc_a"].startswith("FAIL")
    assert lines["crossings:spec:fc_b"].startswith("ok")


# ROWS THAT CANNOT BE COMPARED
@pytest.mark.parametrize("reason, message", [
    ("about 27.9 mV at ff_hot", "does not begin with a figure"),
    ("", "does not begin with a figure"),
    ("-884.8 at ff_hot", "not the same unit"),
    ("-0.8848 V at ff_hot", "not the same unit")])
def test_row_without_its_figure_fails(tmp_path, reason, message):
    result, lines = compared(tmp_path, [("wispbq:spec:device_margin", reason)], REPORT)
    assert result.returncode != 0
    assert lines["wispbq:spec:device_margin"].startswith("FAIL")
    assert message in lines["wispbq:spec:device_margin"]


@pytest.mark.parametrize("key, message", [("wispbq:spec:noise_c", "holds no row noise_c"),
                                          ("wispbq:spec:model", "row model has no figure")])
def test_row_missing_from_the_report_fails(tmp_path, key, message):
    result, lines = compared(tmp_path, [(key, "1.0 dB at tt")], REPORT)
    assert result.returncode != 0
    assert message in lines[key]


# RUNS THAT CANNOT BE READ
@pytest.mark.parametrize("report, message", [
    ("pending_missing.json", "cannot be read"),
    ("pending_garbled/report.json", "not a signoff report"),
    ("pending_sim/none", "no such file")])
def test_unreadable_report_fails(tmp_path, report, message):
    result, lines = compared(tmp_path, [("wispbq:spec:device_margin", "-884.8 mV at ff_hot")], CASES / report)
    assert result.returncode != 0
    assert message in result.stderr.lower()
    assert lines == {}


def test_report_without_its_values_fails(tmp_path):
    shutil.copy(REPORT, tmp_path / "report.json")
    result, lines = compared(tmp_path, [("wispbq:spec:fc_a", "42.1 MHz at ss_cold")], tmp_path / "report.json")
    assert result.returncode != 0
    assert "values.csv: cannot be read" in result.stderr


def test_report_out_of_step_with_values_fails(tmp_path):
    shutil.copytree(REPORT.parent, tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fc_a,ss_cold,42.12071", "fc_a,ss_cold,40.12071"))
    result, lines = compared(tmp_path, [("wispbq:spec:fc_a", "42.1 MHz at ss_cold")], tmp_path / "run" / "report.json")
    assert result.returncode != 0
    assert "item fc_a gives 42.1207 at ss_cold, and values.csv 40.1207 at ss_cold" in result.stderr


def test_report_of_another_configuration_fails(tmp_path):
    result, lines = compared(tmp_path, [("biquad:spec:fc_a", "42.1 MHz at ss_cold")], REPORT, config="biquad")
    assert result.returncode != 0
    assert "report is of wispbq, not biquad" in result.stderr


def test_table_out_of_step_with_values_fails(tmp_path):
    folder = sim_folder(tmp_path / "ac", "fc_a", "at least 38", [("tt", 51.6), ("ss_cold", 42.1)])
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 42.1 |", "| 40.1 |"))
    result, lines = compared(tmp_path, [("crossings:spec:fc_a", "42.1 MHz at ss_cold")], folder, config="crossings")
    assert result.returncode != 0
    assert "disagree" in result.stderr
