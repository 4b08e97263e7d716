# Generates doc/crossings.md from the runs of make crossings
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "crossings"
sys.path.insert(0, str(ROOT / "crossings"))
sys.path.insert(0, str(ROOT))
from measure.paths import relative_paths  # noqa: E402
from run_crossings import BENCHES, crossings  # noqa: E402

BLOCKS = {
    "ota_dc": "haygm_ota",
    "bias_dac": "haygm_bias and haygm_trim_dac",
    "comparator": "haygm_comparator",
    "cmfb": "haygm_cmfb in the filter",
    "headroom": "the filter's common modes and saturation margins",
    "ac": "the whole filter",
    "startup": "bias start-up",
    "tm": "negative-gm pair, test switch, comparator and counter in test mode",
}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def rows():
    with open(ROOT / "signoff" / "haygm.limits.toml", "rb") as handle:
        return {row["figure"]: row for row in tomllib.load(handle)["spec"]}


def figures(crossing, bench):
    # Collect every value printed under a name, in the order printed
    # A deck's output is run.log and a command bench's is command.log. The
    # other logs beside them belong to a command's own decks.
    values = {}
    folder = BUILD / crossing / bench / "spec" / bench
    for log in sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "reported only"


def judges(row, crossing):
    if row.get("stretch"):
        return False
    return "corners" not in row or crossing["process"] in row["corners"]


def missed(row, value):
    return value < row.get("min", -float("inf")) or value > row.get("max", float("inf"))


def cell_text(row, crossing, values):
    texts = []
    for value in values:
        text = f"{value:.4g}"
        if row and judges(row, crossing) and missed(row, value):
            text += " (miss)"
        texts.append(text)
    return ", ".join(texts)


def reason(output):
    """The first line of a run's output that names a failure, else its last line, with paths from the root."""
    if not output.exists():
        return "not run"
    text = output.read_text().strip().splitlines()
    for line in text:
        if "failed" in line or "rror" in line or "exited with" in line:
            return relative_paths(line.strip())
    return relative_paths(text[-1].strip()) if text else "no output"


def main():
    corners = crossings()
    limits = rows()
    commit = (BUILD / "commit.txt").read_text().strip()
    processes = (BUILD / "processes.txt").read_text().strip()
    results = {(corner["name"], bench): figures(corner["name"], bench) for corner in corners for bench in BENCHES}

    lines = [
        "# Corner crossings",
        "",
        "The sign-off corners move process, supply, temperature and the passives together: tt at 1.2 V and 27 C, "
        "ss at 1.08 V and -40 C with the resistor, capacitor and HBT corners at wcs, and ff at 1.32 V and 105 C "
        "with them at bcs. Each crossing takes one of these settings of ss or ff to the other end of the "
        "specification's range and keeps the rest, but ff_low_supply_cold, which takes both the supply and the "
        "temperature of ff to the other end, the low end of the spread of f-3dB over the test-mode oscillation "
        "frequency. "
        "The shortest bench of every block runs once at each crossing, "
        "with no mismatch samples, on the merged extraction of the drawn haygm_ota and haygm_cmfb and the "
        "schematics of the other cells; ota_dc runs on the schematic, because it reads devices by name.",
        "",
        f"These figures come from the cells of commit {commit}.",
        "",
        "You can repeat the runs with `make crossings` (CROSSINGS_JOBS=N sets the simulations at a time, "
        f"{processes} in this run), which runs every bench with `signoff sim` at the corners "
        "of crossings/haygm_crossings.toml and writes this file. "
        "A figure that a row of the specification judges has the row's limit beside it, and a value outside "
        "that limit is marked (miss). A figure printed more than once lists its values in the order the bench "
        "printed them.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner['res']} | {corner['cap']} | {corner['hbt']} |")

    # List the misses
    lines += ["", "## Misses", ""]
    misses = []
    for corner in corners:
        for bench in BENCHES:
            for name, values in results[corner["name"], bench].items():
                row = limits.get(f"{bench}.{name}")
                if row and judges(row, corner):
                    for value in values:
                        if missed(row, value):
                            misses.append(f"| {corner['name']} | {bench} | {name} | {value:.4g} "
                                          f"| {row['name']} | {limit_text(row)} |")
    if misses:
        lines += ["| Crossing | Bench | Figure | Value | Row | Limit |", "|---|---|---|---|---|---|"] + misses
    else:
        lines.append("No judged figure is outside its row's limit.")

    # List runs that printed nothing
    empty = [(corner["name"], bench) for corner in corners for bench in BENCHES
             if not results[corner["name"], bench]]
    if empty:
        lines += ["", "## Runs without figures", "",
                  "These runs printed no figure. The first line of each run's output that says why is given "
                  "(its last line where none does).", "",
                  "| Crossing | Bench | Reason |", "|---|---|---|"]
        for name, bench in empty:
            lines.append(f"| {name} | {bench} | {reason(BUILD / name / f'{bench}.out').replace('|', '/')} |")

    # Tabulate every figure of every bench
    lines += ["", "## Figures"]
    names = [corner["name"] for corner in corners]
    for bench in BENCHES:
        lines += ["", f"### {bench} ({BLOCKS[bench]})", "",
                  "| Figure | Row | Limit | " + " | ".join(names) + " |",
                  "|---|---|---|" + "---|" * len(names)]
        figure_names = []
        for name in names:
            figure_names += [figure for figure in results[name, bench] if figure not in figure_names]
        for figure in figure_names:
            row = limits.get(f"{bench}.{figure}")
            row_text = row["name"] if row else ""
            if row and not any(judges(row, corner) for corner in corners):
                row_text += " (stretch)" if row.get("stretch") else f" ({', '.join(row['corners'])} only)"
            cells = [cell_text(row, corner, results[corner["name"], bench].get(figure, [])) for corner in corners]
            lines.append(f"| {figure} | {row_text} | {limit_text(row) if row else ''} | " + " | ".join(cells) + " |")

    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/crossings.md: {len(misses)} misses, {len(empty)} runs without figures")
    return 1 if empty else 0


if __name__ == "__main__":
    sys.exit(main())
