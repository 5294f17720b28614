from bqmeas.series import corner_series
from bqmeas.table import MeasureError
from plotting import RANGES, arguments, caption, figure, finish, main

REFERENCE = 27.0          # C


def point(text):
    corner, equals, temperature = text.partition("=")
    try:
        return corner, float(temperature)
    except ValueError:
        raise MeasureError(f"--point '{text}' must be CORNER=TEMPERATURE") from None


def draw(args):
    points = sorted((point(text) for text in args.point), key=lambda pair: pair[1])
    corners = [corner for corner, _ in points]
    temperatures = [temperature for _, temperature in points]
    figures = [f"ac.{kind}_{suffix}_{unit}" for kind, unit in (("fc", "mhz"), ("gain", "db")) for suffix, _, _ in RANGES]
    series = corner_series(args.log, figures, corners)
    plot, axes = figure(2)
    centre, gain = axes[0, 0], axes[1, 0]
    if REFERENCE not in temperatures:
        raise MeasureError(f"no point at {REFERENCE:g} C, which the fc change is taken from")
    reference = temperatures.index(REFERENCE)

    for suffix, label, style in RANGES:
        fc = series[f"ac.fc_{suffix}_mhz"]
        centre.plot(temperatures, 100 * (fc / fc[reference] - 1), style, marker="o", markersize=3,
                    label=f"{label}, {fc[reference]:.1f} MHz at {REFERENCE:g} C")
        gain.plot(temperatures, series[f"ac.gain_{suffix}_db"], style, marker="o", markersize=3, label=label)
    centre.set_ylabel(f"fc change from {REFERENCE:g} C (%)", fontsize=8)
    gain.set_ylabel("midband gain (dB)", fontsize=8)
    gain.set_xlabel("temperature (C)")
    centre.legend(fontsize=7)
    finish(plot, axes[:, 0], caption(args.log, args.run) + ", tt, 1.8 V", args.output)


if __name__ == "__main__":
    parser = arguments("Centre frequency and midband gain against temperature")
    parser.add_argument("--point", action="append", required=True, metavar="CORNER=TEMPERATURE")
    main(draw, parser)
