"""Comparator offset against the least test-mode swing at X"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.paths import relative_paths, repository_path  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log, name):
    values = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(float(match.group(2)))
    return values


def failure_reason(log):
    """The first line of a run's log that says why it failed, or a plain note."""
    for line in log.read_text(errors="replace").splitlines():
        if "failed" in line or "rror" in line:
            return relative_paths(line.strip())
    return "no figure printed"


def collect(folder, bench, log_name, name):
    """Return {run: last value of the figure} and {run: reason} for the mismatch samples of one bench.

    A sample folder whose log is missing or holds no figure is a failed run, never a skipped one.
    """
    runs, failed = {}, {}
    root = folder / "spec" / bench
    for sample in sorted(path for path in root.glob("*_sample_*") if path.is_dir()):
        log = sample / log_name
        if not log.is_file():
            failed[sample.name] = f"no {log_name}"
            continue
        values = figures(log, name)
        if values:
            runs[sample.name] = values[-1]
        else:
            failed[sample.name] = failure_reason(log)
    if not runs:
        raise ValueError(f"no mismatch sample with '{name} = number' in {log_name} under {repository_path(root)}")
    return runs, failed


# the test-mode benches' notice that a stopped transient was run again at a finer step
# (benches/haygm_bench.py): group 1 is the step as printed, group 2 its value in ns
RERUN = re.compile(r"rerunning at (([0-9.]+)n)")


def reruns(folder):
    """{run: step} for the tm runs whose transient finished only after the rerun at a finer step."""
    found = {}
    for sample in sorted((folder / "spec" / "tm").glob("*_sample_*")):
        log = sample / "command.log"
        if log.is_file():
            match = RERUN.search(log.read_text(errors="replace"))
            if match:
                found[sample.name] = match.group(1)
    return found


def corner_of(run):
    return run.split("_")[0]


# half the 100 MHz bench clock's period, the time the latch has before its reset
LATCH_LIMIT_NS = 5.0


def latch_summary(settling):
    """The slowest latch settling from the least input, its run, and whether it is within half a period."""
    slowest = max(settling, key=settling.get)
    return slowest, settling[slowest], settling[slowest] <= LATCH_LIMIT_NS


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


def source_commit():
    """The commit whose cells and benches the runs came from, as far as the checkout tells."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "cells", "benches")
    return f"{commit} with local changes" if changed else commit


def budget(swings, rows, least_run):
    """The worst corner's row, the limit of half the least peak at X, and whether the worst meets it."""
    limit = swings[least_run] / 4
    worst = max(rows, key=lambda row: row["total"])
    return worst, limit, worst["total"] <= limit


def document(swings, offsets, rows, least_run, failed=None, commit="unknown", settling=None, rerun=None):
    failed = failed or {}
    settling = settling or {}
    rerun = rerun or {}
    least = swings[least_run]
    worst, limit, met = budget(swings, rows, least_run)
    verdict = "meets" if met else "misses"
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
        f"measure/comparator_offset.py wrote this file (`make comparator-offset`) from runs of the cells and "
        f"benches of commit {commit}.",
        "",
        f"`make comparator-offset` ran the tm bench and the comparator bench with mismatch at {corners} "
        f"(signoff sim, on the merged extraction of the drawn core). The tm bench gave a swing in {len(swings)} runs "
        f"and the comparator bench an offset in {len(offsets)} runs; {len(failed)} runs gave no figure. The comparator bench ramps the input difference slowly up and down, and "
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
        f"({worst['total']:.3f} mV against {limit:.2f} mV) over the runs that gave a figure.",
        "",
    ]
    if settling:
        slowest, slowest_ns, latch_met = latch_summary(settling)
        lines += [
            "## Latch settling from the least input",
            "",
            "X crosses the comparator's threshold at about 5 mV/ns in test mode, so in a count window of about "
            "200 crossings one clock edge is expected to find X within 0.1 mV of the threshold. The comparator "
            "bench holds its input 0.1 mV beyond each flip point of its own ramp (offset and hysteresis "
            "included) and times the evaluation from the clock edge until the latch outputs are half the "
            "supply apart (t_latch_ns, the slower of the two directions). The limit is half the clock period, "
            f"{LATCH_LIMIT_NS:g} ns, after which the reset starts.",
            "",
            "| Corner | Comparator runs | Slowest t_latch_ns | Run |",
            "|---|---|---|---|",
        ]
        for corner in sorted({corner_of(run) for run in settling}):
            runs = {run: value for run, value in settling.items() if corner_of(run) == corner}
            worst = max(runs, key=runs.get)
            lines.append(f"| {corner} | {len(runs)} | {runs[worst]:.3f} | {worst} |")
        verdict_latch = "within" if latch_met else "beyond"
        lines += [
            "",
            f"The slowest latch settles in {slowest_ns:.3f} ns ({slowest}), {verdict_latch} the {LATCH_LIMIT_NS:g} ns "
            "limit, over the runs that gave a figure.",
            "",
        ]
    lines += [
        "## Swing of every test-mode run",
        "",
        "| Run | x_amp_mvpp |",
        "|---|---|",
    ]
    lines += [f"| {run} | {swings[run]:.1f} |" for run in sorted(swings)]
    if rerun:
        lines += [
            "",
            "## Runs that needed the finer step",
            "",
            "These test-mode runs stopped with 'timestep too small' at the 0.5 ns step and finished only when the "
            "bench ran them again at the finer step. Their figures are kept above, and each is a listed miss.",
            "",
            "| Run | Step of the rerun |",
            "|---|---|",
        ]
        lines += [f"| tm {run} | {step} |" for run, step in sorted(rerun.items())]
    if failed:
        lines += [
            "",
            "## Runs that gave no figure",
            "",
            "These runs are failures, not skipped samples: the budget is not met while any of them stands, "
            "since their swing is unknown.",
            "",
            "| Run | Reason |",
            "|---|---|",
        ]
        lines += [f"| {run} | {reason.replace('|', '/')} |" for run, reason in sorted(failed.items())]
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder that holds the tm and comparator runs")
    parser.add_argument("output", type=Path, help="Markdown file to write")
    arguments = parser.parse_args()

    # read every run
    try:
        swings, failed_tm = collect(arguments.runs / "tm", "tm", "command.log", "x_amp_mvpp")
        offsets, failed_comparator = collect(arguments.runs / "comparator", "comparator", "run.log", "offset_mv")
        settling, failed_latch = collect(arguments.runs / "comparator", "comparator", "run.log", "t_latch_ns")
        rows, least_run = summary(swings, offsets)
    except ValueError as error:
        print(f"comparator_offset: {error}", file=sys.stderr)
        sys.exit(1)
    failed = {f"tm {run}": reason for run, reason in failed_tm.items()}
    failed.update({f"comparator {run}": reason for run, reason in failed_comparator.items()})
    failed.update({f"comparator {run} (t_latch_ns)": reason for run, reason in failed_latch.items()
                   if run not in failed_comparator})
    print(f"read {len(swings)} tm runs and {len(offsets)} comparator runs; {len(failed)} runs gave no figure")

    # write the result, failures included
    rerun = reruns(arguments.runs / "tm")
    arguments.output.write_text(document(swings, offsets, rows, least_run, failed, source_commit(), settling, rerun))
    for row in rows:
        print(f"{row['corner']}: offset mean {row['mean']:.3f} mV, sigma {row['sigma']:.3f} mV")
    print(f"least x_amp_mvpp {swings[least_run]:.1f} in {least_run}; wrote {repository_path(arguments.output)}")
    _, _, met = budget(swings, rows, least_run)
    slowest, slowest_ns, latch_met = latch_summary(settling)
    print(f"slowest latch settling from the least input {slowest_ns:.3f} ns in {slowest}")
    if rerun:
        print(f"comparator_offset: {len(rerun)} tm runs finished only at the finer step: {', '.join(sorted(rerun))}")
    if failed or not met or not latch_met or rerun:
        print("comparator_offset: the budget is not met (a miss or a run with no figure)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
