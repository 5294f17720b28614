from bqmeas.table import MeasureError, read_table
from plotting import arguments, figure, finish, main

SOURCES = ("model", "schematic", "extracted")


def draw(args):
    # The table is two columns with a header line, as wrdata writes with wr_vecnames: input peak
    # amplitude in A, then THD in dB.
    table = read_table(args.file)
    if len(table.names) != 2:
        raise MeasureError(f"{args.file}: {len(table.names)} columns, expected amplitude and THD")
    amplitude, distortion = table.scale, table.real(table.names[1])
    plot, axes = figure()
    axis = axes[0, 0]
    axis.plot(amplitude * 1e6, distortion, marker="o", markersize=3, label=args.label)
    if args.limit is not None:
        axis.axhline(args.limit, color="black", linestyle=":", linewidth=0.8, label=f"{args.limit:g} dB")
    axis.set_xlabel("input peak amplitude (uA)")
    axis.set_ylabel("THD (dB)")
    axis.legend(fontsize=7)
    finish(plot, axes[:, 0], f"{args.run}\n{args.source}, {args.date}", args.output)


if __name__ == "__main__":
    parser = arguments("THD against input amplitude from a two-column table", log=False)
    parser.add_argument("--source", choices=SOURCES, required=True, help="what the sweep simulated")
    parser.add_argument("--date", required=True, help="date of the run")
    parser.add_argument("--label", default="THD")
    parser.add_argument("--limit", type=float, help="a limit line, in dB")
    main(draw, parser)
