# Corner crossing runs
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/haygm_crossings.toml"
BUILD = ROOT / "build" / "crossings"

# Shortest bench of each block, test mode last because it runs longest
BENCHES = ["ota_dc", "bias_dac", "comparator", "cmfb", "headroom", "ac", "startup", "tm"]
DEFAULT_PROCESSES = 2

# Benches that read devices by name, which the extracted core renumbers
SCHEMATIC = {"ota_dc"}


def crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["corner"]


def simulate(crossing, bench):
    name = crossing["name"]
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)

    # Pin the temperature and the supply, since a row's own sweep of either would replace the crossing's
    # or add runs at other settings
    command = ["signoff", "sim", CONFIG, bench, "--corner", name, "--at", f"temp={crossing['temp']}",
               "--at", f"vdd={crossing['vdd']}",
               "--samples", "0", "-j", "1", "--out", f"build/crossings/{name}/{bench}"]
    if bench in SCHEMATIC:
        command.append("--schematic")
    started = time.time()
    with open(folder / f"{bench}.out", "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    (folder / f"{bench}.status").write_text(f"{status}\n")
    print(f"{name} {bench}: exit {status} after {time.time() - started:.0f} s", flush=True)
    return status


def processes():
    """Simulations at a time, from CROSSINGS_JOBS (make crossings CROSSINGS_JOBS=N), default 2."""
    text = os.environ.get("CROSSINGS_JOBS", "").strip() or str(DEFAULT_PROCESSES)
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"run_crossings: CROSSINGS_JOBS must be a whole number of 1 or more, got {text!r}")
    return int(text)


def main():
    jobs_at_once = processes()
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # Record the commit that the cells come from
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    (BUILD / "commit.txt").write_text(f"{commit}{' with local changes' if changed else ''}\n")

    jobs = [(crossing, bench) for bench in BENCHES for crossing in crossings()]
    print(f"running {len(jobs)} simulations, {jobs_at_once} at a time", flush=True)
    (BUILD / "processes.txt").write_text(f"{jobs_at_once}\n")
    with ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        statuses = list(pool.map(lambda job: simulate(*job), jobs))

    nonzero = sum(1 for status in statuses if status)
    print(f"{len(jobs)} simulations done, {nonzero} exited non-zero (a missed row does too)")


if __name__ == "__main__":
    sys.exit(main())
