#!/usr/bin/env python3
"""Trim of the model over the whole grid"""

import argparse
import csv
import json
import shlex
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches.haygm_bench import BenchError  # noqa: E402
from model import haygm_model  # noqa: E402
from model.records import (CODE_VARIABLE, CONFIG, CORNERS, RecordError, call_model_bench, collect,  # noqa: E402
                           cpu_seconds, figures, load_lines, parallel, source_commit, write_stopped)
from trim import haygm_trim  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TEMPS = (-40.0, 27.0, 105.0)
TRIM_TEMP = 27.0
MID_CODE = 16
DRAWS = 20
TARGET_MHZ = 10.0
LIMIT_PCT = 7.0

# Draw the cell factors m1 to m4 with the local G mismatch of one cell, the sigma of G/gm1
# over 20 samples of ota_dc at tt on the schematic.
CELL_SIGMA = 0.012
OTA_DC_SAMPLES = 20


class GridError(RuntimeError):
    pass


def deviation(nominal, sample, ranges=None):
    """A draw's change of every parameter from the nominal run: a factor, or an added amount for a
    parameter whose range admits both signs, and G's factor at every code."""
    ranges = ranges or haygm_model.ranges()
    rules = {}
    for name, value in nominal["params"].items():
        if name not in sample["params"]:
            raise GridError(f"the mismatch sample has no parameter {name}")
        drawn = sample["params"][name]
        if ranges[name][1] < 0:
            rules[name] = ("add", drawn - value)
        elif value == 0:
            raise GridError(f"parameter {name} is zero at the nominal run, so it has no relative change")
        else:
            rules[name] = ("scale", drawn / value)
    if len(sample["g_codes"]) != len(nominal["g_codes"]):
        raise GridError("the mismatch sample and the nominal run measured G at different codes")
    g_scale = [drawn / value for drawn, value in zip(sample["g_codes"], nominal["g_codes"])]
    return {"rules": rules, "g_scale": g_scale}


def drawn_params(record, draw, factors):
    """The parameters of one grid point with a draw's changes and cell factors applied."""
    params = dict(record["params"])
    if draw is not None:
        for name, (kind, amount) in draw["rules"].items():
            params[name] = params[name] + amount if kind == "add" else params[name] * amount
        params["g"] = record["params"]["g"] * draw["g_scale"][record["code"]]
    params.update(zip(haygm_model.CELL_FACTORS, (float(factor) for factor in factors)))
    return params


def worst_error(parts):
    """The part and temperature of the largest trimmed error in magnitude, ties to the first."""
    errors = {}
    for part in parts:
        for temp, error in part["errors"].items():
            if error is not None:
                errors[(part["process"], part["vdd"], part["draw"], temp)] = error
    if not errors:
        raise GridError("no part gave a trimmed f-3dB")
    return measure.worst(errors, "abs")


def cell_factors(seed, draws=DRAWS, sigma=CELL_SIGMA):
    """Factors of G1 to G4 for each draw, draw 0 being the nominal part."""
    rng = np.random.default_rng(seed)
    return [(1.0, 1.0, 1.0, 1.0)] + [tuple(1 + sigma * rng.standard_normal(4)) for _ in range(draws)]


def ota_dc_spread(out):
    """Sigma over the mean of G/gm1 and of G from ota_dc mismatch samples on the schematic, and the call."""
    shown_out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", CONFIG, "ota_dc", "--corner", "tt", "--samples", str(OTA_DC_SAMPLES),
               "--schematic", "--out", str(shown_out), "-j", "1"]
    shown = shlex.join(command)
    print(f"running {shown}", flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    call = (shown, time.monotonic() - start, result.returncode)
    Path(str(out) + ".log").write_text(result.stdout + result.stderr)
    ratios, gs = [], []
    for log in sorted((Path(out) / "spec" / "ota_dc").glob("tt_sample_*/run.log")):
        printed = figures(log.read_text(errors="replace"))
        if "g_ratio" in printed and "g_us" in printed:
            ratios.append(printed["g_ratio"])
            gs.append(printed["g_us"])
    if result.returncode != 0 or len(ratios) != OTA_DC_SAMPLES:
        return None, None, (f"ota_dc gave G/gm1 in {len(ratios)} of {OTA_DC_SAMPLES} samples "
                            f"(exit {result.returncode}); see {out}.log"), call
    return statistics.stdev(ratios) / statistics.mean(ratios), statistics.stdev(gs) / statistics.mean(gs), None, call


def count_part(folder, record, draw, factors, vdd, osdi):
    params = drawn_params(record, draw, factors)
    time_points, vx = haygm_model.test_mode(folder, params, complete=True, vdd=vdd, load=load_lines(record),
                                            osdi=osdi)
    count = haygm_model.window_count(time_points, vx, haygm_model.TM_RISE)
    swing = float(np.ptp(vx[time_points > time_points[-1] - 1e-6]))
    try:
        haygm_model.oscillation(time_points, vx, haygm_model.TM_RISE)
        weak = None
    except haygm_model.ModelError as error:
        weak = str(error)
    return count, swing * 1e3, weak


def ac_part(folder, record, draw, factors, vdd, osdi):
    params = drawn_params(record, draw, factors)
    response = haygm_model.ac_response(folder, params, complete=True, load=load_lines(record), vdd=vdd, osdi=osdi)
    return response["f3db_mhz"]


def supply_text(vdd):
    return f"{vdd:.2f} V"


def part_name(part):
    return f"{part['process']}, {supply_text(part['vdd'])}, draw {part['draw']}"


def run_grid(arguments):
    runs = Path(arguments.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    jobs = arguments.jobs
    failures = []

    # clear the part and code runs of an earlier call, which no later step must read
    for folder in (runs / "parts", runs / "blocks"):
        shutil.rmtree(folder, ignore_errors=True)
    calls = []
    code_calls = []
    law = haygm_trim.load_law()
    osdi = haygm_model.compile_model(runs / "osdi")

    # run the block runs at code 16 over the whole grid
    temps = ",".join(f"{temp:g}" for temp in TEMPS)
    status, wall, shown = call_model_bench(runs / "blocks_code16", CORNERS, jobs,
                                           at=["vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES), "temp=" + temps])
    calls.append((shown, wall, status))
    blocks = {}
    for run in collect(runs / "blocks_code16", MID_CODE).values():
        blocks[(run.corner, run.vdd, run.temp, MID_CODE)] = run

    # run the mismatch samples at tt and read each draw's changes
    status, wall, shown = call_model_bench(runs / "mismatch", ["tt"], jobs, samples=DRAWS, seed=arguments.seed)
    calls.append((shown, wall, status))
    samples = collect(runs / "mismatch", MID_CODE)
    nominal = samples.get("tt")
    drawn = sorted((run for run in samples.values() if run.sample is not None), key=lambda run: run.sample)
    if nominal is None or nominal.record is None:
        why = nominal.reason if nominal else "no run folder"
        raise GridError(f"the nominal run of the mismatch call gave no parameters ({why})")
    if len(drawn) != DRAWS:
        raise GridError(f"the mismatch call gave {len(drawn)} sample folders, not {DRAWS}")
    draws = [{"name": "nominal", "deviation": None, "reason": None}]
    for run in drawn:
        entry = {"name": run.name, "deviation": None, "reason": None}
        if run.record is None:
            entry["reason"] = f"block runs of {run.name} stopped: {run.reason}"
        else:
            entry["deviation"] = deviation(nominal.record, run.record)
        draws.append(entry)
    factors = cell_factors(arguments.seed)

    # measure the cells' local G spread again
    ratio_sigma, g_sigma, reason, call = ota_dc_spread(runs / "ota_dc")
    calls.append(call)
    if reason:
        failures.append(("ota_dc mismatch samples", "cell spread", reason))

    # run each part's test mode at code 16 and 27 C and pick its code
    parts = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            for index in range(len(draws)):
                parts.append({"process": process, "vdd": vdd, "draw": index, "factors": factors[index],
                              "count": None, "swing_mvpp": None, "weak": None, "code": None, "status": None,
                              "reason": None, "errors": {temp: None for temp in TEMPS}, "error_reasons": {}})
    tasks = []
    for number, part in enumerate(parts):
        draw = draws[part["draw"]]
        run = blocks.get((part["process"], part["vdd"], TRIM_TEMP, MID_CODE))
        if draw["reason"]:
            part["status"], part["reason"] = "stopped", draw["reason"]
        elif run is None or run.record is None:
            part["status"] = "stopped"
            part["reason"] = ("no parameters at code 16 and 27 C: "
                              + (run.reason if run else "no block run folder"))
        else:
            folder = runs / "parts" / f"{part['process']}_{part['vdd']:g}" / f"draw_{part['draw']}"
            tasks.append((number, count_part, (folder, run.record, draw["deviation"], part["factors"],
                                               part["vdd"], osdi)))
    print(f"counting {len(tasks)} parts in test mode", flush=True)
    for number, (result, reason) in parallel(jobs, tasks).items():
        part = parts[number]
        if reason:
            part["status"], part["reason"] = "stopped", f"test mode: {reason}"
            continue
        part["count"], part["swing_mvpp"], part["weak"] = result
        try:
            part["code"] = haygm_trim.pick_code(part["count"], law, part["vdd"]).code
            part["status"] = "trimmed"
        except haygm_trim.TrimError as error:
            part["status"], part["reason"] = "refused", str(error)

    # run draw 0 at code 16 and 27 C, for the model's own k
    tasks = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            run = blocks.get((process, vdd, TRIM_TEMP, MID_CODE))
            if run is not None and run.record is not None:
                folder = runs / "parts" / f"{process}_{vdd:g}" / "draw_0" / "ac_mid_code"
                tasks.append(((process, vdd), ac_part, (folder, run.record, None, factors[0], vdd, osdi)))
    mid_f3db = {}
    for (process, vdd), (value, reason) in parallel(jobs, tasks).items():
        if reason:
            failures.append((f"{process}, {supply_text(vdd)}, draw 0", "ac at code 16 and 27 C", reason))
        else:
            mid_f3db[(process, vdd)] = value

    # run the blocks again at every code that a part picked
    wanted = sorted({(part["process"], part["vdd"], part["code"]) for part in parts
                     if part["status"] == "trimmed" and part["code"] != MID_CODE})
    print(f"block runs at {len(wanted)} more process, supply and code points", flush=True)

    def block_call(process, vdd, code):
        out = runs / "blocks" / f"{process}_{vdd:g}_code{code}"
        status, wall, shown = call_model_bench(out, [process], 1, code=code, at=[f"vdd={vdd:g}", "temp=" + temps])
        return status, wall, shown, collect(out, code)

    tasks = [((process, vdd, code), block_call, (process, vdd, code)) for process, vdd, code in wanted]
    for (process, vdd, code), (result, reason) in sorted(parallel(jobs, tasks).items()):
        if reason:
            failures.append((f"{process}, {supply_text(vdd)}, code {code}", "block runs", reason))
            continue
        status, wall, shown, found = result
        code_calls.append((shown, wall, status))
        for run in found.values():
            blocks[(run.corner, run.vdd, run.temp, code)] = run

    # run each trimmed part's ac at its code, held at -40, 27 and 105 C
    tasks = []
    for number, part in enumerate(parts):
        if part["status"] != "trimmed":
            continue
        draw = draws[part["draw"]]
        for temp in TEMPS:
            run = blocks.get((part["process"], part["vdd"], temp, part["code"]))
            if run is None or run.record is None:
                part["error_reasons"][temp] = (f"no parameters at code {part['code']} and {temp:g} C: "
                                               + (run.reason if run else "no block run folder"))
                continue
            folder = (runs / "parts" / f"{part['process']}_{part['vdd']:g}" / f"draw_{part['draw']}"
                      / f"ac_{temp:g}")
            tasks.append(((number, temp), ac_part, (folder, run.record, draw["deviation"], part["factors"],
                                                    part["vdd"], osdi)))
    print(f"running {len(tasks)} ac runs at the trimmed codes", flush=True)
    for (number, temp), (result, reason) in parallel(jobs, tasks).items():
        part = parts[number]
        if reason:
            part["error_reasons"][temp] = f"ac: {reason}"
        else:
            part["errors"][temp] = (result / TARGET_MHZ - 1) * 100

    # list the failures
    for key, run in sorted(blocks.items(), key=lambda item: (CORNERS.index(item[0][0]),) + item[0][1:]):
        if run.reason:
            process, vdd, temp, code = key
            kept = "parameters kept" if run.record is not None else "no parameters"
            failures.append((f"{process}, {supply_text(vdd)}, {temp:g} C, code {code}", "model bench",
                             f"{run.reason} ({kept})"))
    for run in samples.values():
        if run.reason:
            failures.append((f"tt mismatch run {run.name}", "model bench",
                             f"{run.reason} ({'parameters kept' if run.record else 'no parameters'})"))
    for part in parts:
        if part["weak"]:
            failures.append((part_name(part), "test mode", part["weak"]))
        if part["status"] in ("refused", "stopped"):
            failures.append((part_name(part), "trim" if part["status"] == "refused" else "run", part["reason"]))
            continue
        for temp in TEMPS:
            error = part["errors"][temp]
            if error is None:
                failures.append((part_name(part), f"ac at {temp:g} C", part["error_reasons"][temp]))
            elif abs(error) > LIMIT_PCT:
                failures.append((part_name(part), f"ac at {temp:g} C",
                                 f"trimmed f-3dB error {error:+.2f}% beyond +/-{LIMIT_PCT:g}%"))
    return {"parts": parts, "draws": draws, "blocks": blocks, "samples": samples, "nominal": nominal,
            "failures": failures, "calls": calls, "code_calls": code_calls, "ratio_sigma": ratio_sigma,
            "g_sigma": g_sigma, "wanted": wanted, "mid_f3db": mid_f3db,
            "law_k": {vdd: haygm_trim.k_at(law, vdd) for vdd in SUPPLIES}}


def spread_rows(result):
    """Sigma over the draws of each parameter's change at tt, in percent or as an amount."""
    rows = []
    drawn = [draw["deviation"] for draw in result["draws"][1:] if draw["deviation"]]
    if len(drawn) < 2:
        return rows
    nominal = result["nominal"].record["params"]
    for name in nominal:
        kind = drawn[0]["rules"][name][0]
        amounts = [draw["rules"][name][1] for draw in drawn]
        if kind == "scale":
            sigma = statistics.stdev(amounts) * 100
            rows.append((name, "times (1 + relative change)", f"{sigma:.3f}%"))
        else:
            sigma = statistics.stdev(amounts)
            rows.append((name, "plus the change", f"{sigma:.4g} ({sigma / abs(nominal[name]) * 100:.1f}% of tt)"))
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def percent(value):
    return "" if value is None else f"{value:+.2f}"


def worst_text(parts):
    if not any(error is not None for part in parts for error in part["errors"].values()):
        return "none"
    (process, vdd, draw, temp), value = worst_error(parts)
    return f"{value:+.2f}% at {process}, {supply_text(vdd)}, {temp:g} C, draw {draw}"


def agreement(run):
    """Model against transistors in one block run, in percent, from its figures."""
    if run is None or "model_f3db_mhz" not in run.figures or "ac_f3db_mhz" not in run.figures:
        return None
    return (run.figures["model_f3db_mhz"] / run.figures["ac_f3db_mhz"] - 1) * 100


def write_document(path, result, arguments, command, cpu, wall):
    parts = result["parts"]
    picked = [part for part in parts if part["code"] is not None]
    steady = [part for part in parts if part["code"] is not None and not part["weak"]]
    weak = [part for part in parts if part["weak"]]
    commit = source_commit()
    lines = ["# Trim of the model over the grid", ""]
    lines += [f"The trim runs once at 27 C at each process and supply corner, and the part then keeps its code "
              f"from -40 to 105 C. The transistor benches show that only at tt, ss and ff at their own supply and "
              f"temperature. Here the Verilog-A model carries the trim over the whole grid of 3 process corners, "
              f"3 supplies and 3 temperatures, with {DRAWS} mismatch draws at each process and supply. A part is "
              f"one process, supply and draw. Its count is the number of sign changes of V(xp) - V(xn) in the "
              f"model's test mode at code 16 and 27 C, from 3 us to 13 us after tm rises. The trim procedure "
              f"(trim/haygm_trim.py with the committed law table) picks the code from that count, and the model's "
              f"ac at that code gives f-3dB at -40, 27 and 105 C. The error is f-3dB against {TARGET_MHZ:g} MHz, "
              f"and the limit is +/-{LIMIT_PCT:g}%.", ""]
    lines += ["A part is trimmed from its count even when its test mode fails the model's own oscillation test "
              "(at least 100 sign changes, 10 mVpp at X over the last microsecond and a swing that no longer "
              "decays). Such a part is listed as a failure, because a swing under 10 mVpp peaks below 5 mV, under "
              "the comparator's offset sigma of 6.5 mV at ss (document Comparator offset against the test-mode "
              "swing), so a tester need not read the count that the sign changes give.", ""]

    lines += ["## How it was run", ""]
    lines += [f"`{command}` on commit {commit} ran every step below, {cpu / 60:.1f} CPU-minutes and "
              f"{wall / 60:.1f} minutes of wall time with -j {arguments.jobs}, and left its runs in "
              f"{Path(arguments.runs).as_posix()}.", ""]
    lines += ["Every model parameter at a grid point comes from the model bench's block runs at that process, "
              "supply and temperature, on the merged extraction of the drawn core. The block runs are made at "
              "code 16 for the count, and again at each code that a part picked, so no parameter is scaled from "
              "another code. Y is loaded with the next stage's capacitance that the same block run read.", ""]
    code_calls = result["code_calls"]
    rows = [(f"{index + 1}", f"`{shown}`", f"{wall_time:.0f}", status)
            for index, (shown, wall_time, status) in enumerate(result["calls"])]
    if code_calls:
        stopped = sum(1 for _, _, status in code_calls if status != 0)
        rows.append((f"{len(rows) + 1}", f"`{CODE_VARIABLE}=C signoff sim {CONFIG} model --corner P --out "
                     f"{Path(arguments.runs).as_posix()}/blocks/P_V_codeC -j 1 --at vdd=V --at temp=-40,27,105`, "
                     f"{len(code_calls)} calls, {arguments.jobs} at a time, for the codes below",
                     f"{sum(wall_time for _, wall_time, _ in code_calls):.0f} in all",
                     f"{stopped} of {len(code_calls)} non-zero"))
    lines += table(["Step", "Command", "Wall (s)", "Exit"], rows)
    lines += [""]
    rows = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            codes = sorted({MID_CODE} | {code for point, supply, code in result["wanted"]
                                         if point == process and supply == vdd})
            rows.append((process, supply_text(vdd), ", ".join(str(code) for code in codes)))
    lines += table(["Process", "Supply", "Codes of the block runs"], rows)
    lines += [""]

    lines += ["## Mismatch draws", ""]
    lines += [f"Step 2 gives {DRAWS} transistor-mismatch draws of the whole parameter set at tt, 1.2 V, 27 C, "
              f"code 16 (runs tt_sample_N against the nominal run {result['nominal'].name} of the same call). "
              f"Draw N applies the change of its sample from that nominal run to the parameters at every grid "
              f"point. Every parameter is multiplied by one plus its relative change, except g3 and cx_tm, which "
              f"may take either sign and get the change added. G takes its relative change at the part's own code "
              f"from the sample's G at every code. Draw 0 is the nominal part.", ""]
    ota = (f"{result['ratio_sigma'] * 100:.2f}% for G/gm1 and {result['g_sigma'] * 100:.2f}% for G"
           if result["ratio_sigma"] is not None else "no figure")
    lines += [f"The four cells of a filter mismatch independently, and only their G matching sets Q, which one "
              f"shared g cannot show. Each draw therefore also scales G1 to G4 by its own factors m1 to m4, drawn "
              f"from a normal distribution with a sigma of {CELL_SIGMA * 100:g}% (numpy default_rng, seed "
              f"{arguments.seed}). That sigma is the cell's local G mismatch, taken as the sigma of G/gm1 over "
              f"{OTA_DC_SAMPLES} samples of the ota_dc bench on the schematic at tt. Step 3 ran that bench again "
              f"and read {ota}. G itself spreads more in that bench because its bias diodes mismatch too, and they "
              f"are the bench's, not the cell's. Note that the sample's g already holds the local mismatch of the "
              f"one cell of its block run, so the factors count that part twice.", ""]
    lines += table(["Parameter", "Draw N applies", "Sigma over the draws"], spread_rows(result)
                   + [("m1 to m4", "drawn factor", f"{CELL_SIGMA * 100:g}%")])
    lines += [""]

    lines += ["## Results", ""]
    lines += [f"{len(picked)} of {len(parts)} parts picked a code, and {len(weak)} of them from a test mode that "
              f"fails the oscillation test. The worst trimmed error over all parts is {worst_text(parts)}. Over "
              f"the parts whose test mode oscillates it is {worst_text(steady)}, and over the nominal parts "
              f"(draw 0) it is {worst_text([part for part in parts if part['draw'] == 0])}. "
              f"{len(result['failures'])} failures are listed below.", ""]
    law_k = [f"{k:.4f} at {supply_text(vdd)}" for vdd, k in result["law_k"].items()]
    law_k = ", ".join(law_k[:-1]) + " and " + law_k[-1]
    lines += [f"The model's own k is f-3dB at code 16 and 27 C over count times 50 kHz, for draw 0. The trim "
              f"procedure converts each part's count with the law table's k at the part's own supply, and the law "
              f"table holds k = {law_k}. A model k above the law table's k at its supply trims the part high.", ""]
    rows = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            group = [part for part in parts if part["process"] == process and part["vdd"] == vdd]
            first = group[0]
            codes = [part["code"] for part in group if part["code"] is not None]
            worst = []
            for temp in TEMPS:
                errors = {part["draw"]: part["errors"][temp] for part in group if part["errors"][temp] is not None}
                worst.append(percent(measure.worst(errors, "abs")[1]) if errors else "")
            mid = result["mid_f3db"].get((process, vdd))
            k = (f"{mid * 1e6 / (first['count'] * haygm_trim.HZ_PER_COUNT):.4f}"
                 if mid is not None and first["count"] else "")
            rows.append((process, supply_text(vdd), "" if first["count"] is None else first["count"],
                         first["code"] if first["code"] is not None else first["status"], k,
                         f"{result['law_k'][vdd]:.4f}",
                         f"{len(codes)} of {len(group)}", f"{min(codes)} to {max(codes)}" if codes else "",
                         f"{sum(1 for part in group if part['weak'])}", *worst))
    lines += table(["Process", "Supply", "Count, draw 0", "Code, draw 0", "k, draw 0", "Law table k",
                    "Parts with a code", "Codes", "Test modes failing", "Worst error at -40 C (%)", "at 27 C (%)",
                    "at 105 C (%)"], rows)
    lines += [""]

    lines += ["## Failures", ""]
    if result["failures"]:
        lines += ["Each row is a failure of the grid, not a skipped case. A model bench row is a block run that "
                  "exited non-zero. Its parameters are kept when the bench had written them before it stopped, "
                  "which it does before its own comparison runs. A trim row is the trim procedure's refusal.", ""]
        lines += table(["Where", "Step", "Reason"], [(where, step, reason.replace("|", "/"))
                                                      for where, step, reason in result["failures"]])
    else:
        lines += ["Every part trimmed within the limit, and every run finished."]
    lines += [""]

    lines += ["## Model against transistors", ""]
    lines += ["The block runs also run the model and the transistor filter's ac at their code (model bench, "
              "model_f3db_mhz and ac_f3db_mhz, extracted core). Where a bench stopped before it printed, both are "
              "read from the ac files it left. The first table gives the nominal part's trimmed error from the "
              "model of this page (loaded by capacitors, without the kit) and from the transistors at the same "
              "code. The second gives the model bench's own agreement (model over transistors, less one) at "
              "code 16 over the whole grid.", ""]
    rows = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            part = next(part for part in parts if part["process"] == process and part["vdd"] == vdd
                        and part["draw"] == 0)
            if part["code"] is None:
                continue
            for temp in TEMPS:
                run = result["blocks"].get((process, vdd, temp, part["code"]))
                transistor = run.figures.get("ac_f3db_mhz") if run else None
                rows.append((process, supply_text(vdd), f"{temp:g}", part["code"], percent(part["errors"][temp]),
                             percent(None if transistor is None else (transistor / TARGET_MHZ - 1) * 100)))
    lines += table(["Process", "Supply", "Temperature (C)", "Code", "Model (%)", "Transistors (%)"], rows)
    lines += [""]
    gaps = {(process, supply, temp): float(model) - float(transistor)
            for process, supply, temp, _, model, transistor in rows if model and transistor}
    if gaps:
        (process, supply, temp), gap = measure.worst(gaps, "abs")
        lines += [f"The model's trimmed error of the nominal part differs from the transistors' by at most "
                  f"{abs(gap):.2f} percentage points, at {process}, {supply}, {temp} C. Where they differ, the "
                  f"transistors decide.", ""]
    rows = []
    for process in CORNERS:
        for vdd in SUPPLIES:
            rows.append((process, supply_text(vdd),
                         *(percent(agreement(result["blocks"].get((process, vdd, temp, MID_CODE)))) for temp in TEMPS)))
    lines += table(["Process", "Supply", "Model against transistors at -40 C (%)", "at 27 C (%)", "at 105 C (%)"],
                   rows)
    lines += ["", "An empty cell is a run whose transistor ac stopped (see Failures).", ""]

    lines += ["## Every part", ""]
    lines += ["The X swing is V(xp) - V(xn) peak to peak over the last microsecond of the test-mode run.", ""]
    rows = []
    for part in parts:
        rows.append((part["process"], supply_text(part["vdd"]), part["draw"],
                     " ".join(f"{factor:.4f}" for factor in part["factors"]),
                     "" if part["count"] is None else part["count"],
                     "" if part["swing_mvpp"] is None else f"{part['swing_mvpp']:.2f}",
                     part["code"] if part["code"] is not None else part["status"],
                     *(percent(part["errors"][temp]) for temp in TEMPS),
                     percent(max((part["errors"][temp] for temp in TEMPS if part["errors"][temp] is not None),
                                 key=abs, default=None))))
    lines += table(["Process", "Supply", "Draw", "m1 m2 m3 m4", "Count", "X swing (mVpp)", "Code",
                    "Error at -40 C (%)", "at 27 C (%)", "at 105 C (%)", "Worst (%)"], rows)
    lines += [""]
    Path(path).write_text("\n".join(lines))


def write_records(runs, result):
    """The parts as CSV and the draw-0 codes of tt, ss and ff at their own supply, for the spectra."""
    with open(runs / "parts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["process", "vdd", "draw", "m1", "m2", "m3", "m4", "count", "code", "status",
                         *(f"error_pct_{temp:g}c" for temp in TEMPS), "reason"])
        for part in result["parts"]:
            writer.writerow([part["process"], part["vdd"], part["draw"], *(f"{f:.6f}" for f in part["factors"]),
                             part["count"], part["code"], part["status"],
                             *(part["errors"][temp] for temp in TEMPS), part["reason"] or ""])
    own_supply = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
    codes = {}
    for process, vdd in own_supply.items():
        part = next(part for part in result["parts"] if part["process"] == process and part["vdd"] == vdd
                    and part["draw"] == 0)
        codes[process] = {"vdd": vdd, "count": part["count"], "code": part["code"], "status": part["status"],
                          "reason": part["reason"]}
    (runs / "trim_codes.json").write_text(json.dumps(codes, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the haygm model over the whole grid with mismatch draws.")
    parser.add_argument("--jobs", type=int, default=4, help="cores to use")
    parser.add_argument("--seed", type=int, default=1, help="seed of the mismatch samples and cell factors")
    parser.add_argument("--runs", default="build/model_records/grid", help="folder for the runs")
    parser.add_argument("--doc", default="doc/model_grid_trim.md", help="document to write")
    parser.add_argument("--command", default="make model-grid", help="command named in the document")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    start = time.monotonic()
    try:
        result = run_grid(arguments)
    except (GridError, RecordError, BenchError, haygm_trim.TrimError, OSError) as error:
        print(f"grid_trim: error: {error}", file=sys.stderr)
        write_stopped(ROOT / arguments.doc, "Trim of the model over the grid", arguments.command, error)
        return 1
    write_records(Path(arguments.runs).resolve(), result)
    write_document(ROOT / arguments.doc, result, arguments, arguments.command, cpu_seconds(),
                   time.monotonic() - start)
    print(f"wrote {arguments.doc}: {len(result['failures'])} failures", flush=True)
    for where, step, reason in result["failures"]:
        print(f"failure: {where}: {step}: {reason}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
