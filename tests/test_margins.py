import shutil

import numpy as np

import pytest

from bqmeas.table import write_table

from helpers import CASES, printed, run

SHOW = CASES / "margins_show.txt"
CELLS = CASES / "margins_cells.spice"


def margins(capsys, directory, *extra):
    return dict(printed(capsys, "margins", "show.txt", "--netlist", "cells.spice", *extra,
                        "--dir", str(directory), text=("margin_device",)))


@pytest.fixture
def folder(tmp_path):
    shutil.copy(SHOW, tmp_path / "show.txt")
    shutil.copy(CELLS, tmp_path / "cells.spice")
    return tmp_path


def test_known_worst(folder, capsys):
    result = margins(capsys, folder)
    assert result["margin_mv"] == pytest.approx(60.0, abs=0.01)
    assert result["margin_device"] == "xdut.xbq1.x6 (drain xin_g, gate a, source xin_cs)"


def test_idle_devices_left_out(folder, capsys):
    # x5 has the smallest V_DS - V_DSsat only if its zero current were counted
    text = SHOW.read_text().replace("0.900", "0.010")
    (folder / "show.txt").write_text(text)
    assert margins(capsys, folder)["margin_mv"] == pytest.approx(60.0, abs=0.01)


def test_negative_vds_is_a_magnitude(folder, capsys):
    # A drain and source swapped by the extraction give a negative V_DS
    result = margins(capsys, folder, "--least-current", "4e-6", "--nets", "tail", "cs")
    assert result["margin_mv"] == pytest.approx(60.0, abs=0.01)
    result = margins(capsys, folder, "--least-current", "1.2e-5")
    assert result["margin_mv"] == pytest.approx(60.0, abs=0.01)
    text = SHOW.read_text().replace("0.120", "0.520")
    (folder / "show.txt").write_text(text)
    result = margins(capsys, folder, "--least-current", "1.2e-5")
    assert result["margin_mv"] == pytest.approx(150.0, abs=0.01)
    assert result["margin_device"].startswith("xdut.xbq1.x4 ")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(folder, capsys, order):
    blocks = SHOW.read_text().split("\n\n")
    (folder / "show.txt").write_text("\n\n".join(blocks[::order]))
    result = margins(capsys, folder, "--nets", "cs")
    assert result["margin_mv"] == pytest.approx(60.0, abs=0.01)
    # and with the tail the worst
    text = "\n\n".join(blocks[::order]).replace("-0.250", "-0.130")
    (folder / "show.txt").write_text(text)
    result = margins(capsys, folder, "--nets", "cs")
    assert result["margin_mv"] == pytest.approx(50.0, abs=0.01)
    assert result["margin_device"].startswith("xdut.xbq1.x3 ")


def test_nets_need_the_netlist(folder):
    done = run("margins", "show.txt", "--nets", "cs", "--dir", str(folder))
    assert done.returncode == 2 and "--netlist" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("0.450", "0.4x0"), "not a number"),
    (lambda text: text.replace("0.060", ""), "values for"),
    (lambda text: text.replace("      vdsat", "      vdx"), "lacks"),
    (lambda text: "", "no MOS device"),
])
def test_garbled_show_fails(folder, damage, message):
    (folder / "show.txt").write_text(damage(SHOW.read_text()))
    done = run("margins", "show.txt", "--netlist", "cells.spice", "--dir", str(folder))
    assert done.returncode == 2 and message in done.stderr


def test_missing_file_fails(tmp_path):
    done = run("margins", "show.txt", "--dir", str(tmp_path))
    assert done.returncode == 2 and "no such file" in done.stderr


def test_headroom_from_show_files(folder, capsys):
    # margin of the cs devices falls by 40 mV a step, so it passes 50 mV between 1.70 and 1.65 V
    rows = ["vdd gain_db"]
    for step, vdd in enumerate((1.80, 1.75, 1.70, 1.65, 1.60)):
        rows.append(f"{vdd:.2f} 14.5")
        tail = 0.08 + 0.17 - 0.04 * step
        text = SHOW.read_text().replace("-0.250", f"-{tail:.3f}").replace("0.120", "0.900")
        (folder / f"devices_{vdd:.2f}.txt").write_text(text)
    (folder / "sweep.txt").write_text("\n".join(rows) + "\n")
    result = dict(printed(capsys, "headroom", "sweep.txt", "--ref-vdd", "1.8", "--limit-db", "0.5",
                          "--margin-v", "0.05", "--show", "devices_{vdd:.2f}.txt", "--netlist", "cells.spice",
                          "--nets", "cs", "--dir", str(folder), text=("note",)))
    assert result["margin_ref_v"] == pytest.approx(0.17, abs=1e-6)
    assert result["vdd_min_v"] == pytest.approx(1.7 - 0.05 * (0.09 - 0.05) / 0.04, abs=1e-6)


# MARGINS OVER A PERIOD
def swing_case(folder, first, second, periods=4):
    frequency = 1e6
    time = np.linspace(0, periods / frequency, 400 * periods + 1)
    ripple = np.sin(2 * np.pi * frequency * time)
    # pfet: negative vds; the least margin falls on the sine's peak
    write_table(folder / "swing.dat", "time", time, {
        "@m.x1.xmt0[vds]": 0.20 + first * ripple, "@m.x1.xmt0[vdsat]": np.full_like(time, 0.06),
        "@m.x1.xpx0[vds]": -(0.30 + second * ripple), "@m.x1.xpx0[vdsat]": np.full_like(time, -0.20)})
    return frequency


@pytest.mark.parametrize("first, second, device", [(0.08, 0.02, "tail"), (0.02, 0.05, "px")])
def test_swing_least_margin(capsys, tmp_path, first, second, device):
    frequency = swing_case(tmp_path, first, second)
    result = dict(printed(capsys, "swing", "swing.dat", "--device", "tail=m.x1.xmt0", "--device", "px=m.x1.xpx0",
                          "--freq", str(frequency), "--dir", str(tmp_path)))
    assert result["swing_tail_mv"] == pytest.approx(1e3 * (0.14 - first), abs=0.5)
    assert result["swing_px_mv"] == pytest.approx(1e3 * (0.10 - second), abs=0.5)
    assert min(("tail", "px"), key=lambda name: result[f"swing_{name}_mv"]) == device
    assert result["swing_least_mv"] == pytest.approx(min(result["swing_tail_mv"], result["swing_px_mv"]))


@pytest.mark.parametrize("case", ["missing vector", "missing file", "too short", "no path"])
def test_swing_fails(tmp_path, case):
    frequency = swing_case(tmp_path, 0.05, 0.02, periods=1 if case == "too short" else 4)
    arguments = ["swing", "swing.dat", "--device", "tail=m.x1.xmt0",
                 "--device", "nx=m.x1.xnx0" if case == "missing vector" else "px=m.x1.xpx0",
                 "--freq", str(frequency / 2 if case == "too short" else frequency), "--dir", str(tmp_path)]
    if case == "missing file":
        (tmp_path / "swing.dat").unlink()
    if case == "no path":
        arguments[arguments.index("tail=m.x1.xmt0")] = "tail"
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")
    assert result.stdout == ""
