"""Model bench runs for the model records"""

import concurrent.futures
import json
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

CONFIG = "signoff/haygm.toml"
BENCH = "model"
RECORD = "model_params.json"
CODE_VARIABLE = "HAYGM_MODEL_CODE"
CORNERS = ("tt", "ss", "ff")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
RUN_NAME = re.compile(r"^(tt|ss|ff)((?:_(?:temp|vdd)_-?[0-9]+(?:\.[0-9]+)?)*)(?:_sample_([0-9]+))?$")
SETTING = re.compile(r"_(temp|vdd)_(-?[0-9]+(?:\.[0-9]+)?)")

Run = namedtuple("Run", "name corner vdd temp sample record figures reason")


class RecordError(RuntimeError):
    pass


def run_name(name):
    """Corner, temperature, supply and sample of a run folder such as tt_temp_-40.0_vdd_1.08."""
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise RecordError(f"run folder {name!r} is not a corner with optional temp, vdd and sample")
    settings = {}
    for key, number in SETTING.findall(match.group(2)):
        if key in settings:
            raise RecordError(f"run folder {name!r} sets {key} twice")
        settings[key] = float(number)
    sample = int(match.group(3)) if match.group(3) else None
    return match.group(1), settings.get("vdd"), settings.get("temp"), sample


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def failure_reason(text):
    """The line of a bench log that says why it stopped, paths from the project's root, or a plain note."""
    found = "the bench printed no reason"
    for line in text.splitlines():
        if "bench failed" in line:
            found = line.split("bench failed:", 1)[1].strip()
            break
    else:
        for line in text.splitlines():
            if "rror" in line or "failed" in line:
                found = line.strip()
                break
    return found.replace(str(ROOT) + "/", "")


def read_record(path, corner, vdd, temp, code):
    """A model bench's parameter record, checked against the run it should come from."""
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: cannot read the record ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("params"), dict):
        raise RecordError(f"{path}: no parameter dict")
    for key in ("corner", "vdd", "temp", "code", "g_codes", "next_ff"):
        if key not in record:
            raise RecordError(f"{path}: no {key}")
    if record["corner"] != corner:
        raise RecordError(f"{path}: corner {record['corner']!r}, expected {corner}")
    for key, expected in (("vdd", vdd), ("temp", temp)):
        if expected is not None and not math.isclose(float(record[key]), expected, abs_tol=1e-9):
            raise RecordError(f"{path}: {key} {record[key]}, expected {expected:g}")
    if code is not None and record["code"] != code:
        raise RecordError(f"{path}: code {record['code']}, expected {code}")
    numbers = list(record["params"].values()) + list(record["g_codes"]) + [record["next_ff"]]
    if len(record["g_codes"]) != 32 or not all(
            isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
            for number in numbers):
        raise RecordError(f"{path}: parameters or g_codes are not 32 finite numbers")
    return record


def ac_files(folder):
    """f-3dB of the transistors and of the model from the ac files that a stopped bench left."""
    found = {}
    for name, path in (("ac_f3db_mhz", folder / "ac_gain_0.txt"),
                       ("model_f3db_mhz", folder / "model" / "model_ac_gain.txt")):
        if path.is_file():
            try:
                freq, data = measure.read_wrdata(path, ["vod"])
                found[name] = measure.f3db(freq, data["vod"]) / 1e6
            except ValueError:
                continue
    return found


def collect(out, code=None):
    """Every run folder of a model bench call: its record and figures, or why it has none."""
    root = Path(out) / "spec" / BENCH
    if not root.is_dir():
        raise RecordError(f"{root} does not exist, so the call ran no bench")
    runs = {}
    for folder in sorted(path for path in root.iterdir() if path.is_dir()):
        corner, vdd, temp, sample = run_name(folder.name)
        log = folder / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        printed = figures(text)
        stopped = "f3db_err_pct" not in printed
        if stopped:
            printed.update(ac_files(folder))
        reason = (failure_reason(text) if text else "no command.log") if stopped else None
        record = None
        if (folder / RECORD).is_file():
            record = read_record(folder / RECORD, corner, vdd, temp, code)
        elif not stopped:
            raise RecordError(f"{folder}: the bench finished but wrote no {RECORD}")
        runs[folder.name] = Run(folder.name, corner, vdd, temp, sample, record, printed, reason)
    if not runs:
        raise RecordError(f"no run folder under {root}")
    return runs


def call_model_bench(out, corners, jobs, code=None, at=(), samples=None, seed=None, log=None):
    """Run the model bench through signoff sim; return its exit status and wall time."""
    out = Path(out).resolve()
    shown_out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "--out", str(shown_out),
               "-j", str(jobs)]
    for setting in at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    environment = dict(os.environ)
    environment.pop(CODE_VARIABLE, None)
    if code is not None:
        environment[CODE_VARIABLE] = str(code)
    prefix = f"{CODE_VARIABLE}={code} " if code is not None else ""
    shown = prefix + shlex.join(command)
    print(f"running {shown}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    wall = time.monotonic() - start
    log = Path(log) if log else Path(str(out) + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"$ {shown}\n" + result.stdout + result.stderr)
    return result.returncode, wall, shown


def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def source_commit():
    """The commit of the checkout, marked when the model or its bench differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "model", "benches", "cells", "trim", "measure", "layout")
    return f"{commit} with local changes" if changed else commit


def load_lines(record):
    """Y loaded with the next stage's input, a side, as the block run read it across Y."""
    farads = 2 * float(record["next_ff"]) * 1e-15
    return [f"CLP outp 0 {farads:.5e}", f"CLN outn 0 {farads:.5e}"]


def parallel(jobs, tasks):
    """Run (key, function, arguments) tasks on a pool; return {key: (result, reason)}."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = (future.result(), None)
            except (RuntimeError, ValueError, OSError) as error:
                results[key] = (None, (str(error).splitlines() or [type(error).__name__])[0])
    return results


def write_stopped(path, title, command, error):
    """The document of a run that stopped before it had results, naming why."""
    lines = [f"# {title}", "", f"`{command}` on commit {source_commit()} stopped before it had results, so this "
             "page holds only the failure. Rerun the command once the cause below is removed.", "",
             "## Failures", ""]
    reason = str(error).replace("|", "/")
    lines += ["| Where | Step | Reason |", "|---|---|---|", f"| whole run | {command} | {reason} |", ""]
    Path(path).write_text("\n".join(lines))
