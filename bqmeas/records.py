import csv
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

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


# ROWS OF A CONFIGURATION AT ONE CORNER
def read_config(path):
    """The [[bench]] and [[spec]] entries of a signoff configuration and of every file it includes.

    Included paths are taken from the project's root, as signoff takes them, so run this from there."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    benches, specs = list(data.get("bench", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_benches, more_specs = read_config(name)
        benches += more_benches
        specs += more_specs
    return benches, specs


def corner_rows(path, corner):
    """Rows judged at corner without mismatch, by name, and the benches that print them, in order.

    A row belongs to the corner when it names no corners or names this one; rows with samples are left
    out, since make tt runs none."""
    benches, specs = read_config(path)
    names = [bench.get("name") for bench in benches]
    rows = {}
    for spec in specs:
        name, figure = spec.get("name"), spec.get("figure", "")
        if not name or "." not in figure:
            raise MeasureError(f"{path}: a row without a name or a BENCH.FIGURE ({spec})")
        if spec.get("samples") or corner not in spec.get("corners", [corner]):
            continue
        if figure.partition(".")[0] not in names:
            raise MeasureError(f"{path}: row {name} reads {figure}, and no bench has that name")
        rows[name] = spec
    if not rows:
        raise MeasureError(f"{path}: no row is judged at {corner}")
    used = {spec["figure"].partition(".")[0] for spec in rows.values()}
    return rows, [name for name in names if name in used]


SOURCE = re.compile(r"Not a sign-off\. Schematic of (?P<cells>[\w, ]+?)(?:;|\.|$)")
STATUS = re.compile(r"(?P<verdict>.+?) on the schematic(?: \(stretch\))?$")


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


def table_cells(line):
    """The cells of one line of a markdown table, stripped."""
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


SIM_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_values(path):
    """Entries of a spec/values.csv by row name, in the order written."""
    rows = {}
    try:
        with open(path, newline="") as file:
            reader = csv.DictReader(file)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: no row, where, value and unit columns")
            for entry in reader:
                rows.setdefault(entry["row"], []).append(entry)
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    return rows


def numbers_of(entries):
    """The values of one row's entries as numbers, or None where one is not a finite number."""
    try:
        numbers = [float(entry["value"]) for entry in entries]
    except (TypeError, ValueError):
        return None
    return numbers if all(math.isfinite(number) for number in numbers) else None


def run_rows(folder):
    """Rows of one signoff sim run: (name, cells of its spec/table.md line, its entries in values.csv).

    values.csv has a line for each value, and table.md one for each row, in the order of the rows' first
    values. Where a row's values are numbers, the line's unit, least and greatest value are compared with
    them, and its worst value with one of them at the place it names, so that a name is never put on
    another row's line. Returns the table's two header lines and the rows."""
    table_path, values_path = Path(folder) / "spec" / "table.md", Path(folder) / "spec" / "values.csv"
    try:
        lines = [line for line in table_path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{table_path}: cannot be read ({error.strerror})") from None
    if len(lines) < 3 or not lines[1].startswith("|---") or table_cells(lines[0])[:8] != SIM_COLUMNS:
        raise MeasureError(f"{table_path}: no table with rows of a signoff sim run")
    header = table_cells(lines[0])
    values = read_values(values_path)
    for name, entries in values.items():
        if not name or not all(entry["where"] for entry in entries):
            raise MeasureError(f"{values_path}: a line without a row or place ({entries[0]})")
    if len(lines) - 2 != len(values):
        raise MeasureError(f"{table_path} has {len(lines) - 2} rows and {values_path} {len(values)}")

    close = lambda shown, value: math.isclose(float(shown), value, rel_tol=1e-4, abs_tol=1e-9)
    rows = []
    for line, (name, entries) in zip(lines[2:], values.items()):
        cells = table_cells(line)
        if len(cells) != len(header):
            raise MeasureError(f"{table_path}: a row does not parse ({line})")
        entry = dict(zip(header, cells))
        numbers = numbers_of(entries)
        if numbers is not None:
            at_place = [number for number, value in zip(numbers, entries) if value["where"] == entry["Where"]]
            try:
                agree = (entry["Unit"] == entries[0]["unit"] and any(close(entry["Worst"], n) for n in at_place)
                         and close(entry["Least"], min(numbers)) and close(entry["Greatest"], max(numbers)))
            except ValueError:
                agree = False
            if not agree:
                raise MeasureError(f"{table_path} and values.csv disagree: the line '{line}' does not match row "
                                   f"{name} at {entry['Where']} in {values_path}")
        rows.append((name, cells, entries))
    return lines[:2], rows


def joined_table(runs, drawn, wanted):
    """One markdown table of the rows in wanted from several signoff sim runs, each status naming the netlist.

    runs is a list of (folder, log) pairs. A run whose log names the drawn cell among its schematics
    is labelled schematic, any other extracted. A stretch row is printed as reached or not, never missed."""
    header, lines, seen = None, [], set()
    for folder, log_path in runs:
        label = "schematic" if drawn in netlist_source(log_path) else "extracted"
        top, rows = run_rows(folder)
        if header is None:
            header = top
        elif top != header:
            raise MeasureError(f"{folder}: its table's columns differ from the first table's")
        for name, cells, entries in rows:
            if numbers_of(entries) is None:
                raise MeasureError(f"{folder}: row {name} has a value that is not a finite number")
            if name not in wanted:
                continue
            match = STATUS.fullmatch(cells[-1])
            if not match:
                raise MeasureError(f"{folder}: row {name} has the status '{cells[-1]}'")
            verdict = match["verdict"]
            if wanted[name].get("stretch"):
                verdict = ("reached" if verdict == "met" else "not reached") + " (stretch)"
            cells[-1] = f"{verdict}, {label} {drawn}"
            lines.append("| " + " | ".join(cells) + " |")
            seen.add(name)
    if header is None:
        raise MeasureError("no runs to join")
    missing = [name for name in wanted if name not in seen]
    if missing:
        raise MeasureError(f"no run printed the row(s) {', '.join(missing)}")
    return header + lines
