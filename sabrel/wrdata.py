import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

# ngspice 45 wrdata with wr_vecnames and wr_singlescale:
#   " time            v(out)          v(in)          \n"
#   " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
# one header line, then rows; every line ends in a space and a newline.
# the scale is one real column. a complex vector takes two adjacent columns
# under the same name repeated (real, imaginary):
#   " frequency       v(out)          v(out)          vdb(out)       \n"
# real vectors in an ac plot (vdb, mag, let results) stay one column.
# with appendwrite each wrdata call appends its own header line and rows.

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _is_number(field):
    return _NUMBER.match(field) is not None


def _is_header(fields):
    return not any(_is_number(x) for x in fields)


def numbered_lines(path):
    """The non-blank lines of a whole wrdata file, split into fields, with their line numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line has no newline (truncated file)")
    return [(i + 1, line.split()) for i, line in enumerate(text.splitlines()) if line.strip()]


def _columns(header, where):
    # adjacent repeated name -> complex pair
    columns = []
    i = 0
    while i < len(header):
        name = header[i]
        if i + 1 < len(header) and header[i + 1] == name:
            columns.append((name, i, i + 1))
            i += 2
        else:
            columns.append((name, i, None))
            i += 1
    seen = set()
    for name, _, _ in columns:
        if name in seen:
            raise MeasureError(f"{where}: vector {name!r} appears twice in the header "
                               "(wr_singlescale not set?)")
        seen.add(name)
    if columns[0][2] is not None:
        raise MeasureError(f"{where}: scale {columns[0][0]!r} is written as a complex pair")
    return columns


def _block(rows, where, names):
    header_line, header = rows[0]
    data = rows[1:]
    columns = _columns(header, f"{where} line {header_line}")
    if len(data) < 2:
        raise MeasureError(f"{where}: {len(data)} data rows after the header on line "
                           f"{header_line}, need at least 2")
    width = len(header)
    values = np.empty((len(data), width))
    for r, (line, fields) in enumerate(data):
        if len(fields) != width:
            raise MeasureError(f"{where} line {line}: {len(fields)} fields, header has {width}")
        for c, field in enumerate(fields):
            if not _is_number(field):
                raise MeasureError(f"{where} line {line}: non-numeric field {field!r} "
                                   f"in column {header[c]!r}")
        values[r] = [float(x) for x in fields]
    vectors = {}
    for name, re_col, im_col in columns:
        if im_col is None:
            vectors[name] = values[:, re_col].copy()
        else:
            vectors[name] = values[:, re_col] + 1j * values[:, im_col]
    for name in names or []:
        if name not in vectors:
            raise MeasureError(f"{where}: vector {name!r} not found; "
                               f"present: {', '.join(vectors)}")
    return vectors


def _blocks(path):
    rows = numbered_lines(path)
    first_line, first = rows[0]
    if not _is_header(first):
        raise MeasureError(f"{path} line {first_line}: no header line of vector names "
                           "(wr_vecnames not set?)")
    starts = [i for i, (_, fields) in enumerate(rows) if _is_header(fields)]
    return [rows[a:b] for a, b in zip(starts, starts[1:] + [len(rows)])]


def read(path, names=None):
    """Vectors of one ngspice wrdata file, keyed by header name."""
    if isinstance(names, str):
        names = [names]
    blocks = _blocks(path)
    if len(blocks) > 1:
        line = blocks[1][0][0]
        raise MeasureError(f"{path} line {line}: a second header line "
                           "(appended file? use read_many)")
    return _block(blocks[0], str(path), names)


def read_many(path):
    """Blocks of an ngspice wrdata file written with appendwrite, in file order."""
    return [_block(rows, f"{path} block {k + 1}", None)
            for k, rows in enumerate(_blocks(path))]
