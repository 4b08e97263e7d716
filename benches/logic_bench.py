"""Counter logic bench and reset test in Icarus"""

import math
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import ROOT, BenchError, bench_main  # noqa: E402

BENCH_DIR = ROOT / "benches" / "logic"
COUNTER = ROOT / "rtl" / "haygm_counter.sv"
DEFAULT_RUN = ROOT / "build" / "logic_run"

# clock, gate and synchroniser, as the counter and tb_logic.sv have them
PERIOD_PS = 10_000
FIRST_CLOCK_PS = 5_000
GUARD_PS = 1_000
OFF_GRID_PS = 3_300
LATENCY = 2
SETTLE = 300
GATE = 1000
COUNT_MAX = 1023

TM_RISE_PS = 10 * PERIOD_PS + OFF_GRID_PS
HORIZON_PS = 30_000_000
TARGETS = [60, 99, 100, 150, 200, 300, 400, 401, 600]
PRELOAD = 1000
PRELOAD_AGE = 800
ABORT_AGE = 500
ABORT_LOW = 100
MIN_EDGES = 40
RUN_TIMEOUT_S = 120

Case = namedtuple("Case", "name edges_ps expected tm_fall_ps tm_again_ps preload preload_cycle",
                  defaults=(0, 0, -1, -1))

SUMMARY = {"tb_logic": re.compile(r"^logic: (\d+) errors$", re.M),
           "tb_logic_reset": re.compile(r"^logic_reset: (\d+) unknown output bits$", re.M)}


def clock_edge(index):
    return FIRST_CLOCK_PS + index * PERIOD_PS


def first_edge_after(time_ps):
    """Index of the first clock edge later than time_ps."""
    index = max(0, (time_ps - FIRST_CLOCK_PS) // PERIOD_PS)
    while clock_edge(index) <= time_ps:
        index += 1
    return index


def clear_of_clock(edges_ps):
    """Move each edge that lies within GUARD_PS of a clock edge out to GUARD_PS, on its own side.

    The sampled level is then the same as for the edge where it was, and no sample is left to the
    simulator's order of events. An edge on the clock edge itself goes after it. Two edges that land
    on the same time are a pulse that no sample sees, so both are dropped.
    """
    moved = []
    for edge in edges_ps:
        offset = (edge - FIRST_CLOCK_PS) % PERIOD_PS
        if offset < GUARD_PS:
            edge += GUARD_PS - offset
        elif offset > PERIOD_PS - GUARD_PS:
            edge -= offset - (PERIOD_PS - GUARD_PS)
        if moved and edge == moved[-1]:
            moved.pop()
        else:
            moved.append(edge)
    return moved


def reference_count(edges_ps, tm_rise_ps, preload=-1, preload_cycle=-1):
    """The count at done for a count that starts when tm rises at tm_rise_ps.

    It counts the changes of cmp between consecutive samples SETTLE to SETTLE + GATE - 1 clock
    edges after tm's first high sample. A change reaches the count LATENCY edges after its sample,
    and a preload replaces the count after its clock edge.
    """
    start = first_edge_after(tm_rise_ps)
    first, last = start + SETTLE, start + SETTLE + GATE - 1
    count = 0
    index = 0
    level = 0
    previous = None
    for sample in range(first - 1, last + 1):
        while index < len(edges_ps) and edges_ps[index] < clock_edge(sample):
            level ^= 1
            index += 1
        if previous is not None and level != previous and count != COUNT_MAX:
            count += 1
        if sample + LATENCY == preload_cycle:
            count = preload
        previous = level
    return count


def relative_edges(edges_s, tm_rise_s):
    """Edge times after tm rises, in seconds from the rise."""
    times = [float(edge) - float(tm_rise_s) for edge in edges_s]
    if not all(math.isfinite(time) for time in times):
        raise BenchError("the model's edge list holds a time that is not finite")
    times = [time for time in times if time > 0]
    if len(times) < MIN_EDGES:
        raise BenchError(f"the model gave {len(times)} edges after tm rises, fewer than {MIN_EDGES}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the model's edge times are not in ascending order")
    return times


def scaled_edges(times_s, stretch, shift_ps=0):
    """Edge times in ps with time stretched, continued to HORIZON_PS and cleared of the clock.

    The list is continued by repeating the intervals of its second half, the steady oscillation,
    so that a compressed list still covers the gate and the hold.
    """
    edges = [TM_RISE_PS + round(time * 1e12 * stretch) + shift_ps for time in times_s]
    steady = [later - earlier for earlier, later in zip(edges[len(edges) // 2:], edges[len(edges) // 2 + 1:])]
    index = 0
    while edges[-1] < HORIZON_PS:
        edges.append(edges[-1] + steady[index % len(steady)])
        index += 1
    return clear_of_clock([edge for edge in edges if 0 < edge <= HORIZON_PS])


def tuned_edges(times_s, target, nominal):
    """Stretch the edge list until the reference count equals target exactly."""
    start = nominal / target
    for step in range(2000):
        for sign in (1, -1):
            stretch = start * (1 + sign * step * 1e-4)
            edges = scaled_edges(times_s, stretch)
            if reference_count(edges, TM_RISE_PS) == target:
                return edges
    raise BenchError(f"no stretch of the edge list gives a count of {target}")


def make_cases(edges_s, tm_rise_s):
    """Cases that span the trim's count range and beyond, and probe each end of the gate."""
    times = relative_edges(edges_s, tm_rise_s)
    base = scaled_edges(times, 1.0)
    nominal = reference_count(base, TM_RISE_PS)
    if nominal < 10:
        raise BenchError(f"the model's edges give a count of {nominal}, too few to scale")
    cases = [Case(f"count_{target}", tuned_edges(times, target, nominal), target) for target in TARGETS]

    # shift the base list to put an edge half a period inside or outside each end of the gate
    start = first_edge_after(TM_RISE_PS)
    ends = {"open": clock_edge(start + SETTLE - 1), "close": clock_edge(start + SETTLE + GATE - 1)}
    for name, side in [("gate_open_inside", 1), ("gate_open_outside", -1),
                       ("gate_close_inside", -1), ("gate_close_outside", 1)]:
        target = ends[name.split("_")[1]] + side * PERIOD_PS // 2
        nearest = min(base, key=lambda edge: abs(edge - target))
        edges = scaled_edges(times, 1.0, target - nearest)
        cases.append(Case(name, edges, reference_count(edges, TM_RISE_PS)))

    # load the count near full partway through the gate
    preload_cycle = start + LATENCY + PRELOAD_AGE
    cases.append(Case("saturate", base, reference_count(base, TM_RISE_PS, PRELOAD, preload_cycle),
                      preload=PRELOAD, preload_cycle=preload_cycle))

    # drop tm in mid-count, then raise it again for a fresh count
    fall = clock_edge(start + LATENCY + ABORT_AGE) + OFF_GRID_PS
    again = fall + ABORT_LOW * PERIOD_PS
    cases.append(Case("tm_drop_mid_count", base, reference_count(base, again),
                      tm_fall_ps=fall, tm_again_ps=again))
    return cases


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_tool(command, folder, what):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran past {RUN_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchError(f"{what} exited with code {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def compile_benches(folder, counter=COUNTER):
    """Compile both benches into folder and return the image of each."""
    iverilog = tool("iverilog")
    images = {}
    for top in SUMMARY:
        image = folder / f"{top}.vvp"
        print(f"logic: compiling {top}", flush=True)
        result = run_tool([iverilog, "-g2012", "-Wall", "-o", image, "-s", top,
                           BENCH_DIR / f"{top}.sv", counter], folder, f"iverilog for {top}")
        if result.stderr.strip():
            print(result.stderr.strip(), flush=True)
        images[top] = image
    return images


def summary(text, top):
    """The one figure that a bench's summary line gives."""
    found = SUMMARY[top].findall(text)
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} summary lines, so its result cannot be read")
    return int(found[0])


def simulate(image, arguments, folder, top):
    result = run_tool([tool("vvp"), "-n", image] + arguments, folder, f"vvp for {top} {' '.join(arguments)}")
    lines = [line for line in result.stdout.splitlines() if line.startswith(("logic:", "logic_reset:"))]
    print("\n".join(lines), flush=True)
    return result.stdout


def run_cases(image, cases, folder):
    errors = 0
    for case in cases:
        edge_file = f"{case.name}.edges"
        (folder / edge_file).write_text("".join(f"{edge}\n" for edge in case.edges_ps))
        arguments = [f"+case={case.name}", f"+edges={edge_file}", f"+tm_rise={TM_RISE_PS}",
                     f"+expected={case.expected}"]
        if case.tm_fall_ps:
            arguments += [f"+tm_fall={case.tm_fall_ps}", f"+tm_again={case.tm_again_ps}"]
        if case.preload_cycle >= 0:
            arguments += [f"+preload={case.preload}", f"+preload_cycle={case.preload_cycle}"]
        output = simulate(image, arguments, folder, "tb_logic")

        # read the case's verdict as well as its error count, so that a case cut short cannot pass
        verdict = re.compile(rf"^logic: case {re.escape(case.name)} expected {case.expected} (ok|FAIL)", re.M)
        if len(verdict.findall(output)) != 1:
            raise BenchError(f"tb_logic gave no verdict for case {case.name} expecting {case.expected}")
        errors += summary(output, "tb_logic")
    return errors


def run_reset(image, folder):
    unknown_outputs = 0
    for start in ("unknown", "toggling"):
        output = simulate(image, [f"+start={start}"], folder, "tb_logic_reset")
        unknown_outputs += summary(output, "tb_logic_reset")
    return unknown_outputs


def run_bench(edges_s, tm_rise_s, folder, counter=COUNTER):
    """Run every case and the reset test on one edge list, and return the figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tool("vvp")
    images = compile_benches(folder, counter)
    cases = make_cases(edges_s, tm_rise_s)
    print(f"logic: {len(cases)} cases, expected counts "
          + ", ".join(f"{case.name} {case.expected}" for case in cases), flush=True)
    errors = run_cases(images["tb_logic"], cases, folder)
    unknown_outputs = run_reset(images["tb_logic_reset"], folder)
    return {"errors": errors, "unknown_outputs": unknown_outputs, "cases": len(cases)}


def model_edges(folder):
    try:
        from model.haygm_model import test_mode_edges
    except ImportError as error:
        raise BenchError(f"the behavioural model's test_mode_edges cannot be imported: {error}") from None
    print("logic: running the model's test mode", flush=True)
    return test_mode_edges(folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_RUN).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tool("iverilog")
    tool("vvp")
    (folder / "model").mkdir(exist_ok=True)
    edges_s, tm_rise_s = model_edges(folder / "model")
    figures = run_bench(edges_s, tm_rise_s, folder)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    bench_main(main, "logic")
