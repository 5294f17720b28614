import numpy as np
import pytest

from helpers import printed, run


LIMITS = ["--ref-vdd", "1.8", "--limit-db", "0.5", "--margin-v", "0.05"]


def figures(capsys, *argv):
    return dict(printed(capsys, *argv, text=("note",)))


def sweep(path, gain, margin, supply=None, seed=3):
    # Shuffled rows, as a bench may append them in any order
    supply = np.round(np.arange(1.8, 1.199, -0.05), 3) if supply is None else np.asarray(supply)
    rows = np.column_stack([supply, gain(supply), margin(supply)])
    rows = rows[np.random.default_rng(seed).permutation(len(rows))]
    lines = ["margin_v gain_db vdd"] + [f"{m:.9f} {g:.9f} {v:.4f}" for v, g, m in rows]
    path.write_text("\n".join(lines) + "\n")


def falling_gain(supply, slope=-4.0, knee=1.5):
    # Flat at 14.5 dB down to the knee, then linear, so that 0.5 dB is crossed at 1.375 V.
    return 14.5 - slope * np.minimum(0, supply - knee)


def margin_line(crossing, slope=0.8):
    return lambda supply: 0.05 + slope * (supply - crossing)


def headroom(tmp_path, capsys, *extra):
    return figures(capsys, "headroom", "sweep.txt", *LIMITS, *extra, "--dir", str(tmp_path))


@pytest.mark.parametrize("slope", [-4.0, 4.0])
def test_gain_limited(tmp_path, capsys, slope):
    sweep(tmp_path / "sweep.txt", lambda v: falling_gain(v, slope), margin_line(1.2))
    result = headroom(tmp_path, capsys)
    assert result["vdd_min_v"] == pytest.approx(1.375, abs=1e-6)
    assert result["gain_ref_db"] == pytest.approx(14.5)
    assert result["margin_ref_v"] == pytest.approx(0.05 + 0.8 * 0.6)
    assert "note" not in result


def test_margin_limited(tmp_path, capsys):
    sweep(tmp_path / "sweep.txt", falling_gain, margin_line(1.47))
    assert headroom(tmp_path, capsys)["vdd_min_v"] == pytest.approx(1.47, abs=1e-6)


@pytest.mark.parametrize("margin_crossing, expected", [(1.36, 1.375), (1.39, 1.39)])
def test_first_condition_to_fail_sets_the_crossing(tmp_path, capsys, margin_crossing, expected):
    # Both conditions fail at 1.35 V, the crossing nearer the reference counts.
    sweep(tmp_path / "sweep.txt", falling_gain, margin_line(margin_crossing))
    assert headroom(tmp_path, capsys)["vdd_min_v"] == pytest.approx(expected, abs=1e-6)


def test_first_failure_ends_the_walk(tmp_path, capsys):
    # A dip at 1.55 V fails, and the passing points below it do not count.
    def margin(supply):
        return np.where(np.isclose(supply, 1.55), 0.01, 0.3)

    sweep(tmp_path / "sweep.txt", lambda v: np.full(v.size, 14.5), margin)
    assert headroom(tmp_path, capsys)["vdd_min_v"] == pytest.approx(1.6 - 0.05 * (0.3 - 0.05) / 0.29, abs=1e-6)


def test_sweep_ends_first(tmp_path, capsys):
    sweep(tmp_path / "sweep.txt", falling_gain, margin_line(1.0), supply=[1.8, 1.7, 1.6, 1.5, 1.45])
    result = headroom(tmp_path, capsys)
    assert result["vdd_min_v"] == pytest.approx(1.45)
    assert "sweep ended first" in result["note"]


def test_points_above_the_reference_are_ignored(tmp_path, capsys):
    supply = [1.98, 1.9, 1.8, 1.7, 1.6, 1.5, 1.45, 1.4, 1.35]

    def gain(v):
        return np.where(v > 1.85, 10.0, falling_gain(v))

    sweep(tmp_path / "sweep.txt", gain, margin_line(1.0), supply=supply)
    result = headroom(tmp_path, capsys)
    assert result["vdd_min_v"] == pytest.approx(1.375, abs=1e-6)
    assert result["gain_ref_db"] == pytest.approx(14.5)


@pytest.mark.parametrize("case, message", [
    ("no reference", "reference supply 1.8 V is not in the table"),
    ("reference margin", "reference point fails its own margin"),
    ("missing column", "no vector 'margin_v'"),
    ("garbled", "does not parse"),
    ("repeated supply", "appears more than once"),
])
def test_headroom_refuses(tmp_path, case, message):
    path = tmp_path / "sweep.txt"
    if case == "no reference":
        sweep(path, falling_gain, margin_line(1.2), supply=[1.75, 1.7, 1.6])
    elif case == "reference margin":
        sweep(path, falling_gain, margin_line(1.9))
    elif case == "repeated supply":
        sweep(path, falling_gain, margin_line(1.2), supply=[1.8, 1.7, 1.7, 1.6])
    else:
        sweep(path, falling_gain, margin_line(1.2))
        text = path.read_text()
        if case == "missing column":
            text = text.replace("margin_v", "margin")
        else:
            text = text.replace("14.5", "14,5", 1)
        path.write_text(text)
    result = run("headroom", "sweep.txt", *LIMITS, "--dir", str(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and message in result.stderr


def test_headroom_needs_its_limits(tmp_path):
    sweep(tmp_path / "sweep.txt", falling_gain, margin_line(1.2))
    result = run("headroom", "sweep.txt", "--ref-vdd", "1.8", "--dir", str(tmp_path))
    assert result.returncode == 2 and result.stdout == "" and "--limit-db" in result.stderr
