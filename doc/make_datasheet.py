"""Datasheet plots and results table"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
TEMPS = [-40, 27, 105]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES = {-40: ":", 27: "-", 105: "--"}
SIZE = (5.0, 3.4)
DPI = 90


def need(path):
    if not path.is_file():
        raise SystemExit(f"make_datasheet: {path} is missing; run the sign-off first")
    return path


def figure_line(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not values:
        raise SystemExit(f"make_datasheet: no '{name} = number' in the log")
    return float(values[-1])


def finish(figure, axes, path, source):
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    print(f"make_datasheet: wrote {path}")


def response(plt, run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "trim" / corner
        code = int(figure_line(need(folder / "command.log").read_text(), "code"))
        for index, temp in enumerate(TEMPS):
            freq, data = measure.read_wrdata(need(folder / f"ac_trimmed_gain_{index}.txt"), ["vod"])
            _, gain = measure.response_db(freq, data["vod"])
            q = measure.f0_and_q(freq, data["vod"])[1]
            axes.semilogx(freq / 1e6, gain, color=COLOURS[corner],
                          linestyle=STYLES[temp], linewidth=1,
                          label=f"{corner} code {code}, {temp} C, Q {q:.3f}")
    axes.set_xlim(0.1, 100)
    axes.set_ylim(-30, 3)
    axes.axhline(-3, color="0.5", linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Trimmed response, code held from the 27 C trim", fontsize=9)
    axes.legend(fontsize=5, ncol=3, loc="lower left")
    finish(figure, axes, out / "response.png", source)


def noise(plt, run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / "spec" / "trim" / corner
        for index, temp in enumerate(TEMPS):
            freq, data = measure.read_wrdata(need(folder / f"ac_trimmed_noise_{index}.txt"), ["density"])
            axes.loglog(freq / 1e6, data["density"] * 1e9, color=COLOURS[corner], linestyle=STYLES[temp],
                        linewidth=1, label=f"{corner}, {temp} C")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/rtHz, differential)")
    axes.set_title("Output noise density at the trimmed code (.noise estimate)", fontsize=9)
    axes.legend(fontsize=5, ncol=3)
    finish(figure, axes, out / "noise.png", source)


def distortion(plt, run, out, source):
    rows = list(csv.DictReader(need(run / "spec" / "values.csv").open()))
    sweep = [line for line in need(ROOT / "doc" / "model_thd_sweep.csv").read_text().splitlines()
             if not line.startswith("#")]
    model = list(csv.DictReader(sweep))
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = [(float(entry["amplitude_mvpp"]), float(entry["thd_dbc"])) for entry in model
                  if entry["corner"] == corner and entry["thd_dbc"]]
        if not points:
            raise SystemExit(f"make_datasheet: the model's THD sweep has no {corner} points")
        axes.plot(*zip(*points), color=COLOURS[corner], linewidth=0.8, linestyle="--",
                  label=f"{corner}, model")
        for sample in range(1, 6):
            where = f"{corner} sample {sample}"
            found = {entry["row"]: float(entry["value"]) for entry in rows
                     if entry["where"] == where and entry["row"] in ("thd", "thd_400mvpp")}
            if len(found) != 2:
                raise SystemExit(f"make_datasheet: values.csv lacks the THD rows of {where}")
            axes.plot([200, 400], [found["thd"], found["thd_400mvpp"]], marker="o", markersize=3,
                      color=COLOURS[corner], linewidth=0, label=f"{corner}, transistors" if sample == 1 else None)
    axes.axhline(-40, color="0.3", linewidth=0.8, linestyle=":")
    axes.set_xlabel("amplitude (mVpp differential), 1 MHz")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD after trim: transistors, 5 mismatch samples a corner, and the model", fontsize=8)
    axes.legend(fontsize=5, ncol=2)
    finish(figure, axes, out / "thd.png", source + "; model: make model-spectra (doc/model_thd_sweep.csv)")


def test_mode(plt, run, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    folder = run / "spec" / "tm" / "tt"
    time, data = measure.read_wrdata(need(folder / "test_mode_x.txt"), ["vx", "done"])
    count = int(figure_line(need(folder / "command.log").read_text(), "count"))
    axes.plot(time * 1e6, data["vx"] * 1e3, linewidth=0.5, color="tab:blue", label="V(X), differential")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V(X) (mV)")
    done = time[np.argmax(data["done"] > data["done"].max() / 2)] * 1e6
    axes.axvspan(3.1, done, color="0.9", label="counter gate")
    axes.set_title(f"Test mode at tt, mid code: count {count}", fontsize=9)
    axes.legend(fontsize=6, loc="lower right")
    finish(figure, axes, out / "test_mode.png", source)


def trim_law(plt, out):
    table = need(ROOT / "trim" / "code_sweep_tt.txt")
    codes, f3db = [], []
    for line in table.read_text().splitlines():
        match = re.match(r"^code (\d+) f3db_mhz (\S+)$", line)
        if match:
            codes.append(int(match.group(1)))
            f3db.append(float(match.group(2)))
    if len(codes) != 32:
        raise SystemExit(f"make_datasheet: {table} holds {len(codes)} codes, not 32")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, f3db, marker="o", markersize=3, color="tab:blue")
    axes.set_xlabel("trim code")
    axes.set_ylabel("f-3dB at tt, 27 C (MHz)")
    axes.set_title("Trim law", fontsize=9)
    finish(figure, axes, out / "trim_law.png", "code_sweep bench at tt (make law-table), extracted core")


SOURCES = {
    "model_agreement": "model against transistors",
    "logic_bench": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow_violations": "OpenROAD flow",
    "slack_slow": "OpenROAD flow, OpenSTA",
    "slack_fast": "OpenROAD flow, OpenSTA",
    "dac_law_monotonic": "transistor block runs of the model bench",
}
TRANSISTORS = "transistors, extracted core"
BEGIN = "<!-- results table: written by doc/make_datasheet.py; do not edit by hand -->"
END = "<!-- end of results table -->"


def spec_rows():
    """Every [[spec]] row: the locked limits first, then the project's own."""
    rows = []
    for path in (ROOT / "signoff" / "haygm.limits.toml", ROOT / "signoff" / "haygm.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def margin(row, value):
    """Distance to the nearest limit, negative for a miss; None for a row with no limit."""
    candidates = [value - row["min"]] if "min" in row else []
    candidates += [row["max"] - value] if "max" in row else []
    return min(candidates) if candidates else None


def worst(row, found):
    """The (value, where) with the least margin, or the largest magnitude for a row with no limit."""
    if not found:
        return None
    if margin(row, found[0][0]) is None:
        return max(found, key=lambda item: abs(item[0]))
    return min(found, key=lambda item: margin(row, item[0]))


def results_table(rows, values, source):
    """One line a row: limit, worst figure with its place, margin to the nearest limit and source."""
    lines = [BEGIN, "", f"Source run: {source}.", "",
             "| Row | Limit | Worst | Where | Margin | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        bounds = [f"at least {row['min']}" if "min" in row else "", f"at most {row['max']}" if "max" in row else ""]
        limit = " ".join([", ".join(bound for bound in bounds if bound), unit]).strip() if any(bounds) else "reported"
        if row.get("stretch"):
            limit += " (stretch)"
        found = []
        for entry in values:
            if entry["row"] == name:
                try:
                    found.append((float(entry["value"]), entry["where"]))
                except ValueError:
                    raise SystemExit(f"make_datasheet: row {name} has the value {entry['value']!r}") from None
        picked = worst(row, found)
        if picked is None:
            lines.append(f"| {name} | {limit} | not measured | | | {SOURCES.get(name, TRANSISTORS)} |")
            continue
        value, where = picked
        left = margin(row, value)
        shown = f"{left:.4g} {unit}".strip() if left is not None else ""
        lines.append(f"| {name} | {limit} | {value:.4g} {unit} | {where} | {shown} | "
                     f"{SOURCES.get(name, TRANSISTORS)} |")
    return "\n".join(lines + ["", END])


def write_table(table, datasheet):
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"make_datasheet: {datasheet} has no results-table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(head + table + tail)
    print(f"make_datasheet: wrote the results table into {datasheet}")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet plots and table from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, for example build/signoff/haygm")
    parser.add_argument("--source", required=True, help="words naming the run, printed under each plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arguments.out.mkdir(parents=True, exist_ok=True)
    response(plt, arguments.run, arguments.out, arguments.source)
    noise(plt, arguments.run, arguments.out, arguments.source)
    distortion(plt, arguments.run, arguments.out, arguments.source)
    test_mode(plt, arguments.run, arguments.out, arguments.source)
    trim_law(plt, arguments.out)
    values = list(csv.DictReader(need(arguments.run / "spec" / "values.csv").open()))
    write_table(results_table(spec_rows(), values, arguments.source), arguments.datasheet)


if __name__ == "__main__":
    main()
