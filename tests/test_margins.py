import shutil

import numpy as np

import pytest

from bqmeas.table import write_table

from bqmeas.cli import main

from helpers import CASES, printed, run

SHOW = CASES / "margins_show.txt"
CELLS = CASES / "margins_cells.spice"
FILTER = {"show.txt": CASES / "margins_filter_show.txt", "cells.spice": CASES / "margins_filter_cells.spice",
          "run.sp": CASES / "margins_filter_deck.sp"}
BLOCKS = ("--block", "xin", "--block", "xfil", "--block", "xbias")


def margins(capsys, directory, *blocks):
    assert main(["margins", "show.txt", "--netlist", "cells.spice", "--netlist", "run.sp",
                 *(blocks or BLOCKS), "--dir", str(directory)]) == 0
    figure, device = capsys.readouterr().out.splitlines()
    name, equals, value = figure.partition(" = ")
    assert name == "margin_mv" and equals and " = " not in device
    return float(value), device


def failure(directory, *extra):
    done = run("margins", "show.txt", "--netlist", "cells.spice", "--netlist", "run.sp", *BLOCKS, *extra,
               "--dir", str(directory))
    assert done.returncode == 2 and done.stdout == ""
    return done.stderr


@pytest.fixture
def filter_folder(tmp_path):
    for name, case in FILTER.items():
        shutil.copy(case, tmp_path / name)
    return tmp_path


def edit(folder, file, old, new):
    text = (folder / file).read_text()
    assert old in text
    (folder / file).write_text(text.replace(old, new))


def test_known_worst(filter_folder, capsys):
    value, device = margins(capsys, filter_folder)
    assert value == pytest.approx(60.0, abs=0.01)
    assert device == ("margin set by xdut.xbq1.xin, x6 (drain xin_g, gate a, source xin_cs): "
                      "vds 0.12 V, vdsat 0.06 V, id 20 uA")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(filter_folder, capsys, order):
    blocks = (filter_folder / "show.txt").read_text().split("\n\n")
    (filter_folder / "show.txt").write_text("\n\n".join(blocks[::order]))
    assert margins(capsys, filter_folder)[0] == pytest.approx(60.0, abs=0.01)
    # the pair given more room leaves PX of the schematic conveyor the worst
    edit(filter_folder, "show.txt", "0.120", "0.300")
    value, device = margins(capsys, filter_folder)
    assert value == pytest.approx(100.0, abs=0.01)
    assert device.startswith("margin set by xdut.xbq2.xfil, xpx0 (drain px, gate g, source vdd)")


def test_bank_left_out(filter_folder, capsys):
    # the bank's pull-downs are worse, flat and in the schematic, and count only when the bank is named
    assert margins(capsys, filter_folder)[0] == pytest.approx(60.0, abs=0.01)
    value, device = margins(capsys, filter_folder, *BLOCKS, "--block", "xbank")
    assert value == pytest.approx(-700.0, abs=0.01)
    assert device.startswith("margin set by xdut.xbq2.xbank, xd1 ")
    edit(filter_folder, "show.txt", "0.800", "0.100")
    value, device = margins(capsys, filter_folder, *BLOCKS, "--block", "xbank")
    assert value == pytest.approx(-500.0, abs=0.01)
    assert device.startswith("margin set by xdut.xbq1.xbank, x7 (drain xbank_dm, gate vdd, source vss)")


def test_capacitors_and_idle_devices_left_out(filter_folder, capsys):
    # x5 and xcn have drain and source on one net; with them apart, x5 sets the figure
    edit(filter_folder, "cells.spice", "X5 xin_cs xin_vn xin_cs", "X5 xin_cs xin_vn xin_vt")
    assert margins(capsys, filter_folder)[0] == pytest.approx(-100.0, abs=0.01)
    edit(filter_folder, "show.txt", "2.0e-05           2.3e-06", "2.0e-07           2.3e-06")
    assert margins(capsys, filter_folder)[0] == pytest.approx(-100.0, abs=0.01)
    edit(filter_folder, "show.txt", "1.5e-05           2.0e-05", "1.5e-05           1.0e-07")
    assert margins(capsys, filter_folder)[0] == pytest.approx(100.0, abs=0.01)


def test_cut_name_of_a_left_out_device_passes(filter_folder, capsys):
    edit(filter_folder, "show.txt", "xdut.xbq2.xbank.xd1:n", "xdut.xbq2.xbank.xd1x")
    assert margins(capsys, filter_folder)[0] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("file, old, new, message", [
    ("show.txt", "0.450", "0.4x0", "not a number"),
    ("show.txt", "0.060", "", "values for"),
    ("show.txt", "      vdsat", "      vdx", "lacks"),
    ("show.txt", "      model xdut.xbq1.x6", "      mode xdut.xbq1.x6", "no model row"),
    ("show.txt", "xdut.xbq2.xfil.xpx0:", "xdut.xbq2.xfil.xpx0x", "cut the device name"),
    ("show.txt", "xdut.xbq1.x3:", "xdut.xbq1.x33:", "no instance x33 in biquad"),
    ("run.sp", "xdut in out", "xdt in out", "no instance xdut in the top level"),
    ("cells.spice", "X6 xin_g a xin_cs VSS sky130", "X6 w=4", "without nets"),
    ("cells.spice", ".subckt bias", ".subckt biquad", "defined twice"),
])
def test_garbled_input_fails(filter_folder, file, old, new, message):
    edit(filter_folder, file, old, new)
    assert message in failure(filter_folder)


@pytest.mark.parametrize("missing", ["show.txt", "cells.spice", "run.sp"])
def test_missing_file_fails(filter_folder, missing):
    (filter_folder / missing).unlink()
    assert "no such file" in failure(filter_folder)


def test_no_judged_device_fails(filter_folder):
    done = run("margins", "show.txt", "--netlist", "cells.spice", "--netlist", "run.sp", "--block", "xout",
               "--dir", str(filter_folder))
    assert done.returncode == 2 and "no device of xout" in done.stderr


def test_blocks_and_netlist_are_required(filter_folder):
    done = run("margins", "show.txt", "--netlist", "cells.spice", "--dir", str(filter_folder))
    assert done.returncode == 2 and "--block" in done.stderr


@pytest.fixture
def folder(tmp_path):
    shutil.copy(SHOW, tmp_path / "show.txt")
    shutil.copy(CELLS, tmp_path / "cells.spice")
    return tmp_path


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
