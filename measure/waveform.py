"""Reading ngspice wrdata files"""

import numpy as np


class MeasureError(Exception):
    """An input that a measurement cannot use."""


def _read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise MeasureError(f"{path}: is a folder, not a data file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None


def _parse_rows(path, lines, width):
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header has {width}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}: line {number} has '{bad}', which is not a number") from None
    return np.array(rows, dtype=float)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _columns(header, name):
    wanted = name.lower()
    return [index for index, label in enumerate(header) if label.lower() == wanted]


def read_wrdata(path, names, complex_data=False):
    """Return the named vectors of a wrdata file as a dict of arrays.

    The first column is the scale. With complex_data, every named vector but the
    scale must be a real and imaginary pair and comes back complex.
    """
    lines = _read_lines(path)

    # Drop the trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}: first line is blank, expected vector names")
    if all(_is_number(label) for label in header):
        raise MeasureError(f"{path}: first line holds numbers, expected vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    data = _parse_rows(path, lines[1:], len(header))

    # Reject NaN and infinity
    bad_rows = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad_rows.size:
        raise MeasureError(f"{path}: line {bad_rows[0] + 2} holds NaN or infinity")

    # Check the scale
    steps = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if steps.size:
        raise MeasureError(
            f"{path}: scale '{header[0]}' does not increase at line {steps[0] + 3}"
        )

    # Pick the named vectors
    vectors = {}
    for name in names:
        columns = _columns(header, name)
        if not columns:
            raise MeasureError(f"{path}: no vector '{name}' in the header ({' '.join(header)})")
        if columns == [0]:
            vectors[name] = data[:, 0].copy()
        elif complex_data:
            if len(columns) != 2 or columns[1] != columns[0] + 1:
                raise MeasureError(
                    f"{path}: vector '{name}' has {len(columns)} column(s), expected a real and imaginary pair"
                )
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            if len(columns) != 1:
                raise MeasureError(
                    f"{path}: vector '{name}' has {len(columns)} columns, expected one real column"
                )
            vectors[name] = data[:, columns[0]].copy()
    return vectors
