#!/usr/bin/env python3
"""Spectra of the model at tt, ss and ff"""

import argparse
import csv
import json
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
from model.records import (CODE_VARIABLE, CORNERS, RecordError, call_model_bench, collect,  # noqa: E402
                           cpu_seconds, load_lines, parallel, source_commit, write_stopped)

MID_CODE = 16
TONE_HZ = 1e6
HARMONICS = 10
TONE_PERIODS = 5
SWEEP_MVPP = tuple(range(50, 601, 25))
TABLE_MVPP = (200, 400)
TWO_TONE_HZ = (1.9e6, 2.1e6)
BASE_HZ = 100e3
BASE_PERIODS = 1
SETTLE_S = 3e-6
STEP_S = 0.5e-9
FLOOR_MVPP = 600

# transistors' thd bench, trimmed, sample 1 of each corner
TRANSISTOR_THD_200 = {"tt": -57.52, "ss": -52.53, "ff": -61.95}
TRANSISTOR_THD_400_WORST = ("ss", -47.57)


class SpectraError(RuntimeError):
    pass


def read_codes(path):
    """Codes of draw 0 from the grid trim at each corner's own supply: {corner: (code, note)}."""
    path = Path(path)
    if not path.is_file():
        return {corner: (MID_CODE, f"mid code, since {path.as_posix()} does not exist") for corner in CORNERS}
    try:
        entries = json.loads(path.read_text())
    except ValueError as error:
        raise SpectraError(f"{path}: not JSON ({error})") from None
    if not isinstance(entries, dict) or set(entries) != set(CORNERS):
        raise SpectraError(f"{path}: expected an entry for each of {', '.join(CORNERS)}")
    codes = {}
    for corner in CORNERS:
        entry = entries[corner]
        if not isinstance(entry, dict) or "code" not in entry or "status" not in entry or "count" not in entry:
            raise SpectraError(f"{path}: the {corner} entry needs code, count and status")
        code = entry["code"]
        if code is None:
            codes[corner] = (MID_CODE, f"mid code, since the grid trim gave no code ({entry['status']})")
            continue
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31:
            raise SpectraError(f"{path}: the {corner} code {code!r} is not a whole number from 0 to 31")
        codes[corner] = (code, f"trimmed code of the grid trim, draw 0 (count {entry['count']})")
    return codes


def tone_run(folder, record, tones, stop, osdi, params=None):
    params = dict(record["params"]) if params is None else params
    return haygm_model.tone_response(folder, tones, stop, STEP_S, params, complete=True, vdd=record["vdd"],
                                     load=load_lines(record), osdi=osdi)


def single_tone(folder, record, vpp, osdi, params=None):
    """Harmonics of a 1 MHz tone in dBc, THD and gain, from whole periods after settling."""
    time_points, vout, vin = tone_run(folder, record, [(vpp, TONE_HZ)], SETTLE_S + TONE_PERIODS / TONE_HZ,
                                      osdi, params)
    result = measure.thd_dbc(time_points, vout, TONE_HZ, TONE_PERIODS, HARMONICS)
    if len(result.amplitudes) != HARMONICS:
        raise SpectraError(f"{folder}: {len(result.amplitudes)} harmonics resolved, not {HARMONICS}")
    levels = [20 * np.log10(amplitude / result.fundamental) if amplitude > 0 else -np.inf
              for amplitude in result.amplitudes[1:]]
    gain = measure.gain_db(time_points, vin, vout, TONE_HZ, TONE_PERIODS)
    return {"thd_dbc": result.thd_dbc, "harmonics_dbc": levels, "gain_db": gain}


def two_tone(folder, record, vpp, osdi, params=None):
    """IM3 of two equal tones whose sum swings vpp, against the mean tone."""
    tones = [(vpp / 2, frequency) for frequency in TWO_TONE_HZ]
    time_points, vout, _ = tone_run(folder, record, tones, SETTLE_S + BASE_PERIODS / BASE_HZ, osdi, params)
    result = measure.intermodulation(time_points, vout, *TWO_TONE_HZ, BASE_HZ, BASE_PERIODS,
                                     samples_per_period=1024)
    return {"im3_dbc": result.im3_dbc, "tones_mvpp": 2e3 * (result.tone_low + result.tone_high) / 2}


def run_spectra(arguments):
    runs = Path(arguments.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    failures = []
    calls = []
    codes = read_codes(Path(arguments.grid) / "trim_codes.json")
    osdi = haygm_model.compile_model(runs / "osdi")

    # run the block runs of each corner at its code, one call a code
    records = {}
    groups = {code: [corner for corner in CORNERS if codes[corner][0] == code]
              for code in sorted({code for code, _ in codes.values()})}
    pool = min(len(groups), arguments.jobs)

    def block_call(code):
        out = runs / f"blocks_code{code}"
        cores = max(1, min(arguments.jobs // pool, len(groups[code])))
        status, wall, shown = call_model_bench(out, groups[code], cores, code=code)
        return status, wall, shown, collect(out, code)

    for code, (result, reason) in sorted(parallel(pool, [(code, block_call, (code,)) for code in groups]).items()):
        if reason:
            failures.append((", ".join(groups[code]) + f", code {code}", "block runs", reason))
            continue
        status, wall, shown, found = result
        calls.append((shown, wall, status))
        for run in found.values():
            if run.reason:
                kept = "parameters kept" if run.record is not None else "no parameters"
                failures.append((f"{run.corner}, code {code}", "model bench", f"{run.reason} ({kept})"))
            if run.record is not None:
                records[run.corner] = run.record
    for corner in CORNERS:
        if corner not in records:
            failures.append((corner, "parameters", "no parameter record from the block runs"))

    # run every tone
    tasks = []
    for corner, record in records.items():
        for vpp in SWEEP_MVPP:
            folder = runs / corner / f"tone_{vpp}"
            tasks.append(((corner, "tone", vpp), single_tone, (folder, record, vpp / 1e3, osdi)))
        for vpp in TABLE_MVPP:
            folder = runs / corner / f"two_tone_{vpp}"
            tasks.append(((corner, "two", vpp), two_tone, (folder, record, vpp / 1e3, osdi)))
    if "tt" in records:
        flat = dict(records["tt"]["params"], g3=0.0)
        tasks.append((("tt", "floor", FLOOR_MVPP), single_tone,
                      (runs / "tt" / "floor_tone", records["tt"], FLOOR_MVPP / 1e3, osdi, flat)))
        tasks.append((("tt", "floor_two", TABLE_MVPP[-1]), two_tone,
                      (runs / "tt" / "floor_two_tone", records["tt"], TABLE_MVPP[-1] / 1e3, osdi, flat)))
    print(f"running {len(tasks)} tone runs", flush=True)
    results = parallel(arguments.jobs, tasks)
    for (corner, kind, vpp), (_, reason) in sorted(results.items(), key=lambda item: str(item[0])):
        if reason:
            failures.append((f"{corner}, {vpp} mVpp", kind.replace("_", " "), reason))
    return {"codes": codes, "records": records, "results": results, "failures": failures, "calls": calls}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def level(value):
    return "" if value is None else ("below -200" if value < -200 else f"{value:.1f}")


def figure(results, key, name):
    result, reason = results.get(key, (None, "not run"))
    return (result[name] if result else None), reason


def write_document(path, spectra, arguments, cpu, wall):
    codes, records, results = spectra["codes"], spectra["records"], spectra["results"]
    commit = source_commit()
    made = f"Made by `{arguments.command}` (model/spectra.py) on commit {commit}."
    lines = ["# Spectra of the model", ""]
    lines += ["The model's distortion comes from the cubic term g3 of its four transconductors, which the model "
              "bench reads from a dc sweep of one haygm_ota over +/-150 mV. The model is symmetric, so it makes no "
              "even harmonics, and it holds no other nonlinearity: output conductance, node capacitance and the "
              "CMFB are linear in it. These spectra therefore show what the cells' own compression gives, and "
              "the gap to the transistors is what the model leaves out.", ""]

    lines += ["## How it was run", ""]
    lines += [f"`{arguments.command}` ran {cpu / 60:.1f} CPU-minutes and {wall:.0f} s of wall time with "
              f"-j {arguments.jobs} on commit {commit}. The model bench's block runs gave every parameter at each "
              f"corner's own supply and temperature (tt 1.2 V and 27 C, ss 1.08 V and -40 C, ff 1.32 V and "
              f"105 C, on the merged extraction of the drawn core), at the code in the table below, which "
              f"{CODE_VARIABLE} passed to the bench. Y is loaded with the next stage's capacitance from the same "
              f"block run, and the input comes through 1 kOhm a side at 0.85 V common mode, as in the thd bench.",
              ""]
    rows = []
    for corner in CORNERS:
        code, note = codes[corner]
        record = records.get(corner)
        rows.append((corner, f"{record['vdd']:g}" if record else "", f"{record['temp']:g}" if record else "",
                     code, note, f"{record['params']['g'] * 1e6:.2f}" if record else "",
                     f"{record['params']['g3']:.3e}" if record else ""))
    lines += table(["Corner", "Supply (V)", "Temperature (C)", "Code", "Source of the code", "g (uS)",
                    "g3 (A/V^3)"], rows)
    lines += [""]
    lines += table(["Block runs", "Wall (s)", "Exit"], [(f"`{shown}`", f"{wall_time:.0f}", status)
                                                      for shown, wall_time, status in spectra["calls"]])
    lines += ["", f"Every tone starts at zero phase and is read over whole periods after {SETTLE_S * 1e6:g} us, "
              f"from an unwindowed FFT (measure.harmonics and measure.intermodulation), with transient steps of "
              f"at most {STEP_S * 1e9:g} ns. The same runs at tt with g3 = 0 show the numerical floor.", ""]

    lines += ["## Harmonics at 1 MHz", ""]
    lines += [f"A {TONE_HZ / 1e6:g} MHz tone of the given differential amplitude at the source, {TONE_PERIODS} "
              f"periods. Levels are in dBc.", ""]
    rows = []
    keys = [(corner, "tone", vpp) for corner in CORNERS for vpp in TABLE_MVPP] + [("tt", "floor", FLOOR_MVPP)]
    for corner, kind, vpp in keys:
        result, reason = results.get((corner, kind, vpp), (None, "not run"))
        label = corner if kind == "tone" else f"{corner}, g3 = 0"
        code = codes[corner][0]
        if result:
            rows.append((label, code, vpp, *(level(value) for value in result["harmonics_dbc"]),
                         level(result["thd_dbc"])))
        else:
            rows.append((label, code, vpp, *([""] * (HARMONICS - 1)), f"failed: {reason}"))
    lines += table(["Corner", "Code", "mVpp"] + [f"HD{order}" for order in range(2, HARMONICS + 1)] + ["THD"], rows)
    lines += ["", made, ""]

    lines += ["## Two-tone intermodulation", ""]
    lines += [f"Two equal tones at {TWO_TONE_HZ[0] / 1e6:g} and {TWO_TONE_HZ[1] / 1e6:g} MHz, whose sum has the "
              f"given peak-to-peak amplitude at the source, so each tone is half of it. IM3 is the larger product "
              f"at {(2 * TWO_TONE_HZ[0] - TWO_TONE_HZ[1]) / 1e6:g} or {(2 * TWO_TONE_HZ[1] - TWO_TONE_HZ[0]) / 1e6:g} "
              f"MHz against the mean tone at the output, over {BASE_PERIODS} period of {BASE_HZ / 1e3:g} kHz.", ""]
    rows = []
    keys = [(corner, "two", vpp) for corner in CORNERS for vpp in TABLE_MVPP] + [("tt", "floor_two", TABLE_MVPP[-1])]
    for corner, kind, vpp in keys:
        result, reason = results.get((corner, kind, vpp), (None, "not run"))
        label = corner if kind == "two" else f"{corner}, g3 = 0"
        if result:
            rows.append((label, codes[corner][0], vpp, f"{result['tones_mvpp']:.1f}", level(result["im3_dbc"])))
        else:
            rows.append((label, codes[corner][0], vpp, "", f"failed: {reason}"))
    lines += table(["Corner", "Code", "Sum (mVpp)", "Each tone at the output (mVpp)", "IM3 (dBc)"], rows)
    lines += ["", made, ""]

    lines += ["## Against the transistors", ""]
    lines += ["The transistors' figures are the thd bench's (trimmed, mismatch sample 1 of each corner, extracted "
              "core), as given for this comparison. At 400 mVpp only the worst corner's figure was given. The model "
              "has no mismatch.", ""]
    rows = []
    for corner in CORNERS:
        for vpp in TABLE_MVPP:
            model, reason = figure(results, (corner, "tone", vpp), "thd_dbc")
            if vpp == 200:
                transistor = TRANSISTOR_THD_200[corner]
            else:
                transistor = TRANSISTOR_THD_400_WORST[1] if corner == TRANSISTOR_THD_400_WORST[0] else None
            difference = "" if model is None or transistor is None else f"{model - transistor:+.1f}"
            rows.append((corner, vpp, "" if transistor is None else f"{transistor:.2f}",
                         f"{model:.2f}" if model is not None else f"failed: {reason}", difference))
    lines += table(["Corner", "mVpp", "THD, transistors (dBc)", "THD, model (dBc)", "Model minus transistors (dB)"],
                   rows)
    lines += ["", made, ""]
    gaps = [figure(results, (corner, "tone", 200), "thd_dbc")[0] for corner in CORNERS]
    gaps = [TRANSISTOR_THD_200[corner] - value for corner, value in zip(CORNERS, gaps) if value is not None]
    if gaps:
        lines += [f"At 200 mVpp the model's THD lies {min(gaps):.1f} to {max(gaps):.1f} dB below the transistors', "
                  f"so a plot of the sweep below shows the cells' cubic term (g3 in the first table), not the "
                  f"filter's THD. Use the transistors' thd bench for any limit.", ""]

    lines += ["## THD against amplitude", ""]
    lines += [f"{arguments.csv} holds THD and gain at {TONE_HZ / 1e6:g} MHz from {SWEEP_MVPP[0]} to "
              f"{SWEEP_MVPP[-1]} mVpp in steps of {SWEEP_MVPP[1] - SWEEP_MVPP[0]} mVpp at each corner, for the "
              f"datasheet's plot. A failed run stays in it as a row with its reason and no figure.", ""]
    rows = []
    for vpp in SWEEP_MVPP[::2]:
        cells = []
        for corner in CORNERS:
            value, _ = figure(results, (corner, "tone", vpp), "thd_dbc")
            cells.append("failed" if value is None else f"{value:.2f}")
        rows.append((vpp, *cells))
    lines += table(["mVpp"] + [f"THD at {corner} (dBc)" for corner in CORNERS], rows)
    lines += ["", made, ""]

    lines += ["## Failures", ""]
    if spectra["failures"]:
        lines += table(["Where", "Step", "Reason"], [(where, step, reason.replace("|", "/"))
                                                      for where, step, reason in spectra["failures"]])
    else:
        lines += ["Every block run and every tone run finished."]
    lines += [""]
    Path(path).write_text("\n".join(lines))


def write_sweep(path, spectra, arguments):
    codes, records, results = spectra["codes"], spectra["records"], spectra["results"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by model/spectra.py ({arguments.command}) on commit {source_commit()}: THD of the "
                     f"Verilog-A model at {TONE_HZ / 1e6:g} MHz against the source's differential amplitude.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd_v", "temp_c", "code", "amplitude_mvpp", "thd_dbc", "gain_db", "reason"])
        for corner in CORNERS:
            record = records.get(corner)
            for vpp in SWEEP_MVPP:
                result, reason = results.get((corner, "tone", vpp), (None, "no parameters from the block runs"))
                writer.writerow([corner, record["vdd"] if record else "", record["temp"] if record else "",
                                 codes[corner][0], vpp, f"{result['thd_dbc']:.3f}" if result else "",
                                 f"{result['gain_db']:.4f}" if result else "", reason or ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Harmonics and intermodulation of the haygm model at tt, ss and ff.")
    parser.add_argument("--jobs", type=int, default=4, help="cores to use")
    parser.add_argument("--runs", default="build/model_records/spectra", help="folder for the runs")
    parser.add_argument("--grid", default="build/model_records/grid", help="runs of the grid trim, for its codes")
    parser.add_argument("--doc", default="doc/model_spectra.md", help="document to write")
    parser.add_argument("--csv", default="doc/model_thd_sweep.csv", help="amplitude sweep to write")
    parser.add_argument("--command", default="make model-spectra", help="command named in the document")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    start = time.monotonic()
    try:
        spectra = run_spectra(arguments)
    except (SpectraError, RecordError, BenchError, OSError) as error:
        print(f"spectra: error: {error}", file=sys.stderr)
        write_stopped(ROOT / arguments.doc, "Spectra of the model", arguments.command, error)
        return 1
    write_sweep(ROOT / arguments.csv, spectra, arguments)
    write_document(ROOT / arguments.doc, spectra, arguments, cpu_seconds(), time.monotonic() - start)
    print(f"wrote {arguments.doc} and {arguments.csv}: {len(spectra['failures'])} failures", flush=True)
    for where, step, reason in spectra["failures"]:
        print(f"failure: {where}: {step}: {reason}", file=sys.stderr)
    return 1 if spectra["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
