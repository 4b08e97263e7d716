"""Amplitude loop at the trim points and the sign-off corners"""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.comparator_offset import FIGURE, figures  # noqa: E402
from measure.paths import relative_paths, repository_path  # noqa: E402
from trim.trim_points import FINISHED, LOG, PROCESSES, REASON, SUPPLIES, TRIM_TEMP, run_folders, source  # noqa: E402

BENCH = "amplitude"
COMMAND = "make amplitude-loop"
CONFIG = ROOT / "signoff" / "haygm.toml"
# each figure the amplitude bench prints, with the decimals it prints it to
FIGURES = {"x_amp_mvpp": 1, "vc_v": 4, "vc_ripple_mv": 2, "f_osc_mhz": 4, "settle_us": 3, "overshoot_pct": 1,
           "ringing_pct": 1, "f_osc_open_mhz": 4, "x_amp_open_mvpp": 1, "ripple_fosc_pct": 3}
COLUMNS = {"x_amp_mvpp": "Swing at X (mVpp)", "settle_us": "Settling (us)", "overshoot_pct": "Overshoot (%)",
           "ringing_pct": "Ringing (%)", "vc_ripple_mv": "vc ripple (mV)", "ripple_fosc_pct": "f_osc shift (%)"}


def corner_conditions(config=CONFIG):
    """{corner: (process, vdd, temp)} from a sign-off configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    corners = list(data.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        corners += tomllib.loads((ROOT / name).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{repository_path(config)} and its includes define no [[corner]]")
    return {corner["name"]: (corner["process"], float(corner["vdd"]), float(corner["temp"])) for corner in corners}


def reads(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_run(folders):
    """The figures that a run printed and its status: finished, or the reason it failed."""
    if not folders:
        return {}, "no run folder"
    if len(folders) > 1:
        return {}, f"{len(folders)} run folders ({', '.join(folder.name for folder in folders)})"
    log = folders[0] / LOG
    if not log.is_file():
        return {}, f"no {LOG}"
    lines = log.read_text(errors="replace").splitlines()

    # a line that names a figure must read as a number
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() in FIGURES and not (FIGURE.match(line) and reads(value)):
            return {}, f"garbled figure line '{line.strip()}' in {LOG}"
    found = {name: values[-1] for name in FIGURES if (values := figures(log, name))}
    if len(found) == len(FIGURES):
        return found, FINISHED

    # take the bench's own message, else say what is missing and where the log stops
    reason = next((line.strip() for line in lines if REASON.search(line)), None)
    if reason is None:
        missing = [name for name in FIGURES if name not in found]
        last = next((line.strip() for line in reversed(lines) if line.strip()), None)
        said = "no figure" if not found else "no " + ", ".join(missing)
        reason = f"{said} printed; {LOG} ends with '{last}'" if last else f"{LOG} is empty"
    return found, relative_paths(reason)


def collect(trim_runs, corner_runs, config=CONFIG):
    """One row for each trim point, then one for each sign-off corner, with the figures and status of its run."""
    rows = []
    root = Path(trim_runs) / "spec" / BENCH
    print(f"amplitude_loop: reading the trim points under {repository_path(root)}", flush=True)
    folders = run_folders(root) if root.is_dir() else {}
    for process in PROCESSES:
        for vdd in SUPPLIES:
            found, status = read_run(folders.get((process, float(vdd), float(TRIM_TEMP)), []))
            rows.append({"process": process, "vdd": float(vdd), "temp": float(TRIM_TEMP), "figures": found,
                         "status": status})

    root = Path(corner_runs) / "spec" / BENCH
    print(f"amplitude_loop: reading the corners under {repository_path(root)}", flush=True)
    for name, (process, vdd, temp) in corner_conditions(config).items():
        found, status = read_run([root / name] if (root / name).is_dir() else [])
        rows.append({"process": process, "vdd": vdd, "temp": temp, "figures": found, "status": status})

    for row in rows:
        said = (f"{row['figures']['x_amp_mvpp']:.1f} mVpp, settled in {row['figures']['settle_us']:.3f} us"
                if row["status"] == FINISHED else row["status"])
        print(f"amplitude_loop: {where(row)}: {said}", flush=True)
    return rows


def where(row):
    return f"{row['process']}, {row['vdd']:g} V, {row['temp']:g} C"


def shown(row, name):
    value = row["figures"].get(name)
    return "-" if value is None else f"{value:.{FIGURES[name]}f}"


def extremes(rows, name):
    finished = [row for row in rows if row["status"] == FINISHED]
    return (min(finished, key=lambda row: row["figures"][name]), max(finished, key=lambda row: row["figures"][name]))


def summary(rows):
    finished = [row for row in rows if row["status"] == FINISHED]
    if not finished:
        return [f"None of the {len(rows)} runs finished, so the table gives no swing, settling time or "
                "frequency shift."]
    counted = "" if len(finished) == len(rows) else f" Only {len(finished)} of the {len(rows)} runs finished."
    (least_swing, most_swing), (least_settle, most_settle) = extremes(rows, "x_amp_mvpp"), extremes(rows, "settle_us")
    shift = max(finished, key=lambda row: abs(row["figures"]["ripple_fosc_pct"]))
    return [f"The swing at X lies between {shown(least_swing, 'x_amp_mvpp')} mVpp ({where(least_swing)}) and "
            f"{shown(most_swing, 'x_amp_mvpp')} mVpp ({where(most_swing)}), and the loop settles in "
            f"{shown(least_settle, 'settle_us')} us ({where(least_settle)}) to {shown(most_settle, 'settle_us')} us "
            f"({where(most_settle)}).{counted}",
            f"The ripple on vc moves the oscillation frequency by at most "
            f"{abs(shift['figures']['ripple_fosc_pct']):.3f}% ({where(shift)}) against the opened loop."]


def document(rows, trim_runs, corner_runs, commit, command=COMMAND):
    trim_root = repository_path(Path(trim_runs) / "spec" / BENCH)
    corner_root = repository_path(Path(corner_runs) / "spec" / BENCH)
    trim_count = len(PROCESSES) * len(SUPPLIES)
    lines = ["# Test-mode amplitude loop", "",
             f"measure/amplitude_loop.py generated this file from `{command}` on commit {commit}, the first "
             f"{trim_count} rows from the {LOG} of the amplitude bench's run folders under {trim_root} (trim points) "
             f"and the last {len(rows) - trim_count} from those under {corner_root} (sign-off corners).", "",
             "| Process | Supply (V) | Temperature (C) | " + " | ".join(COLUMNS.values()) + " | Status |",
             "|" + "---|" * (len(COLUMNS) + 4)]
    for row in rows:
        cells = [row["process"], f"{row['vdd']:g}", f"{row['temp']:g}"] + [shown(row, name) for name in COLUMNS]
        lines.append("| " + " | ".join(cells + [row["status"].replace("|", "/")]) + " |")
    for sentence in summary(rows):
        lines += ["", sentence]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_runs", help="the --out folder of the amplitude bench at the trim points")
    parser.add_argument("corner_runs", help="the --out folder of the amplitude bench at the sign-off corners")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "amplitude_loop.md"), help="the document to write")
    parser.add_argument("--config", default=str(CONFIG), help="the configuration that defines the corners")
    parser.add_argument("--command", default=COMMAND, help="the command that made the runs")
    arguments = parser.parse_args(argv)

    # write the document before judging the runs
    rows = collect(arguments.trim_runs, arguments.corner_runs, arguments.config)
    commit = source(("cells", "benches"))
    Path(arguments.doc).write_text(document(rows, arguments.trim_runs, arguments.corner_runs, commit,
                                            relative_paths(arguments.command)))
    print(f"amplitude_loop: wrote {repository_path(arguments.doc)}", flush=True)
    failed = [where(row) for row in rows if row["status"] != FINISHED]
    if failed:
        print(f"amplitude_loop: {len(failed)} of {len(rows)} runs failed: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
