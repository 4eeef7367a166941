# ==============================================================================
# wrdata.py: reader for ngspice wrdata tables
# ==============================================================================
import re
from pathlib import Path

import numpy as np

from meas import MeasureError


class Table:
    """The scale and vectors of one wrdata file."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = str(path)
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def names(self):
        return list(self.vectors)

    def check_scale(self, name):
        if self.scale_name.lower() != name:
            raise MeasureError(f"{self.path}: scale is {self.scale_name} where {name} was expected")

    def _find(self, name):
        if name in self.vectors:
            return name
        wanted = {name.lower(), _bare(name).lower()}
        for candidate in self.vectors:
            if candidate.lower() in wanted or _bare(candidate).lower() in wanted:
                return candidate
        found = ", ".join(self.vectors) or "none"
        raise MeasureError(f"{self.path}: no column {name} (columns: {found})")

    def vector(self, name):
        return self.vectors[self._find(name)]

    def real(self, name):
        values = self.vector(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex where a real vector was expected")
        return values

    def complex(self, name):
        values = self.vector(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is real where a complex vector was expected")
        return values


def _bare(name):
    match = re.fullmatch(r"\s*v\(([^()]*)\)\s*", name, flags=re.IGNORECASE)
    return match.group(1).strip() if match else name.strip()


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _field_starts(row):
    starts = []
    for match in re.finditer(r"\S+", row):
        start = match.start()
        starts.append(start if match.group().startswith("-") else start - 1)
    return starts


def _fields(header, width):
    """Names of a header laid out as ' ' + name padded to width - 1."""
    names, position = [], 0
    while header[position:].strip():
        if header[position] != " " or header[position + 1:position + 2] in ("", " "):
            return None
        end = position + width
        if end < len(header) and header[end] != " ":
            end = header.find(" ", end)
            end = len(header) if end < 0 else end
        names.append(header[position + 1:end].strip())
        position = end
    return names


def _split_header(header, row, count, path):
    """Names of the data columns, cut at the field width of the first data row.

    Cutting at the width keeps expression names with spaces whole
    (``v(in) - v(out)``). A hand-written file falls back to whitespace.
    """
    starts = _field_starts(row)
    width = starts[1] - starts[0] if count > 1 else len(header)
    if width > 1 and all(start == index * width for index, start in enumerate(starts)):
        names = _fields(header, width)
        if names and len(names) == count:
            return names

    names = header.split()
    if len(names) == count:
        return names
    raise MeasureError(f"{path}: header has {len(names)} names for {count} data columns "
                       "(write each vector under a name without spaces, e.g. with let)")


def _group(names, columns, path):
    """Pair adjacent columns of one name into complex vectors.

    Two real vectors written under one name in adjacent columns therefore
    read as one complex vector. A repeat of the scale, as written without
    wr_singlescale, is dropped.
    """
    vectors = {}
    index = 1
    while index < len(names):
        name = names[index]
        span = 1
        while index + span < len(names) and names[index + span] == name:
            span += 1

        if name == names[0]:
            if span != 1 or not np.array_equal(columns[index], columns[0]):
                raise MeasureError(f"{path}: column {name} repeats the scale name with other values")
        elif name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        elif span == 1:
            vectors[name] = columns[index]
        elif span == 2:
            vectors[name] = columns[index] + 1j * columns[index + 1]
        else:
            raise MeasureError(f"{path}: {span} adjacent columns are named {name}, so real and complex cannot be told apart")
        index += span
    return vectors


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Read one wrdata file into a Table, or raise MeasureError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header, rows = lines[0][1], lines[1:]
    if _is_number(header.split()[0]):
        raise MeasureError(f"{path}: first line holds numbers, not names (set wr_vecnames before wrdata)")
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    try:
        values = np.loadtxt([row for _, row in rows], ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(f"{path}:{_bad_row(rows)}") from None
    finite = np.all(np.isfinite(values), axis=1)
    if not np.all(finite):
        number = rows[int(np.flatnonzero(~finite)[0])][0]
        raise MeasureError(f"{path}:{number}: value is not finite")

    count = values.shape[1]
    names = _split_header(header, rows[0][1], count, path)
    columns = [values[:, column] for column in range(count)]
    return Table(path, names[0], columns[0], _group(names, columns, path))


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _bad_row(rows):
    """Line number and fault of the first row that loadtxt refused."""
    count = len(rows[0][1].split())
    for number, row in rows:
        fields = row.split()
        if len(fields) != count:
            return f"{number}: {len(fields)} values where the first row has {count}"
        for field in fields:
            if not _is_number(field):
                return f"{number}: '{field}' is not a number"
    return f"{rows[0][0]}: rows do not read as numbers"


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(path, scale_name, scale, vectors, digits=10):
    """Write a table as ngspice 45 does, for test signals."""
    width = digits + 8
    columns = [("", np.asarray(scale, dtype=float), scale_name)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            columns += [(name, values.real, name), (name, values.imag, name)]
        else:
            columns.append((name, values.astype(float), name))

    header = "".join(f" {title:<{width - 1}}" for _, _, title in columns)
    rows = []
    for index in range(len(columns[0][1])):
        rows.append("".join(f"{values[index]: .{digits}e} " for _, values, _ in columns))
    Path(path).write_text("\n".join([header, *rows]) + "\n")
