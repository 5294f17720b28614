import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class Table:
    def __init__(self, path, names, columns):
        self.path = path
        self.names = names
        self.columns = columns
        self.index = {name.lower(): position for position, name in enumerate(names)}

    @property
    def scale(self):
        return self.columns[0]

    @property
    def scale_name(self):
        return self.names[0]

    def __len__(self):
        return len(self.columns[0])

    def expect_scale(self, name):
        if self.scale_name.lower() != name:
            raise MeasureError(f"{self.path}: the scale is '{self.scale_name}', expected '{name}'")
        return self.scale

    def vector(self, name):
        position = self.index.get(name.lower())
        if position is None:
            known = ", ".join(self.names)
            raise MeasureError(f"{self.path}: no vector '{name}' (the file holds {known})")
        return self.columns[position]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' is complex, expected a real one")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: vector '{name}' is real, expected a complex one "
                               "(two columns of the same name)")
        return values


def read_table(path, scale=True):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    # Header
    header_line, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: line {header_line} is numbers, expected a header of vector names "
                           "(set wr_vecnames before wrdata)")
    names, widths = _group_columns(path, header)

    # Rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, expected {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse as numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds NaN or an infinite value")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows of data, at least 3 are needed")
    data = np.array(rows)

    # Vectors
    columns = []
    first = 0
    for width in widths:
        if width == 2:
            columns.append(data[:, first] + 1j * data[:, first + 1])
        else:
            columns.append(data[:, first].copy())
        first += width

    if scale:
        steps = np.diff(columns[0])
        if np.any(steps <= 0):
            bad = int(np.argmax(steps <= 0))
            raise MeasureError(f"{path}: the scale '{names[0]}' does not increase strictly "
                               f"(row {bad + 2} of the data)")
    return Table(path, names, columns)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _group_columns(path, header):
    # A complex vector is written as two adjacent columns under one name.
    names, widths = [header[0]], [1]
    position = 1
    while position < len(header):
        name = header[position]
        width = 2 if position + 1 < len(header) and header[position + 1].lower() == name.lower() else 1
        names.append(name)
        widths.append(width)
        position += width
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasureError(f"{path}: vector '{name}' appears more than once in the header")
        seen.add(name.lower())
    return names, widths


def write_table(path, scale_name, scale, vectors):
    """Write vectors in the layout of ngspice wrdata, for tests and hand-made cases."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" ".join(f"{name:<24}" for name in names).rstrip()]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .16e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
