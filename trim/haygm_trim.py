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
SUPPLIES = (1.08, 1.2, 1.32)
DEFAULT_TABLE = Path(__file__).with_name("law_table.csv")

Law = namedtuple("Law", "k_per_supply target_hz f_rel")
Trim = namedtuple("Trim", "code bits f_implied_hz f_predicted_hz vdd k")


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


def k_row_name(vdd):
    return f"k_{vdd:g}"


def load_law(path=DEFAULT_TABLE):
    """Read k at each trim supply, the 27 C target and f_rel per code from the law table."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"law table {path} does not exist")
    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [row for row in rows if row and not row.startswith("#")]

    # read k at each supply and the target, then the code table header
    places = ("first", "second", "third", "fourth")
    header = len(SUPPLIES) + 1
    if len(rows) <= header:
        raise TrimError(f"{path}: expected rows {', '.join(k_row_name(vdd) for vdd in SUPPLIES)}, "
                        f"target_mhz and a code table")
    k_per_supply = tuple(_value_row(rows[index], k_row_name(vdd), places[index], path)
                         for index, vdd in enumerate(SUPPLIES))
    target_mhz = _value_row(rows[len(SUPPLIES)], "target_mhz", places[len(SUPPLIES)], path)
    if not 9.5 <= target_mhz <= 10.5:
        raise TrimError(f"{path}: target_mhz must lie within 5% of 10 MHz, got {target_mhz!r}")
    if [field.strip() for field in rows[header].split(",")] != ["code", "f_rel"]:
        raise TrimError(f"{path}: expected the header 'code,f_rel', got {rows[header]!r}")

    # read one row per code, in order
    f_rel = []
    for row in rows[header + 1:]:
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
    return Law(k_per_supply, target_mhz * 1e6, tuple(f_rel))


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


def parse_vdd(vdd):
    """Accept a supply in volts, as a number or its decimal text, from 1.08 to 1.32 V."""
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float, str)):
        raise TrimError(f"supply must be a number of volts, got {vdd!r}")
    try:
        value = float(vdd)
    except ValueError:
        raise TrimError(f"supply {vdd!r} is not a number of volts") from None
    if not math.isfinite(value):
        raise TrimError(f"supply {vdd!r} is not a number of volts")
    if not SUPPLIES[0] <= value <= SUPPLIES[-1]:
        raise TrimError(f"supply {value:g} V is outside {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V, "
                        f"where the law table holds no k")
    return value


def k_at(law, vdd):
    """k at a supply: the table's own value at a trim supply, linear between two of them."""
    vdd = parse_vdd(vdd)
    for supply, k in zip(SUPPLIES, law.k_per_supply):
        if vdd == supply:
            return k
    for low, high, k_low, k_high in zip(SUPPLIES, SUPPLIES[1:], law.k_per_supply, law.k_per_supply[1:]):
        if vdd < high:
            return k_low + (k_high - k_low) * (vdd - low) / (high - low)


def implied_f3db_hz(count, law, vdd):
    """The f-3dB that a count implies: k at the supply times the count's frequency."""
    return k_at(law, vdd) * count * HZ_PER_COUNT


def pick_code(count, law, vdd):
    count = parse_count(count)
    if not COUNT_MIN <= count <= COUNT_MAX:
        raise TrimError(
            f"count {count} is outside {COUNT_MIN} to {COUNT_MAX}, so the test-mode oscillation is broken")
    vdd = parse_vdd(vdd)
    k = k_at(law, vdd)

    # predict f-3dB at every code from the implied frequency at code 16
    f_implied = implied_f3db_hz(count, law, vdd)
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
    return Trim(code, bits, f_implied, predicted[code], vdd, k)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the haygm trim code from a test-mode count.")
    parser.add_argument("--count", required=True, help="counter value read after done")
    parser.add_argument("--vdd", required=True, help="supply in volts that the tester set for the count")
    parser.add_argument("--table", default=str(DEFAULT_TABLE),
                        help="law table (k at each trim supply, target and f_rel per code)")
    arguments = parser.parse_args(argv)

    try:
        law = load_law(arguments.table)
        trim = pick_code(arguments.count, law, arguments.vdd)
    except TrimError as error:
        print(f"haygm_trim: error: {error}", file=sys.stderr)
        return 1

    # print the pick and the pins
    print(f"count = {parse_count(arguments.count)}")
    print(f"vdd = {trim.vdd:g}")
    print(f"k = {trim.k:.6f}")
    print(f"f_implied_mhz = {trim.f_implied_hz / 1e6:.4f}")
    print(f"f_predicted_mhz = {trim.f_predicted_hz / 1e6:.4f}")
    print(f"code = {trim.code}")
    for bit, value in enumerate(trim.bits):
        print(f"t{bit} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
