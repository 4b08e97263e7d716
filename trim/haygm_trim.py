#!/usr/bin/env python3
"""haygm trim procedure"""

import argparse
import math
import operator
import re
import sys
from collections import namedtuple
from pathlib import Path

COUNT_MIN = 100
COUNT_MAX = 400
HZ_PER_COUNT = 50e3
MID_CODE = 16
CODE_COUNT = 32
DEFAULT_TABLE = Path(__file__).with_name("law_table.csv")

Law = namedtuple("Law", "k target_hz f_rel")
Trim = namedtuple("Trim", "code bits f_implied_hz f_predicted_hz")


class TrimError(ValueError):
    pass


def _number(text, what, source):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{source}: {what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TrimError(f"{source}: {what} must be positive and finite, got {text!r}")
    return value


def _value_row(row, name, place, source):
    """Read a 'name,<value>' row that must stand at the given place of the table."""
    fields = [field.strip() for field in row.split(",")]
    if len(fields) != 2 or fields[0] != name:
        raise TrimError(f"{source}: {place} row must be '{name},<value>', got {row!r}")
    return _number(fields[1], name, source)


def load_law(path=DEFAULT_TABLE):
    """Read k, the 27 C target and f_rel per code from the law table."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"law table {path} does not exist")
    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [row for row in rows if row and not row.startswith("#")]

    # read k and the target, then the code table header
    if len(rows) < 3:
        raise TrimError(f"{path}: expected a k row, a target_mhz row and a code table")
    k = _value_row(rows[0], "k", "first", path)
    target_mhz = _value_row(rows[1], "target_mhz", "second", path)
    if not 9.5 <= target_mhz <= 10.5:
        raise TrimError(f"{path}: target_mhz must lie within 5% of 10 MHz, got {target_mhz!r}")
    if [field.strip() for field in rows[2].split(",")] != ["code", "f_rel"]:
        raise TrimError(f"{path}: expected the header 'code,f_rel', got {rows[2]!r}")

    # read one row per code, in order
    f_rel = []
    for row in rows[3:]:
        fields = [field.strip() for field in row.split(",")]
        if len(fields) != 2 or fields[0] != str(len(f_rel)):
            raise TrimError(f"{path}: expected code {len(f_rel)}, got {row!r}")
        f_rel.append(_number(fields[1], f"f_rel of code {fields[0]}", path))
    if len(f_rel) != CODE_COUNT:
        raise TrimError(f"{path}: expected {CODE_COUNT} codes, got {len(f_rel)}")
    if any(later <= earlier for earlier, later in zip(f_rel, f_rel[1:])):
        raise TrimError(f"{path}: f_rel must rise with code")
    if abs(f_rel[MID_CODE] - 1.0) > 1e-6:
        raise TrimError(f"{path}: f_rel must be 1 at code {MID_CODE}, got {f_rel[MID_CODE]}")
    return Law(k, target_mhz * 1e6, tuple(f_rel))


def parse_count(count):
    """Accept an int or a string of decimal digits, nothing else."""
    if isinstance(count, bool):
        raise TrimError(f"count must be an integer, got {count!r}")
    if isinstance(count, int):
        return count
    if isinstance(count, str):
        text = count.strip()
        if not re.fullmatch(r"[0-9]+", text):
            raise TrimError(f"count must be a whole number, got {count!r}")
        return int(text)
    if hasattr(count, "__index__"):
        return operator.index(count)
    raise TrimError(f"count must be an integer, got {count!r}")


def pick_code(count, law):
    count = parse_count(count)
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise TrimError(
            f"count {count} is outside {COUNT_MIN} to {COUNT_MAX}, so the test-mode oscillation is broken")

    # predict f-3dB at every code from the implied frequency at code 16
    f_implied = law.k * count * HZ_PER_COUNT
    predicted = [f_implied * f / law.f_rel[MID_CODE] for f in law.f_rel]
    code = min(range(CODE_COUNT), key=lambda c: abs(predicted[c] - law.target_hz))

    # refuse a rail code that still misses by more than half its local step
    if code in (0, CODE_COUNT - 1):
        neighbour = 1 if code == 0 else CODE_COUNT - 2
        step = abs(predicted[code] - predicted[neighbour])
        miss = predicted[code] - law.target_hz
        if abs(miss) > step / 2:
            raise TrimError(
                f"count {count} needs a code beyond {code}: code {code} predicts "
                f"{predicted[code] / 1e6:.3f} MHz, {abs(miss) / 1e3:.0f} kHz from the "
                f"{law.target_hz / 1e6:.3f} MHz target with a step of {step / 1e3:.0f} kHz")

    bits = tuple((code >> bit) & 1 for bit in range(5))
    return Trim(code, bits, f_implied, predicted[code])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the haygm trim code from a test-mode count.")
    parser.add_argument("--count", required=True, help="counter value read after done")
    parser.add_argument("--table", default=str(DEFAULT_TABLE), help="law table (k and f_rel per code)")
    arguments = parser.parse_args(argv)

    try:
        law = load_law(arguments.table)
        trim = pick_code(arguments.count, law)
    except TrimError as error:
        print(f"haygm_trim: error: {error}", file=sys.stderr)
        return 1

    # print the pick and the pins
    print(f"count = {parse_count(arguments.count)}")
    print(f"f_implied_mhz = {trim.f_implied_hz / 1e6:.4f}")
    print(f"f_predicted_mhz = {trim.f_predicted_hz / 1e6:.4f}")
    print(f"code = {trim.code}")
    for bit, value in enumerate(trim.bits):
        print(f"t{bit} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
