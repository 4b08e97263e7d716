#!/usr/bin/env python3
"""Trim law table generator"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
MID_CODE = 16
SUPPLIES = (1.08, 1.2, 1.32)
PROCESSES = ("tt", "ss", "ff")
TRIM_TEMP = 27.0
TRIM_POINTS = [(process, vdd, TRIM_TEMP) for process in PROCESSES for vdd in SUPPLIES]
END_POINTS = [(process, vdd, temp) for process in ("ss", "ff") for vdd in (1.08, 1.32) for temp in (-40.0, 105.0)]
SWEEP = Path(__file__).with_name("code_sweep_tt.txt")
POINTS = ROOT / "doc" / "trim_points.csv"
POINT_COLUMNS = ["process", "vdd", "temp", "count", "f_osc_mhz", "x_amp_mvpp", "y_amp_mvpp", "f3db_over_fosc",
                 "match_err_pct", "status"]


class Point(NamedTuple):
    process: str
    vdd: float
    temp: float
    ratio: float


class LeftOut(NamedTuple):
    process: str
    vdd: float
    temp: float
    status: str


class Fit(NamedTuple):
    k: float
    distance_pct: float
    points: int


class PointsError(ValueError):
    pass


# f-3dB in MHz at -40, 27 and 105 C with the code held from the 27 C trim, from the trim bench run on the
# extracted core with fingers merged as m copies and the next stage loaded (signoff sim signoff/haygm.toml trim
# --corner tt,ss,ff on the cells and benches of d30e28f; codes 15, 26 and 9 at tt, ss and ff, picked with k fitted
# over the trim points and the temperature ends and the earlier target, which picks the same codes).
HELD_CODE_F3DB_MHZ = {
    "tt": (9.7634, 10.113, 10.066),
    "ss": (10.034, 10.439, 10.056),
    "ff": (9.8958, 10.112, 9.9257),
}
SPEC_HZ = 10e6


def drift_centre(f3db_mhz=HELD_CODE_F3DB_MHZ):
    """Mean over corners of the middle of each corner's drift band, relative to its 27 C value."""
    centres = []
    for cold, room, hot in f3db_mhz.values():
        band = [0.0, cold / room - 1, hot / room - 1]
        centres.append((min(band) + max(band)) / 2)
    return sum(centres) / len(centres)


def target_hz(f3db_mhz=HELD_CODE_F3DB_MHZ):
    """The 27 C trim target that puts the mean drift band's middle on 10 MHz."""
    return SPEC_HZ / (1 + drift_centre(f3db_mhz))


def swept_law(path=SWEEP):
    """f-3dB per code from the code_sweep bench's lines 'code N f3db_mhz F'."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != "code" or fields[2] != "f3db_mhz":
            raise ValueError(f"{path}: unreadable line {line!r}")
        found[int(fields[1])] = float(fields[3])
    if sorted(found) != list(CODES):
        raise ValueError(f"{path}: expected codes 0 to 31, got {sorted(found)}")
    return [found[code] for code in CODES]


def _point_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise PointsError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PointsError(f"{where}: {name} {text!r} is not a finite number")
    return value


def _trim_supply(text, where):
    value = _point_number(text, "vdd", where)
    for vdd in SUPPLIES:
        if abs(value - vdd) < 1e-9:
            return vdd
    raise PointsError(f"{where}: vdd {text!r} is none of the trim supplies "
                      f"{', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V")


def read_points(path=POINTS):
    """The finished rows of the test-mode run at the trim points and the temperature ends, and the rest."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"trim points file {path} does not exist; the law table is fitted from the "
                          "test-mode run at the trim points and the temperature ends")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise PointsError(f"{path}: the first line must be a '#' comment naming the run")

    # check the header, then read one row a point
    header = None
    finished, left_out, seen = [], [], set()
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path}, line {number}"
        fields = [field.strip() for field in next(csv.reader([line]))]
        if header is None:
            if fields != POINT_COLUMNS:
                raise PointsError(f"{where}: expected the header '{','.join(POINT_COLUMNS)}', got {line!r}")
            header = fields
            continue
        if len(fields) != len(POINT_COLUMNS):
            raise PointsError(f"{where}: expected {len(POINT_COLUMNS)} fields, got {len(fields)}")
        row = dict(zip(POINT_COLUMNS, fields))
        if row["process"] not in PROCESSES:
            raise PointsError(f"{where}: process {row['process']!r} is none of {', '.join(PROCESSES)}")
        vdd = _trim_supply(row["vdd"], where)
        temp = _point_number(row["temp"], "temp", where)
        key = (row["process"], vdd, temp)
        if key not in TRIM_POINTS and key not in END_POINTS:
            raise PointsError(f"{where}: {key_name(key)} is neither a trim point nor a temperature end")
        if key in seen:
            raise PointsError(f"{where}: {key_name(key)} appears twice")
        seen.add(key)
        if not row["status"]:
            raise PointsError(f"{where}: the status is empty")

        # keep a finished point only when every figure reads
        if row["status"] != "finished":
            left_out.append(LeftOut(row["process"], vdd, temp, row["status"]))
            continue
        if not re.fullmatch(r"[0-9]+", row["count"]):
            raise PointsError(f"{where}: count {row['count']!r} is not a whole number")
        for name in ("f_osc_mhz", "x_amp_mvpp", "y_amp_mvpp", "match_err_pct"):
            _point_number(row[name], name, where)
        ratio = _point_number(row["f3db_over_fosc"], "f3db_over_fosc", where)
        if ratio <= 0:
            raise PointsError(f"{where}: f3db_over_fosc must be positive, got {row['f3db_over_fosc']!r}")
        finished.append(Point(row["process"], vdd, temp, ratio))

    # insist on every trim point and every end
    if header is None:
        raise PointsError(f"{path}: no header line '{','.join(POINT_COLUMNS)}'")
    missing = [key_name(key) for key in TRIM_POINTS + END_POINTS if key not in seen]
    if missing:
        raise PointsError(f"{path}: no row for {', '.join(missing)}")
    return finished, left_out


def fit_k(points):
    """Per trim supply, k as the middle of its points' least and greatest ratio, and their greatest distance."""
    fits = {}
    for vdd in SUPPLIES:
        ratios = [point.ratio for point in points if point.vdd == vdd]
        if not ratios:
            raise PointsError(f"no finished point at {vdd:g} V to fit k from")
        k = (min(ratios) + max(ratios)) / 2
        fits[vdd] = Fit(k, max(abs(ratio / k - 1) for ratio in ratios) * 100, len(ratios))
    return fits


def law_fit(points=POINTS):
    finished, left_out = read_points(points)

    # refuse a supply whose k would rest on the temperature ends alone
    for vdd in SUPPLIES:
        if not any(point.vdd == vdd and point.temp == TRIM_TEMP for point in finished):
            raise PointsError(f"{points}: no trim point at {vdd:g} V, {TRIM_TEMP:g} C finished, "
                              "so its k cannot be fitted")
    return fit_k(finished), left_out


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def key_name(key):
    process, vdd, temp = key
    return f"{process} at {vdd:g} V, {temp:g} C"


def point_name(point):
    return key_name((point.process, point.vdd, point.temp))


def table_text(points=POINTS, sweep=SWEEP):
    law = swept_law(sweep)
    fits, left_out = law_fit(points)
    lines = [
        f"# Generated by trim/make_law_table.py from {shown(sweep)}, the ac f-3dB of every code at tt, and",
        f"# from {shown(points)}, the table behind 'Test mode at the trim points and the temperature ends'.",
        "# Regenerate it with 'make law-table' instead of editing it.",
        "# k_V converts the implied oscillation frequency into f-3dB at supply V, and the trim procedure",
        "# interpolates k linearly between supplies. k_V is the middle of the least and the greatest f-3dB over",
        "# oscillation frequency at mid code among the finished rows at V. These are the trim points at 27 C",
        "# (tt, ss and ff) and, at 1.08 and 1.32 V, the temperature ends (ss and ff at -40 and 105 C).",
        "# greatest distance of a point from its k: "
        + ", ".join(f"{fit.distance_pct:.2f}% at {vdd:g} V" for vdd, fit in fits.items()),
    ]
    if left_out:
        lines.append("# left out of the fit, not finished: "
                     + ", ".join(f"{point_name(point)} ({point.status})" for point in left_out))
    lines += [f"k_{vdd:g},{fit.k:.6f}" for vdd, fit in fits.items()]
    lines += [
        "# target_mhz is the 27 C trim target: 10 MHz over one plus the mean middle of the drift band",
        "# from -40 to 105 C at a held code (trim bench at tt, ss and ff), so that the drift is centred on 10 MHz.",
        f"target_mhz,{target_hz() / 1e6:.6f}",
        "code,f_rel",
    ]
    for code in CODES:
        lines.append(f"{code},{law[code] / law[MID_CODE]:.6f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the trim law table.")
    parser.add_argument("--points", default=str(POINTS),
                        help="the test-mode table of the trim points and the temperature ends")
    parser.add_argument("--output", default=str(Path(__file__).with_name("law_table.csv")))
    arguments = parser.parse_args(argv)

    # fit k at each supply and report it
    try:
        fits, left_out = law_fit(arguments.points)
        for point in left_out:
            print(f"make_law_table: left out {point_name(point)}, not finished ({point.status})")
        for vdd, fit in fits.items():
            print(f"make_law_table: k at {vdd:g} V = {fit.k:.6f} from {fit.points} points, "
                  f"the farthest {fit.distance_pct:.2f}% from it")
        text = table_text(arguments.points)
    except (ValueError, OSError) as error:
        print(f"make_law_table: error: {error}", file=sys.stderr)
        return 1

    # write the table
    Path(arguments.output).write_text(text)
    print(f"make_law_table: wrote {len(fits)} k rows and {len(CODES)} codes to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
