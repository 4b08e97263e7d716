"""haygm_counter through the stock OpenROAD flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RTL = ROOT / "rtl" / "haygm_counter.sv"
FLOW_FILES = ["config.mk", "haygm_counter.sdc", "make_tracks.tcl", "fastroute.tcl", "post_cts.tcl",
              "signoff_timing.tcl"]
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
RESULTS = "results/ihp-sg13g2/haygm_counter/base"
REPORTS = "reports/ihp-sg13g2/haygm_counter/base"
LOGS = "logs/ihp-sg13g2/haygm_counter/base"
STEP_TIMEOUT_S = 600
# slacks beyond this are OpenSTA's stand-in for 'no path'
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_tools():
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {flow_home} (set FLOW_HOME)")
    # the SDC sources the sign-off command's port budget helpers
    if not SIGNOFF_SDC.is_file():
        raise FlowError(f"{SIGNOFF_SDC} is missing, and the SDC sources it")
    return flow_home


def run_logged(command, work, log, label, env):
    """Run one command in the work folder, appending its output to log, and report its times."""
    wall = time.monotonic()
    cpu = cpu_seconds()
    print(f"flow: {label} ...", flush=True)
    with open(log, "a") as stream:
        stream.write(f"\n### {label}: {' '.join(command)}\n")
        stream.flush()
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=STEP_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{label} ran past {STEP_TIMEOUT_S} s") from None
    wall = time.monotonic() - wall
    cpu = cpu_seconds() - cpu
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-25:])
        raise FlowError(f"{label} exited with status {result.returncode}; the end of {log.name}:\n{tail}")
    print(f"flow: {label} done in {wall:.1f} s ({cpu:.1f} s CPU)", flush=True)


def make_command(flow_home, work, cores, target):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={work / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", target]


def library_files(flow_home, work, env, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    command = ["make", "-s"] + make_command(flow_home, work, 1, f"print-{variable}")[1:]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True, timeout=60)
    match = re.search(rf"^{variable}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match or not match.group(1).split():
        raise FlowError(f"the flow names no {variable}: {result.stderr.strip()}")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"{variable} names {path}, which does not exist")
    return files


def route_violations(work):
    """Return the detailed router's violation count, checked against its DRC report."""
    metrics = work / LOGS / "5_2_route.json"
    report = work / REPORTS / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            raise FlowError(f"the route step left no {path.name}")
    figures = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in figures:
        raise FlowError(f"{metrics.name} has no detailedroute__route__drc_errors")
    count = int(figures["detailedroute__route__drc_errors"])
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{metrics.name} counts {count} violations, but {report.name} lists {listed}")
    return count


def die_size(work):
    definition = (work / RESULTS / "6_final.def").read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", definition, re.MULTILINE)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", definition, re.MULTILINE)
    if not units or not area:
        raise FlowError("6_final.def has no UNITS or DIEAREA line")
    scale = int(units.group(1))
    left, bottom, right, top = (int(value) / scale for value in area.groups())
    return right - left, top - bottom


def signoff_timing(work, env, corner, libraries, log):
    """Time the routed netlist at one corner in OpenSTA and return its figures."""
    reports = work / "signoff"
    reports.mkdir(exist_ok=True)
    corner_env = dict(env, HAYGM_CORNER=corner, HAYGM_REPORTS=str(reports), HAYGM_LIBERTY=" ".join(libraries),
                      HAYGM_NETLIST=str(work / RESULTS / "6_final.v"), HAYGM_SPEF=str(work / RESULTS / "6_final.spef"),
                      HAYGM_SDC=str(work / "haygm_counter.sdc"))
    for name in ("6_final.v", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")
    run_logged(["sta", "-no_splash", "-exit", str(work / "signoff_timing.tcl")], work, log,
               f"sign-off timing at {corner}", corner_env)

    # read back this session's figures
    text = log.read_text(errors="replace").split(f"### sign-off timing at {corner}:")[-1]
    figures = {name: float(value) for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.MULTILINE)}
    for name in ("setup_ns", "hold_ns", "cells", "registers", "electrical"):
        if name not in figures:
            raise FlowError(f"the {corner} timing session printed no {name}")
    for name in ("setup_ns", "hold_ns"):
        if abs(figures[name]) > NO_PATH_NS:
            raise FlowError(f"no constrained {name[:-3]} path at {corner} (worst slack {figures[name]:g})")
    unchecked = (reports / f"check_setup_{corner}.rpt").read_text().strip()
    if unchecked:
        raise FlowError(f"check_setup at {corner} found unconstrained or unclocked points:\n{unchecked}")
    return figures


def keep_reports(work, folder):
    """Copy what the figures come from, and the logs, into the run folder."""
    kept = [(LOGS, "*", "logs"), (REPORTS, "*.rpt", "reports"), (REPORTS, "*.log", "reports"),
            (RESULTS, "6_final.*", "results"), ("signoff", "*", "signoff"), (".", "flow.log", ".")]
    for source, pattern, target in kept:
        for path in sorted((work / source).glob(pattern)):
            if path.is_file() and path.suffix not in (".odb", ".gds"):
                (folder / target).mkdir(parents=True, exist_ok=True)
                shutil.copy2(path, folder / target / path.name)


def run(folder):
    """Run the flow and the sign-off timing in a scratch folder and return the figures."""
    flow_home = check_tools()
    if not RTL.is_file():
        raise FlowError(f"no {RTL}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("logs", "reports", "results", "signoff"):
        shutil.rmtree(folder / name, ignore_errors=True)
    cores = min(2, os.cpu_count() or 1)
    wall = time.monotonic()
    cpu = cpu_seconds()

    # ORFS's makefiles break on a path with a space, so the run goes in a folder of its own under /tmp
    work = Path(tempfile.mkdtemp(prefix="haygm_flow_", dir="/tmp"))
    try:
        for name in FLOW_FILES:
            shutil.copy2(HERE / name, work / name)
        shutil.copy2(RTL, work / RTL.name)
        # Yosys's abc can hang on a long TMPDIR
        env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
        log = work / "flow.log"
        print(f"flow: running in {work} on {cores} cores", flush=True)

        for step in STEPS:
            run_logged(make_command(flow_home, work, cores, step), work, log, step, env)

        figures = {"route_violations": route_violations(work)}
        timing = {}
        for corner in CORNERS:
            timing[corner] = signoff_timing(work, env, corner, library_files(flow_home, work, env, corner), log)
        for corner in CORNERS:
            setup, hold = timing[corner]["setup_ns"], timing[corner]["hold_ns"]
            figures[f"slack_{corner}_ns"] = min(setup, hold)
            figures[f"setup_{corner}_ns"] = setup
            figures[f"hold_{corner}_ns"] = hold
        for corner in CORNERS:
            figures[f"electrical_violations_{corner}"] = int(timing[corner]["electrical"])
        figures["cells"] = int(timing["slow"]["cells"])
        figures["registers"] = int(timing["slow"]["registers"])
        width, height = die_size(work)
        figures["die_width_um"] = width
        figures["die_height_um"] = height
        figures["die_area_um2"] = width * height
    finally:
        keep_reports(work, folder)
        shutil.rmtree(work, ignore_errors=True)

    figures["flow_wall_s"] = round(time.monotonic() - wall, 1)
    figures["flow_cpu_s"] = round(cpu_seconds() - cpu, 1)
    return figures


def main(folder=None):
    folder = Path(folder or (sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow_run")).resolve()
    try:
        figures = run(folder)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
