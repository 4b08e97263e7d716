"""Reader for ngspice wrdata files"""

from pathlib import Path

import numpy as np

from ._inputs import increasing


def read_wrdata(path, columns, drop_repeated=False):
    """Return (x, {name: y}) from a file written by `wrdata x y1 y2 ...`.

    `columns` names the vectors in the order given to wrdata (an int gives
    the names 0, 1, ...). Write the file without wr_singlescale and
    wr_vecnames. ngspice writes the scale before every vector, and a complex
    vector (ac) as its real and imaginary parts, so a file of n vectors has
    2n columns if real or 3n if complex. With drop_repeated, a row whose
    scale prints the same as the row before it is dropped: a transient can
    take two time points less than a femtosecond apart, which wrdata prints
    alike. A scale that falls still fails.
    """
    if path is None:
        raise ValueError("wrdata path is missing")
    if isinstance(columns, (int, np.integer)) and not isinstance(columns, bool):
        names = list(range(int(columns)))
    elif isinstance(columns, str):
        names = [columns]
    elif columns is None:
        raise ValueError("wrdata columns are missing")
    else:
        names = list(columns)
    if not names:
        raise ValueError("wrdata needs at least one column")
    if len(set(names)) != len(names):
        raise ValueError(f"wrdata column names repeat: {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    lines = path.read_text().splitlines()

    # parse every non-blank line as one row of numbers
    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns where earlier rows have {width}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")

    # tell real from complex by the width
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains NaN or infinite values")
    if width == 2 * len(names):
        stride = 2
    elif width == 3 * len(names):
        stride = 3
    else:
        raise ValueError(
            f"{path}: {width} columns do not fit {len(names)} vectors (expected "
            f"{2 * len(names)} real or {3 * len(names)} complex)")

    # check that every copy of the scale agrees
    x = data[:, 0]
    for index in range(1, len(names)):
        copy = data[:, index * stride]
        if not np.allclose(copy, x, rtol=1e-9, atol=0.0):
            raise ValueError(f"{path}: scale column before vector {names[index]!r} differs from the first")
    if drop_repeated:
        kept = np.concatenate([[True], np.diff(x) != 0])
        data, x = data[kept], x[kept]
    increasing(x, f"{path} scale")

    vectors = {}
    for index, name in enumerate(names):
        base = index * stride
        if stride == 2:
            vectors[name] = data[:, base + 1].copy()
        else:
            vectors[name] = data[:, base + 1] + 1j * data[:, base + 2]
    return x.copy(), vectors
