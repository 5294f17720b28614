import re
from dataclasses import dataclass, field

from .table import MeasureError

LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<extra>(?: [\w.+=-]+)*): (?P<body>.*)")
ITEM = re.compile(r"(\w+)=(.*?)(?=, \w+=|$)")
SPREAD = re.compile(r"(?P<least>.+?)\.\.(?P<greatest>[^(]+)\(sigma (?P<sigma>[^)]+)\)")


@dataclass
class Run:
    bench: str
    corner: str
    point: str = ""            # a sweep point such as rvcm=10.0, empty without --at
    mismatch: bool = False
    figures: dict = field(default_factory=dict)
    failure: str = ""


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        return text


def read_runs(path):
    """The result lines that signoff sim printed, one Run for each bench, corner and sweep point."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    runs = []
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            continue
        extra = match["extra"].split()
        mismatch = "mismatch" in extra
        point = " ".join(word for word in extra if word != "mismatch")
        run = Run(match["bench"], match["corner"], point, mismatch)
        body = match["body"]
        items = ITEM.findall(body)
        if not items or ", ".join(f"{name}={value}" for name, value in items) != body:
            run.failure = f"line {number}: {body}"
        else:
            for name, value in items:
                if name in run.figures:
                    raise MeasureError(f"{path}, line {number}: {name} is printed twice")
                run.figures[name] = value if mismatch else parse_value(value)
        runs.append(run)
    return runs


def select(runs, path, benches, corners, mismatch):
    """Runs by (bench, corner), every pair present and none failed."""
    chosen = {}
    for run in runs:
        if run.bench not in benches or run.corner not in corners or run.mismatch != mismatch:
            continue
        if run.failure:
            raise MeasureError(f"{path}: {run.bench} at {run.corner} failed, {run.failure}")
        points = chosen.setdefault((run.bench, run.corner), {})
        if run.point in points:
            raise MeasureError(f"{path}: {run.bench} at {run.corner} {run.point} is printed twice")
        points[run.point] = run.figures
    kind = "mismatch result" if mismatch else "result"
    for bench in benches:
        for corner in corners:
            if (bench, corner) not in chosen:
                raise MeasureError(f"{path}: no {kind} of {bench} at {corner}")
    return chosen


def figure_names(chosen, bench, corners, wanted):
    names = []
    for corner in corners:
        for figures in chosen[bench, corner].values():
            names += [name for name in figures if name not in names]
    if wanted:
        missing = [name for name in wanted if name not in names]
        if missing:
            raise MeasureError(f"{bench} printed no {', '.join(missing)}")
        names = list(wanted)
    return names


def lookup(chosen, path, bench, corner, point, name):
    figures = chosen[bench, corner].get(point)
    if figures is None:
        raise MeasureError(f"{path}: {bench} at {corner} has no run at {point or 'its own values'}")
    if name not in figures:
        raise MeasureError(f"{path}: {bench} at {corner} {point} printed no {name}".replace("  ", " "))
    return figures[name]


def cell(value):
    return value if isinstance(value, str) else f"{value:.5g}"


def corner_table(path, benches, corners, wanted=(), relative_to=""):
    """Markdown rows, a figure a row and a corner a column."""
    chosen = select(read_runs(path), path, benches, corners, mismatch=False)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        points = list(chosen[bench, corners[0]])
        for corner in corners[1:]:
            if sorted(chosen[bench, corner]) != sorted(points):
                raise MeasureError(f"{path}: {bench} was not swept over the same points at "
                                   f"{corners[0]} and {corner}")
        if relative_to and relative_to not in points:
            raise MeasureError(f"{path}: {bench} has no run at {relative_to}")
        try:
            names = figure_names(chosen, bench, corners, wanted)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

        for name in names:
            for point in points:
                label = f"{bench}.{name}" + (f" at {point}" if point else "")
                values = [lookup(chosen, path, bench, corner, point, name) for corner in corners]
                lines.append(f"| {label} | " + " | ".join(cell(value) for value in values) + " |")

        # change from the reference point, in percent
        if relative_to:
            for name in names:
                for point in points:
                    if point == relative_to:
                        continue
                    changes = []
                    for corner in corners:
                        value = lookup(chosen, path, bench, corner, point, name)
                        reference = lookup(chosen, path, bench, corner, relative_to, name)
                        if isinstance(value, str) or isinstance(reference, str) or reference == 0:
                            raise MeasureError(f"{path}: {bench}.{name} at {corner} cannot be taken "
                                               f"relative to {relative_to} ({reference})")
                        changes.append(f"{100 * (value / reference - 1):+.2f}")
                    lines.append(f"| {bench}.{name} at {point}, change from {relative_to}, % | "
                                 + " | ".join(changes) + " |")
    return lines


def spread_table(path, benches, corners):
    """Markdown rows of each figure's nominal value and its spread over the samples, a corner a column."""
    runs = read_runs(path)
    nominal = select(runs, path, benches, corners, mismatch=False)
    spread = select(runs, path, benches, corners, mismatch=True)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        for name in figure_names(spread, bench, corners, ()):
            cells = []
            for corner in corners:
                text = lookup(spread, path, bench, corner, "", name)
                match = SPREAD.fullmatch(text)
                if not match or not all(isinstance(parse_value(match[part]), float)
                                        for part in ("least", "greatest", "sigma")):
                    raise MeasureError(f"{path}: the spread of {bench}.{name} at {corner} does not parse ({text})")
                value = lookup(nominal, path, bench, corner, "", name)
                cells.append(f"{cell(value)} ({match['least']} to {match['greatest']}, sigma {match['sigma']})")
            lines.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    return lines


SOURCE = re.compile(r"Not a sign-off\. Schematic of (?P<cells>[\w, ]+?)(?:;|\.|$)")
STATUS = re.compile(r" on the schematic$")


def netlist_source(path):
    """Which cells a signoff sim run simulated as schematics, from its closing line."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    found = [SOURCE.search(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one closing line naming the schematic cells, found {len(found)}")
    return [cell.strip() for cell in found[0]["cells"].split(",")]


def joined_table(runs, drawn):
    """One markdown table from the tables of several signoff sim runs, each status naming the netlist.

    runs is a list of (table.md, log) pairs. A run whose log names the drawn cell among its schematics
    is labelled schematic, any other extracted."""
    header = None
    lines = []
    for table_path, log_path in runs:
        label = "schematic" if drawn in netlist_source(log_path) else "extracted"
        try:
            rows = [line for line in open(table_path).read().splitlines() if line.strip()]
        except OSError as error:
            raise MeasureError(f"{table_path}: cannot be read ({error})") from None
        if len(rows) < 3 or not rows[1].startswith("|---"):
            raise MeasureError(f"{table_path}: no table with rows")
        if header is None:
            header = rows[:2]
        elif rows[:2] != header:
            raise MeasureError(f"{table_path}: its columns differ from the first table's")
        for row in rows[2:]:
            cells = row.strip().strip("|").split("|")
            if len(cells) != len(header[0].strip().strip("|").split("|")):
                raise MeasureError(f"{table_path}: a row does not parse ({row})")
            status = cells[-1].strip()
            if not status:
                raise MeasureError(f"{table_path}: a row has no status ({row})")
            cells[-1] = " " + STATUS.sub("", status) + f", {label} {drawn} "
            lines.append("|" + "|".join(cells) + "|")
    if header is None:
        raise MeasureError("no runs to join")
    return header + lines
