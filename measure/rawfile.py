"""Reader for ngspice ASCII raw files"""

import math
from pathlib import Path


def last_point(path):
    """{name: (type, value)} of every vector at the last point of a real ASCII raw file (`write` after
    `set filetype=ascii`)."""
    if path is None:
        raise ValueError("raw file path is missing")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"raw file {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()

    # read the header up to the variable list
    header = {}
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no 'Variables:' line")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: expected real data, got flags {header.get('Flags')!r}")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the variable or point count is missing or garbled") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: {count} variables and {points} points")

    # name each variable
    variables = []
    for offset, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(offset):
            raise ValueError(f"{path}: variable {offset} reads {line!r}")
        variables.append((fields[1], fields[2]))
    if len(variables) != count or lines[index + 1 + count].strip() != "Values:":
        raise ValueError(f"{path}: expected {count} variables and then 'Values:'")

    # take the values of the last point, each point led by its index
    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} values, got {len(words)} numbers")
    last = words[-(count + 1):]
    if last[0] != str(points - 1):
        raise ValueError(f"{path}: the last point is numbered {last[0]!r}, not {points - 1}")
    try:
        values = [float(word) for word in last[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value of the last point is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a value of the last point is not finite")
    return {name: (kind, value) for (name, kind), value in zip(variables, values)}
