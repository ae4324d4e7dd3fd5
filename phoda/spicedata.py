# ============================================================================
# spicedata.py          Reader for ngspice wrdata files
# ============================================================================

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file that cannot be read as written by ngspice."""


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _columns(path, header):
    """Map each vector name in the header to its column indices.

    A complex vector takes two adjacent columns under the same name (real,
    then imaginary), and a real vector takes one.
    """
    if all(_is_number(token) for token in header):
        raise WrdataError(f"{path}: no vector names, set wr_vecnames before wrdata")
    scale = header[0]
    if scale in header[1:]:
        raise WrdataError(f"{path}: scale '{scale}' repeated, set wr_singlescale before wrdata")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if scale == "time" and width == 2:
            raise WrdataError(f"{path}: '{name}' written twice in a transient file")
        if name.lower() in columns:
            raise WrdataError(f"{path}: '{name}' written more than once")
        columns[name.lower()] = list(range(index, index + width))
        index += width
    return scale, columns


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read vectors from a file written by ngspice's wrdata command.

    The file must be written with both options set, and by one wrdata
    command (appendwrite unset):

        set wr_singlescale
        set wr_vecnames
        wrdata FILE v(a) v(b) ...

    Under these options the first line names every column, the scale comes
    once in the first column, and a complex vector (AC) fills two columns,
    real and imaginary, under its repeated name. Each vector must be written
    once per file, because a real vector written twice in a row cannot be
    told from a complex one.

    Returns a dict of 1-D numpy arrays keyed by the given names (complex for
    a two-column vector, float otherwise), plus the scale under its own
    name, for example "frequency" or "time". Names are matched without
    regard to case. Raises OSError for a missing file and WrdataError for an
    empty or garbled file, a missing name, or a value that is not finite.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names asked for")
    if len({name.lower() for name in names}) != len(names):
        raise ValueError(f"vector names repeated: {names}")

    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise WrdataError(f"{path}: empty file")
    header, body = rows[0], rows[1:]
    scale, columns = _columns(path, header)
    if not body:
        raise WrdataError(f"{path}: no data rows")

    # numeric body
    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise WrdataError(f"{path}: line {number} has {len(row)} columns, header has {len(header)}")
    try:
        table = np.array(body, dtype=float)
    except ValueError as error:
        raise WrdataError(f"{path}: not a number ({error})") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise WrdataError(f"{path}: value not finite on line {row}")

    # scale
    data = {scale: table[:, 0]}
    steps = np.diff(table[:, 0])
    if scale == "frequency" and np.any(steps <= 0):
        raise WrdataError(f"{path}: frequency not increasing")
    if scale == "time" and np.any(steps < 0):
        raise WrdataError(f"{path}: time going backwards")

    # vectors
    for name in names:
        if name.lower() == scale.lower():
            data[name] = table[:, 0]
            continue
        found = columns.get(name.lower())
        if found is None:
            raise WrdataError(f"{path}: no vector '{name}' (file has {', '.join(header[1:])})")
        if len(found) == 2:
            data[name] = table[:, found[0]] + 1j * table[:, found[1]]
        else:
            data[name] = table[:, found[0]]
    return data
