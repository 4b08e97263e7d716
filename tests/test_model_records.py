# Model record tests: count window, run folders, parameter records, draws and worst pick

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_bench  # noqa: E402
from benches.haygm_bench import BenchError  # noqa: E402
from model import grid_trim, haygm_model, records, spectra  # noqa: E402
from model.haygm_model import ModelError  # noqa: E402


def sine(frequency, stop=14e-6, step=0.25e-9, phase=0.3):
    time = np.arange(0, stop, step)
    return time, 0.1 * np.sin(2 * np.pi * frequency * time + phase)


# count window

@pytest.mark.parametrize("frequency, expected", [(10e6, 200), (7.5e6, 150), (12.5e6, 250)])
def test_window_count_of_a_known_sine(frequency, expected):
    time, signal = sine(frequency)
    count = haygm_model.window_count(time, signal, haygm_model.TM_RISE)
    print(f"{frequency / 1e6:g} MHz gives {count} sign changes in the window")
    assert count == expected


def test_window_count_ignores_edges_outside_the_window():
    time, signal = sine(10e6)
    signal = np.where(time < haygm_model.TM_RISE + 3e-6, 0.1 * np.sin(2 * np.pi * 50e6 * time + 0.3), signal)
    assert haygm_model.window_count(time, signal, haygm_model.TM_RISE) == 200


@pytest.mark.parametrize("garble", ["short", "nan", "lengths", "order"])
def test_window_count_refuses_a_garbled_run(garble):
    time, signal = sine(10e6)
    if garble == "short":
        time, signal = time[time < 12e-6], signal[time < 12e-6]
    elif garble == "nan":
        signal[5000] = np.nan
    elif garble == "lengths":
        signal = signal[:-1]
    else:
        time[100], time[101] = time[101], time[100]
    with pytest.raises(ModelError) as error:
        haygm_model.window_count(time, signal, haygm_model.TM_RISE)
    print(error.value)


# run folders and records

@pytest.mark.parametrize("name, expected", [
    ("tt_temp_-40.0_vdd_1.08", ("tt", 1.08, -40.0, None)),
    ("ff_temp_105.0_vdd_1.32", ("ff", 1.32, 105.0, None)),
    ("ss", ("ss", None, None, None)),
    ("tt_sample_10003", ("tt", None, None, 10003)),
])
def test_run_name(name, expected):
    assert records.run_name(name) == expected


@pytest.mark.parametrize("name", ["xx_temp_27.0", "tt_temp_", "tt_temp_27_temp_28", "tt_vdd_1.2_extra", "TT", ""])
def test_garbled_run_name_fails(name):
    with pytest.raises(records.RecordError):
        records.run_name(name)


def record(corner="tt", vdd=1.2, temp=27.0, code=16, g_codes=None, **params):
    values = haygm_model.defaults()
    for name in haygm_model.CELL_FACTORS:
        del values[name]
    values.update(params)
    g_codes = g_codes or [values["g"]] * 32
    return {"corner": corner, "vdd": vdd, "temp": temp, "code": code, "params": values, "g_codes": g_codes,
            "next_ff": 148.93}


def test_record_reads_back(tmp_path):
    path = tmp_path / records.RECORD
    path.write_text(json.dumps(record(vdd=1.08, temp=-40.0, code=20)))
    read = records.read_record(path, "tt", 1.08, -40.0, 20)
    assert read["params"]["g"] == pytest.approx(354.61e-6)
    assert records.load_lines(read) == ["CLP outp 0 2.97860e-13", "CLN outn 0 2.97860e-13"]


@pytest.mark.parametrize("garble", ["json", "corner", "temp", "code", "g_codes", "nan", "params"])
def test_garbled_record_fails(tmp_path, garble):
    path = tmp_path / records.RECORD
    content = record()
    if garble == "json":
        path.write_text("{\"corner\": \"tt\", ")
    else:
        if garble == "corner":
            content["corner"] = "ss"
        elif garble == "temp":
            content["temp"] = 105.0
        elif garble == "code":
            content["code"] = 15
        elif garble == "g_codes":
            content["g_codes"] = content["g_codes"][:31]
        elif garble == "nan":
            content["params"]["tau"] = float("nan")
        else:
            content["params"] = [1, 2]
        path.write_text(json.dumps(content))
    with pytest.raises(records.RecordError) as error:
        records.read_record(path, "tt", 1.2, 27.0, 16)
    print(error.value)


def test_failure_reason_of_a_bench_log():
    text = "running model_tm.sp\nmodel bench failed: the model's test mode does not oscillate: X swings 7.12 mVpp\n"
    assert records.failure_reason(text) == "the model's test mode does not oscillate: X swings 7.12 mVpp"
    assert records.failure_reason("running nodes.sp\n") == "the bench printed no reason"


def test_collect_keeps_a_stopped_run_with_its_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt_temp_105.0_vdd_1.08"
    folder.mkdir(parents=True)
    (folder / records.RECORD).write_text(json.dumps(record(vdd=1.08, temp=105.0)))
    (folder / "command.log").write_text("model bench failed: X swings 0.00 mVpp at the end\n")
    run = records.collect(tmp_path, 16)["tt_temp_105.0_vdd_1.08"]
    assert run.reason == "X swings 0.00 mVpp at the end"
    assert run.record["vdd"] == 1.08


def test_collect_refuses_a_finished_run_without_record(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_f3db_mhz = 10.4740\nf3db_err_pct = -0.048\n")
    with pytest.raises(records.RecordError):
        records.collect(tmp_path, 16)


# trim code of the model bench

@pytest.mark.parametrize("text, code", [(None, 16), ("0", 0), ("16", 16), ("31", 31), ("07", 7)])
def test_model_bench_code(monkeypatch, text, code):
    if text is None:
        monkeypatch.delenv(model_bench.CODE_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(model_bench.CODE_VARIABLE, text)
    assert model_bench.model_code() == code


@pytest.mark.parametrize("text", ["32", "-1", "16.0", "", " 5", "abc", "100"])
def test_model_bench_refuses_a_garbled_code(monkeypatch, text):
    monkeypatch.setenv(model_bench.CODE_VARIABLE, text)
    with pytest.raises(BenchError):
        model_bench.model_code()


# mismatch draws

def test_draw_applies_relative_and_added_changes():
    g_codes = [1e-4] * 32
    g_codes[20] = 1.2e-4
    nominal = record(g=1e-4, g3=1e-4, gout=5e-6, cx_tm=30e-15, g_codes=g_codes)
    sample_codes = list(g_codes)
    sample_codes[16] = 1.02e-4
    sample_codes[20] = 1.2e-4 * 0.97
    sample = record(g=1.02e-4, g3=0.8e-4, gout=5.5e-6, cx_tm=20e-15, g_codes=sample_codes)
    draw = grid_trim.deviation(nominal, sample)
    assert draw["rules"]["gout"] == ("scale", pytest.approx(1.1))
    assert draw["rules"]["g3"] == ("add", pytest.approx(-0.2e-4))
    assert draw["rules"]["cx_tm"] == ("add", pytest.approx(-10e-15))

    # apply it at another grid point and code
    point = record(code=20, g=2e-4, g3=-5e-5, gout=8e-6, cx_tm=-5e-15)
    params = grid_trim.drawn_params(point, draw, (1.01, 0.99, 1.0, 1.02))
    assert params["g"] == pytest.approx(2e-4 * 0.97)
    assert params["g3"] == pytest.approx(-5e-5 - 0.2e-4)
    assert params["gout"] == pytest.approx(8.8e-6)
    assert params["cx_tm"] == pytest.approx(-15e-15)
    assert (params["m1"], params["m2"], params["m3"], params["m4"]) == (1.01, 0.99, 1.0, 1.02)
    assert haygm_model.model_card(params, complete=True).startswith(".model ")


def test_draw_without_a_parameter_fails():
    sample = record()
    del sample["params"]["acm"]
    with pytest.raises(grid_trim.GridError, match="acm"):
        grid_trim.deviation(record(), sample)


def test_cell_factors_are_reproducible():
    first, again, other = grid_trim.cell_factors(1), grid_trim.cell_factors(1), grid_trim.cell_factors(2)
    assert first == again and first != other
    assert first[0] == (1.0, 1.0, 1.0, 1.0) and len(first) == grid_trim.DRAWS + 1
    spread = np.std(np.array(grid_trim.cell_factors(3, draws=4000)[1:]))
    print(f"sigma of 16000 factors {spread * 100:.3f}%")
    assert spread == pytest.approx(grid_trim.CELL_SIGMA, rel=0.05)


# worst trimmed error

def part(process, draw, errors):
    return {"process": process, "vdd": 1.2, "draw": draw, "errors": dict(zip(grid_trim.TEMPS, errors))}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_error_both_orders(reverse):
    parts = [part("tt", 0, [1.0, -2.0, 3.5]), part("ss", 4, [-6.1, None, 2.0]), part("ff", 2, [5.9, 6.0, None])]
    if reverse:
        parts.reverse()
    assert grid_trim.worst_error(parts) == (("ss", 1.2, 4, -40.0), -6.1)


def test_worst_error_without_any_error_fails():
    with pytest.raises(grid_trim.GridError):
        grid_trim.worst_error([part("tt", 0, [None, None, None])])


# codes for the spectra

def test_codes_without_a_grid_run_are_mid_code(tmp_path):
    codes = spectra.read_codes(tmp_path / "trim_codes.json")
    assert {corner: code for corner, (code, _) in codes.items()} == {"tt": 16, "ss": 16, "ff": 16}


def test_codes_of_a_grid_run(tmp_path):
    path = tmp_path / "trim_codes.json"
    entries = {"tt": {"vdd": 1.2, "count": 194, "code": 15, "status": "trimmed"},
               "ss": {"vdd": 1.08, "count": 152, "code": 27, "status": "trimmed"},
               "ff": {"vdd": 1.32, "count": 401, "code": None, "status": "refused"}}
    path.write_text(json.dumps(entries))
    codes = spectra.read_codes(path)
    assert [codes[corner][0] for corner in ("tt", "ss", "ff")] == [15, 27, 16]
    assert "refused" in codes["ff"][1]


@pytest.mark.parametrize("content", ["not json", "{}", '{"tt": {}, "ss": {}, "ff": {}}',
                                     '{"tt": {"code": 40, "count": 1, "status": "trimmed"}, "ss": {}, "ff": {}}'])
def test_garbled_codes_fail(tmp_path, content):
    path = tmp_path / "trim_codes.json"
    path.write_text(content)
    with pytest.raises(spectra.SpectraError):
        spectra.read_codes(path)


# tones and cell factors in the model

def test_tone_sources():
    assert haygm_model.tone_sources([(0.1, 1.9e6), (0.1, 2.1e6)]) == [
        "Vtone0 drive tone1 sin(0 0.05 1900000)", "Vtone1 tone1 0 sin(0 0.05 2100000)"]


@pytest.mark.parametrize("tones", [[], [(0.1,)], [(-0.1, 1e6)], [(0.1, math.inf)]])
def test_garbled_tones_fail(tones):
    with pytest.raises(ModelError):
        haygm_model.tone_sources(tones)


def test_unit_cell_factors_keep_the_response(tmp_path):
    plain = haygm_model.ac_response(tmp_path / "plain")
    unit = haygm_model.ac_response(tmp_path / "unit", {"m1": 1.0, "m2": 1.0, "m3": 1.0, "m4": 1.0})
    damped = haygm_model.ac_response(tmp_path / "damped", {"m4": 1.05})
    print(f"Q {plain['q']:.5f} with the defaults, {unit['q']:.5f} with unit factors, {damped['q']:.5f} with m4 = 1.05")
    assert unit["f3db_mhz"] == plain["f3db_mhz"] and unit["q"] == plain["q"]
    assert damped["q"] < plain["q"] * 0.98


def test_failure_reason_names_paths_from_the_root():
    text = f"model bench failed: ngspice failed on ac.sp (exit 1); see {records.ROOT}/build/run/ac.log\n"
    assert records.failure_reason(text) == "ngspice failed on ac.sp (exit 1); see build/run/ac.log"
