# ==============================================================================
# wrdata.py: reader for ngspice wrdata tables
# ==============================================================================
"""Read the text tables that ngspice 45 writes with ``wrdata``.

Benches set ``wr_singlescale`` and ``wr_vecnames`` (and ``option numdgt=10``)
before ``wrdata FILE VEC ...``. ngspice 45 then writes plain text:

* One header line holding the names. The scale comes first (``time``,
  ``frequency``) and then each vector under the name it was given in the
  wrdata command (``v(if_out)``, ``S_2_1``). Node names keep their case, so
  ``V(OUT)`` is written as ``v(OUT)``. An expression keeps its spaces
  (``v(in) - v(out)``).
* One row for each point of the scale, every value in ``% .Ne`` form with
  N = numdgt. Every field, header or data, is W characters wide (W = 18 at
  numdgt 10) and starts with a space or a minus sign. A name longer than W-1
  characters pushes the rest of the header right, with one space after it.
* A real vector takes one column. A complex vector takes two adjacent columns
  under the same name, the real part first and then the imaginary part.
* The scale takes one column even in an .ac, .sp or .noise plot, where ngspice
  holds it as complex. .noise spectra (``inoise_spectrum``) are real, in
  V/sqrt(Hz) unless ``sqrnoise`` is set.
* Without ``wr_singlescale`` the scale is repeated in front of every vector.
  The reader drops such repeats when they equal the first scale column.

The header is cut at the field width found in the first data row, which keeps
names with spaces whole, and a name that overruns its field ends at the next
space. Where that does not give one name for each data column (a file written
by hand, say), names are split at whitespace instead. A vector is looked up by
its exact name, then case-insensitively, then with or without a ``v( )``
around it.

Note that two real vectors written under one name in adjacent columns read as
one complex vector, because the file cannot tell them apart.
"""
import re
from pathlib import Path

import numpy as np

from meas import MeasureError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf|infinity)", re.IGNORECASE)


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
    """Pair adjacent columns of one name into complex vectors."""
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

    count = len(rows[0][1].split())
    fields = []
    for number, row in rows:
        row_fields = row.split()
        if len(row_fields) != count:
            raise MeasureError(f"{path}:{number}: {len(row_fields)} values where the first row has {count}")
        if not all(map(NUMBER.fullmatch, row_fields)):
            field = next(field for field in row_fields if not NUMBER.fullmatch(field))
            raise MeasureError(f"{path}:{number}: '{field}' is not a number")
        fields += row_fields
    values = np.array(fields, dtype=float).reshape(len(rows), count)
    finite = np.all(np.isfinite(values), axis=1)
    if not np.all(finite):
        number = rows[int(np.flatnonzero(~finite)[0])][0]
        raise MeasureError(f"{path}:{number}: value is not finite")

    names = _split_header(header, rows[0][1], count, path)
    columns = [values[:, column] for column in range(count)]
    return Table(path, names[0], columns[0], _group(names, columns, path))


def _is_number(field):
    return NUMBER.fullmatch(field) is not None


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(path, scale_name, scale, vectors, digits=10):
    """Write a table in the layout above, for test signals."""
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
