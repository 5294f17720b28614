import numpy as np

from bqmeas.loop import check_injection, loop_gain, margins
from bqmeas.table import read_table
from plotting import arguments, caption, figure, finish, main, run_folders

PROBES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")


def draw(args):
    folder = run_folders(args.log, "stability", ["tt"])["tt"]
    plot, axes = figure(2)
    magnitude, phase = axes[0, 0], axes[1, 0]
    for probe in PROBES:
        runs = []
        for kind in ("v", "i"):
            table = read_table(folder / f"tian_{probe}_{kind}.txt")
            runs.append((table.expect_scale("frequency"),
                         {vector: table.complex(vector) for vector in ("vd", "vs", "ip")}))
        (frequency, voltage_run), (frequency_i, current_run) = runs
        check_injection(frequency, voltage_run, frequency_i, current_run, probe)
        gain = loop_gain(voltage_run, current_run)
        phase_margin, _, _ = margins(frequency, gain)
        style = "-" if probe.startswith("a") else "--"
        label = f"{probe}, PM {phase_margin:.0f} deg"
        magnitude.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), style, label=label)
        phase.semilogx(frequency / 1e6, np.degrees(np.unwrap(np.angle(gain))), style)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (MHz)")
    magnitude.legend(fontsize=6, ncol=2, loc="lower left")
    finish(plot, axes[:, 0], caption(args.log, args.run) + ", tt", args.output)


if __name__ == "__main__":
    main(draw, arguments("Loop gain of every probed conveyor loop in both ranges at tt"))
