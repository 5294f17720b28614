import datetime
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S.*)$")
SPOT_FREQUENCIES = (1e6, 10e6, 100e6, 300e6)


def figures(path):
    values = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise SystemExit(f"{path}: cannot read '{line}'")
        values[match.group(1)] = match.group(2)
    if not values:
        raise SystemExit(f"{path}: no figures")
    return values


def sweep_table(path):
    rows = Path(path).read_text().split("\n")[1:]
    table = np.array([[float(cell) for cell in row.split()] for row in rows if row.strip()])
    if table.ndim != 2 or table.shape[1] != 3:
        raise SystemExit(f"{path}: expected three columns of drive, gain and THD")
    return table


def spot_noise(path):
    lines = Path(path).read_text().splitlines()
    data = np.array([[float(cell) for cell in line.split()] for line in lines[1:] if line.strip()])
    return [np.interp(frequency, data[:, 0], data[:, 1]) for frequency in SPOT_FREQUENCIES]


def main(folder, corner, command):
    folder = Path(folder)
    run = folder / "run"
    model = figures(folder / "model_figures.txt")
    transistors = figures(folder / "thd_transistors.txt")
    sweeps = {r: sweep_table(folder / f"amplitude_{r}.txt") for r in "ab"}
    compression = {r: figures(folder / f"amplitude_{r}.log")[f"compression_{r}_ua"] for r in "ab"}
    tones = {r: float(figures(run / f"tone_{r}.txt")["tone"]) for r in "ab"}
    centres = {r: float(figures(run / f"centre_{r}.txt")["centre"]) for r in "ab"}
    noise = {r: float(figures(folder / f"noise_{r}.log")[f"noise_{r}_pa"]) for r in "ab"}
    spots = {r: spot_noise(run / f"noise_{r}.txt") for r in "ab"}

    out = [f"# Long sweeps on the conveyor model at {corner}", ""]
    out += [f"Made by `{command}` on {datetime.date.today().isoformat()} (UTC). The four conveyors are the "
            f"Verilog-A model, each fitted at {corner} by the model bench from its own block benches on the drawn "
            "conveyor, cut from the extracted biquad. The rest of the filter is the extracted biquad (passives, "
            "capacitor bank and wiring) and the bias mirror's schematic. The transistor figures come from the "
            f"extracted biquad, run at the same corner. The model bench gave a midband gain error of "
            f"{float(model['gain_err_db']):.3f} dB in this run.", ""]

    out += ["## Gain and THD against input amplitude", ""]
    out += [f"A tone at the centre (range A {tones['a'] / 1e6:.2f} MHz, range B {tones['b'] / 1e6:.2f} MHz), "
            "eight periods after 16 of settling, nine harmonics.", ""]
    out += ["| Input peak (uA) | Gain A (dB) | THD A (dB) | Gain B (dB) | THD B (dB) |", "|---|---|---|---|---|"]
    for row_a, row_b in zip(sweeps["a"], sweeps["b"]):
        out.append(f"| {row_a[0]:g} | {row_a[1]:.2f} | {row_a[2]:.1f} | {row_b[1]:.2f} | {row_b[2]:.1f} |")
    for r in "ab":
        value = compression[r]
        if value.startswith("above"):
            out += ["", f"Range {r.upper()}: the gain does not fall by 1 dB up to {value.split()[1]} uA peak, "
                    "so the 1 dB compression point lies above the sweep."]
        else:
            out += ["", f"Range {r.upper()}: the 1 dB compression point is at {float(value):.1f} uA peak."]
    out.append("")
    at10 = {r: sweeps[r][np.isclose(sweeps[r][:, 0], 10)][0, 2] for r in "ab"}
    out += ["| THD at 10 uA peak | Model (dB) | Transistors, thd bench (dB) |", "|---|---|---|"]
    for r in "ab":
        out.append(f"| Range {r.upper()} | {at10[r]:.1f} | {float(transistors[f'thd_{r}_db']):.1f} |")
    out.append("")

    out += ["## Two-tone intermodulation", ""]
    out += [f"Two equal tones 1 MHz either side of the centre (range A {centres['a'] / 1e6 - 1:.0f} and "
            f"{centres['a'] / 1e6 + 1:.0f} MHz, range B {centres['b'] / 1e6 - 1:.0f} and "
            f"{centres['b'] / 1e6 + 1:.0f} MHz). IM3 is the larger third-order product against the tones.", ""]
    out += ["| Peak of each tone (uA) | IM3 A (dBc) | IIP3 A (uA) | IM3 B (dBc) | IIP3 B (uA) |",
            "|---|---|---|---|---|"]
    for peak in ("2.5u", "5u", "10u"):
        cells = []
        for r in "ab":
            values = figures(folder / f"intermod_{r}_{peak}.log")
            cells += [f"{float(values[f'im3_{r}_dbc']):.1f}", f"{float(values[f'iip3_{r}_ua']):.0f}"]
        out.append(f"| {peak[:-1]} | " + " | ".join(cells) + " |")
    out.append("")

    out += ["## Noise", ""]
    out += ["Input-referred noise current from .noise, source 50 kOhm and 0.2 pF, load 200 Ohm.", ""]
    out += ["| | Range A | Range B |", "|---|---|---|"]
    out.append(f"| At fc, model (pA/rtHz) | {noise['a']:.1f} | {noise['b']:.1f} |")
    if "noise_a_tr_pa" in model and "noise_b_tr_pa" in model:
        out.append(f"| At fc, transistors (pA/rtHz) | {float(model['noise_a_tr_pa']):.1f} | "
                   f"{float(model['noise_b_tr_pa']):.1f} |")
    for frequency, value_a, value_b in zip(SPOT_FREQUENCIES, spots["a"], spots["b"]):
        out.append(f"| At {frequency / 1e6:g} MHz, model (pA/rtHz) | {value_a * 1e12:.1f} | {value_b * 1e12:.1f} |")
    out.append("")
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: record.py FOLDER CORNER COMMAND")
    print(main(*sys.argv[1:]))
