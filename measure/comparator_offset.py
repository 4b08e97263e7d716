"""Comparator offset against the least test-mode swing at X"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log, name):
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


def collect(folder, bench, log_name, name):
    """Return {run folder name: last value of the figure} for every mismatch sample of one bench."""
    runs = {}
    root = folder / "spec" / bench
    for log in sorted(root.glob(f"*_sample_*/{log_name}")):
        values = figures(log, name)
        if not values:
            raise ValueError(f"{log} holds no '{name} = number'")
        runs[log.parent.name] = values[-1]
    if not runs:
        raise ValueError(f"no mismatch sample with {log_name} under {root}")
    return runs


def corner_of(run):
    return run.split("_")[0]


def summary(swings, offsets):
    """Group the offsets by corner and find the least swing."""
    rows = []
    for corner in sorted({corner_of(run) for run in offsets}):
        values = [value for run, value in offsets.items() if corner_of(run) == corner]
        if len(values) < 2:
            raise ValueError(f"corner {corner}: {len(values)} comparator run, a sigma needs two or more")
        mean = statistics.mean(values)
        sigma = statistics.stdev(values)
        rows.append({"corner": corner, "runs": len(values), "mean": mean, "sigma": sigma,
                     "total": abs(mean) + 3 * sigma})
    least_run = min(swings, key=swings.get)
    return rows, least_run


def document(swings, offsets, rows, least_run):
    least = swings[least_run]
    limit = least / 4
    worst = max(rows, key=lambda row: row["total"])
    verdict = "meets" if worst["total"] <= limit else "misses"
    corners = ", ".join(row["corner"] for row in rows)
    lines = [
        "# Comparator offset against the test-mode swing",
        "",
        "The clocked comparator squares the oscillation at X in test mode, so its offset shifts every "
        "decision and with it the count. The offset is held to half the least peak of the swing at X. "
        "Because the tm bench reports the swing peak to peak (x_amp_mvpp), the peak is x_amp_mvpp / 2 "
        "and the limit is x_amp_mvpp / 4 of the least run.",
        "",
        "## How it was run",
        "",
        f"`make comparator-offset` ran the tm bench and the comparator bench with mismatch at {corners} "
        f"(signoff sim, schematic). The tm bench gave {len(swings)} runs and the comparator bench "
        f"{len(offsets)} runs. The comparator bench ramps the input difference slowly up and down, and "
        "its offset (offset_mv) is the mean of the two inputs at which the decision flips. "
        "The total offset of a corner is |mean| + 3 sigma over its samples.",
        "",
        "## Results",
        "",
        "| Corner | Comparator runs | Mean offset (mV) | Sigma (mV) | Total offset (mV) |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['runs']} | {row['mean']:.3f} | {row['sigma']:.3f} "
                     f"| {row['total']:.3f} |")
    lines += [
        "",
        "| Figure | Value | Bench and run |",
        "|---|---|---|",
        f"| least x_amp_mvpp | {least:.1f} mVpp | tm, {least_run} |",
        f"| half the least peak (x_amp_mvpp / 4) | {limit:.2f} mV | tm, {least_run} |",
        f"| worst total offset | {worst['total']:.3f} mV | comparator, {worst['corner']} |",
        "",
        f"The worst total offset {verdict} the limit of half the least peak at X "
        f"({worst['total']:.3f} mV against {limit:.2f} mV).",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder that holds the tm and comparator runs")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    arguments = parser.parse_args()

    # read every run
    try:
        swings = collect(arguments.runs / "tm", "tm", "command.log", "x_amp_mvpp")
        offsets = collect(arguments.runs / "comparator", "comparator", "run.log", "offset_mv")
        rows, least_run = summary(swings, offsets)
    except ValueError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"read {len(swings)} tm runs and {len(offsets)} comparator runs")

    # write the result
    arguments.output.write_text(document(swings, offsets, rows, least_run))
    for row in rows:
        print(f"{row['corner']}: offset mean {row['mean']:.3f} mV, sigma {row['sigma']:.3f} mV")
    print(f"least x_amp_mvpp {swings[least_run]:.1f} in {least_run}; wrote {arguments.output}")


if __name__ == "__main__":
    main()
