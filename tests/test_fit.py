import math
import re

import numpy as np
import pytest

from bqmeas.conveyors import split
from bqmeas.table import write_table
from helpers import CASES, printed, run

# Two bias points of a made-up conveyor, in the units of the model's parameters
KNOWN = {
    1: dict(alpha=2.25, fp1=1.5e9, fp2=3e9, fz=1.2e9, rx=150.0, lx=650e-9, kx=7e-17, cx=35e-15, beta=5e-3,
            gz=11e-6, cz=45e-15, cy=12e-15, vos=0.016, iz0=-0.2e-6, ix0=80e-6, a2=0.01, a3=-0.02, knee=0.05,
            rcut=2e3, l2=180e-9, l3=-60e-9, inx=6e-12, fcx=2e5, eny=9e-9, fcy=3e5, vb=0.66, ib=7.7e-6, vp=0.69,
            ip=9.9e-6),
    2: dict(alpha=2.24, fp1=1.8e9, fp2=3.5e9, fz=1.4e9, rx=110.0, lx=500e-9, kx=5e-17, cx=36e-15, beta=4e-3,
            gz=22e-6, cz=48e-15, cy=12e-15, vos=0.011, iz0=-0.3e-6, ix0=140e-6, a2=0.01, a3=-0.02, knee=0.03,
            rcut=6e3, l2=130e-9, l3=40e-9, inx=7.5e-12, fcx=2.5e5, eny=9.1e-9, fcy=3.5e5, vb=0.73, ib=13.3e-6,
            vp=0.69, ip=9.9e-6),
}


def written(folder, level, values, scale_z=1.0, scale_noise=1.0):
    """The bench's files for one bias point, from the model's equations written out afresh."""
    v = values
    frequency = np.logspace(3, 9, 301)
    s = 2j * np.pi * frequency
    w1, w2, wz = 2 * np.pi * v["fp1"], 2 * np.pi * v["fp2"], 2 * np.pi * v["fz"]
    gain = v["alpha"] * (1 + s / wz) / ((1 + s / w1) * (1 + s / w2))
    impedance = v["rx"] + s * v["lx"] + s ** 2 * v["kx"]

    # filter position: 1 V on Y, X into 1.5 kOhm and 2 pF
    load = 1500 + 1 / (s * 2e-12)
    vxf = (1 + v["beta"]) / (1 + impedance / load + s * v["cx"] * impedance)
    ixf = -vxf / load
    izf = gain * (ixf - s * v["cx"] * vxf) - v["gz"] * vxf
    # input position: 1 A into X beside 50 kOhm, 0.2 pF and 1 kOhm with 5 pF
    source = 1 / (1 / 50e3 + s * 0.2e-12 + 1 / (1e3 + 1 / (s * 5e-12)))
    port = impedance / (1 + s * v["cx"] * impedance)
    ixi = 1 / (1 + port / source)
    vxi = port * ixi
    izi = gain * (ixi - s * v["cx"] * vxi) - v["gz"] * vxi
    write_table(folder / f"fit_ac{level}.txt", "frequency", frequency, {
        "vyf": np.ones_like(s), "vxf": vxf, "ixf": ixf, "izf": scale_z * izf, "iyf": s * v["cy"],
        "vxi": vxi, "ixi": ixi, "izi": scale_z * izi, "izd": v["gz"] + s * v["cz"],
        "zla": 200 + 0 * s, "zlb": source})

    # noise: Y-referred with 200 Ohm on X, X-referred in the input position
    noise_frequency = np.logspace(3, 8.5, 56)
    e2 = v["eny"] ** 2 * (1 + v["fcy"] / noise_frequency)
    i2 = v["inx"] ** 2 * (1 + v["fcx"] / noise_frequency)
    high = np.abs(np.interp(noise_frequency, frequency, np.abs(source))) ** 2
    write_table(folder / f"fit_noise_low{level}.txt", "frequency", noise_frequency,
                {"inoise_spectrum": scale_noise * np.sqrt(e2 + i2 * 200 ** 2)})
    write_table(folder / f"fit_noise_high{level}.txt", "frequency", noise_frequency,
                {"inoise_spectrum": scale_noise * np.sqrt(i2 + e2 / high)})

    # X current swept past the cut-off
    current = np.arange(-120e-6, 240.1e-6, 4e-6)
    width = v["knee"] * v["ix0"]

    def positive(x):
        return 0.5 * (x + np.sqrt(x * x + width * width))

    shaped = current * (1 + v["a2"] * current / v["ix0"] + v["a3"] * (current / v["ix0"]) ** 2)
    copy = (positive(v["ix0"]) - positive(v["ix0"] - shaped)) / (0.5 + 0.5 * v["ix0"] / math.hypot(v["ix0"], width))
    vx = v["vos"] + 140 * current + v["rcut"] * (positive(current - v["ix0"]) - positive(-v["ix0"]))
    iz = v["iz0"] + v["alpha"] * copy - v["gz"] * vx
    flat = np.ones_like(current)
    write_table(folder / f"fit_dc{level}.txt", "i-sweep", current, {
        "vx": vx, "iz": scale_z * iz, "vbp": v["vp"] * flat, "vbx": v["vb"] * flat,
        "ibp": v["ip"] * flat, "ibx": v["ib"] * flat})

    # a pure tone of X current, whose port error puts harmonics on V(X)
    tone = 53.1e6
    s = 2j * np.pi * tone * np.arange(1, 4)
    impedance = v["rx"] + s * v["lx"] + s ** 2 * v["kx"]
    voltage = [0.06 * np.exp(0.3j), 0, 0]
    port = [28e-6 * np.exp(-0.2j) - s[0] * v["cx"] * voltage[0], 0, 0]
    error = s[1] * v["l2"] * port[0] ** 2 / (2 * v["ix0"])
    voltage[1] = error / (1 + s[1] * v["cx"] * impedance[1])
    port[1] = -s[1] * v["cx"] * voltage[1]
    error = s[2] * (v["l3"] * port[0] ** 3 / (4 * v["ix0"] ** 2) + v["l2"] / v["ix0"] * port[0] * port[1])
    voltage[2] = error / (1 + s[2] * v["cx"] * impedance[2])
    time = np.arange(16 * 128 + 1) / (128 * tone)
    wave = [np.real(sum(phasor[k] * np.exp(s[k] * time) for k in range(3))) for phasor in (voltage, port)]
    ix = wave[1] + np.real(sum(s[k] * v["cx"] * voltage[k] * np.exp(s[k] * time) for k in range(3)))
    write_table(folder / f"fit_tone{level}.txt", "time", time, {"ix": ix, "vx": wave[0], "tone": tone + 0 * time})


def bench(folder, **scales):
    for level, values in KNOWN.items():
        written(folder, level, values, **scales)


def params(path):
    return {name: float(value) for name, value in re.findall(r"^\.param ccii_(\w+)=(\S+)$", path.read_text(), re.M)}


# FIT
def test_known_conveyor_is_recovered(tmp_path, capsys):
    bench(tmp_path)
    figures = dict(printed(capsys, "fit", "--dir", str(tmp_path)))
    found = params(tmp_path / "model_params.spice")
    for level, values in KNOWN.items():
        for name, tolerance in (("alpha", 0.002), ("rx", 0.01), ("lx", 0.01), ("cx", 0.05), ("gz", 0.02),
                                ("cy", 0.02), ("cz", 0.02), ("ix0", 0.02), ("inx", 0.03), ("eny", 0.03),
                                ("vos", 0.001), ("beta", 0.02), ("l2", 0.01), ("l3", 0.05)):
            assert found[f"{name}_{level}"] == pytest.approx(values[name], rel=tolerance), (name, level)
        assert figures[f"alpha_{level}"] == pytest.approx(values["alpha"], rel=0.002)
        assert figures[f"copy_error_{level}_pct"] < 0.1
    assert found["ibx_1"] == pytest.approx(7.7e-6) and found["ibx_2"] == pytest.approx(13.3e-6)
    rbx = (0.73 - 0.66) / (13.3e-6 - 7.7e-6)
    assert found["rbx"] == pytest.approx(rbx) and found["vbx"] == pytest.approx(0.66 - rbx * 7.7e-6)
    assert found["rbp"] == pytest.approx(0.69 / 9.9e-6)


def test_named_conveyor_gets_its_own_parameters(tmp_path, capsys):
    bench(tmp_path)
    figures = dict(printed(capsys, "fit", "--dir", str(tmp_path), "--name", "fil", "--out", "fil.spice"))
    assert "alpha_fil_1" in figures and "rx_fil_2_ohm" in figures
    text = (tmp_path / "fil.spice").read_text()
    assert ".param ccii_fil_alpha_1=" in text and ".param ccii_alpha_1=" not in text


def test_doubled_z_current_and_noise_are_seen(tmp_path, capsys):
    bench(tmp_path, scale_z=2.0, scale_noise=2.0)
    printed(capsys, "fit", "--dir", str(tmp_path))
    found = params(tmp_path / "model_params.spice")
    assert found["alpha_1"] == pytest.approx(2 * KNOWN[1]["alpha"], rel=0.01)
    assert found["inx_2"] == pytest.approx(2 * KNOWN[2]["inx"], rel=0.05)
    assert found["eny_1"] == pytest.approx(2 * KNOWN[1]["eny"], rel=0.05)


def test_missing_file_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "fit_dc2.txt").unlink()
    result = run("fit", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "fit_dc2.txt: no such file" in result.stderr
    assert not (tmp_path / "model_params.spice").exists()


def test_garbled_file_fails(tmp_path):
    bench(tmp_path)
    (tmp_path / "fit_ac1.txt").write_text((CASES / "fit_garbled_ac.txt").read_text())
    result = run("fit", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "does not parse as numbers" in result.stderr


def test_bias_points_in_the_wrong_order_fail(tmp_path):
    bench(tmp_path)
    first, second = (tmp_path / "fit_dc1.txt").read_text(), (tmp_path / "fit_dc2.txt").read_text()
    (tmp_path / "fit_dc1.txt").write_text(second)
    (tmp_path / "fit_dc2.txt").write_text(first)
    result = run("fit", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "must be above" in result.stderr


# GAIN AGAINST THE TRANSISTORS
def band_pass(gain_a, gain_b):
    frequency = np.logspace(6, 9, 301)
    s = 2j * np.pi * frequency
    shape = {}
    for name, gain, centre in (("ha", gain_a, 53e6), ("hb", gain_b, 26.5e6)):
        w = 2 * np.pi * centre
        shape[name] = 10 ** (gain / 20) * 2 * (s / w) / (1 + s / w) ** 2
    return frequency, shape


@pytest.mark.parametrize("model, worst", [((15.9, 15.6), 0.3), ((16.0, 15.9), 0.4)])
def test_compare_takes_the_worse_range(tmp_path, capsys, model, worst):
    for name, gains in (("model.txt", model), ("transistors.txt", (16.2, 15.5))):
        write_table(tmp_path / name, "frequency", *band_pass(*gains))
    figures = dict(printed(capsys, "compare", "--dir", str(tmp_path), "model.txt", "transistors.txt",
                           "--vector", "ha:a", "--vector", "hb:b"))
    assert figures == {"gain_err_db": pytest.approx(worst, abs=0.01)}


# CONVEYORS CUT FROM THE BIQUAD
SCHEMATIC = """\
.subckt biquad IN OUT XI XSI VCM IBP1 IBX1 VDD VSS
xin VCM XI XSI A IBP1 IBX1 VDD VSS ccii
xr1 A VCM VSS sky130_fd_pr__res_high_po_1p41 l=5.3
.ends
"""


def extracted(devices):
    lines = [".subckt biquad IN OUT XI XSI VCM IBP1 IBX1 VDD VSS"]
    lines += [f"X{n} xin_g{n} VCM xin_cs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5" for n in range(devices)]
    lines += ["X90 IBX1 IBX1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2",
              "X91 a VCM VSS sky130_fd_pr__res_high_po_1p41 l=5.3",
              "X92 XI xin_g0 A VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
              "Cw0 xin_g1 b 1e-15", "Cw1 XI a 2e-15", ".ends biquad"]
    return "\n".join(lines) + "\n"


def test_conveyor_is_cut_from_the_flat_biquad():
    cells, biquad = split(extracted(25), SCHEMATIC)
    cell = cells["ccii_in"]
    assert cell[0] == ".subckt ccii_in Y X XS Z IBP IBX VDD VSS" and cell[-1] == ".ends"
    assert "X90 IBX IBX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2" in cell
    assert "X92 X xin_g0 Z VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35" in cell
    assert "Cw0 xin_g1 VSS 1e-15" in cell
    assert "X3 xin_g3 Y xin_cs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5" in cell
    assert biquad[-2] == "xin vcm xi xsi a ibp1 ibx1 vdd vss ccii_in"
    assert "Cw1 XI a 2e-15" in biquad and "X91 a VCM VSS sky130_fd_pr__res_high_po_1p41 l=5.3" in biquad
    assert not any("xin_" in line for line in biquad)


def test_schematic_biquad_keeps_ccii():
    hierarchical = SCHEMATIC.replace(".ends", "xbank A B RANGE IBP1 VDD VSS capbank\n.ends")
    cells, biquad = split(hierarchical, SCHEMATIC)
    assert cells == {"ccii_in": []}
    assert "xbank A B RANGE IBP1 VDD VSS capbank" in biquad and biquad[-2].endswith(" ccii_in")


def test_conveyor_without_its_prefix_fails(tmp_path):
    netlist, schematic = tmp_path / "cells.spice", tmp_path / "biquad.spice"
    netlist.write_text(extracted(25).replace("xin_", "conv1_"))
    schematic.write_text(SCHEMATIC)
    result = run("conveyors", "--dir", str(tmp_path), str(netlist), str(schematic))
    assert result.returncode != 0
    assert "cannot be cut out" in result.stderr
