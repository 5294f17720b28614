from bqmeas.table import read_table
from plotting import arguments, figure, finish, main

SOURCES = ("model", "schematic", "extracted")


def draw(args):
    # The table is the one that `python3 -m bqmeas amplitude --out` writes: drive_ua, gain_db and thd_db
    # under a header line. Gain gets its own panel when the table has it.
    table = read_table(args.file)
    drive = table.expect_scale("drive_ua")
    distortion = table.real("thd_db")
    with_gain = "gain_db" in table.index
    plot, axes = figure(2 if with_gain else 1)
    axis = axes[0, 0]
    axis.plot(drive, distortion, marker="o", markersize=3, label=args.label)
    if args.limit is not None:
        axis.axhline(args.limit, color="black", linestyle=":", linewidth=0.8, label=f"{args.limit:g} dB")
    axis.set_ylabel("THD (dB)")
    axis.legend(fontsize=7)
    if with_gain:
        axes[1, 0].plot(drive, table.real("gain_db"), marker="o", markersize=3)
        axes[1, 0].set_ylabel("gain (dB)")
    axes[-1, 0].set_xlabel("input peak amplitude (uA)")
    finish(plot, axes[:, 0], f"{args.run}\n{args.source}, {args.date}", args.output)


if __name__ == "__main__":
    parser = arguments("THD against input amplitude", log=False)
    parser.add_argument("--source", choices=SOURCES, required=True, help="what the sweep simulated")
    parser.add_argument("--date", required=True, help="date of the run")
    parser.add_argument("--label", default="THD")
    parser.add_argument("--limit", type=float, help="a limit line, in dB")
    main(draw, parser)
