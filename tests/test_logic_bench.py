# Counter logic bench tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import logic_bench as bench  # noqa: E402
from benches.haygm_bench import BenchError  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "counter_edge_detect_first_flop.patch"


def sine_edges(frequency_hz, tm_rise_s=1.0e-6, phase_rad=0.4, span_s=14e-6):
    # sign changes of sin(2 pi f (t - tm_rise) + phase) after tm rises
    first = math.ceil(phase_rad / math.pi)
    last = math.floor((2 * math.pi * frequency_hz * span_s + phase_rad) / math.pi)
    edges = [tm_rise_s + (k * math.pi - phase_rad) / (2 * math.pi * frequency_hz) for k in range(first, last + 1)]
    return edges, tm_rise_s


def square_ps(period_ps, count=400):
    # a square wave from tm's rise, 3.3 ns off the clock edges like tm itself
    return [bench.TM_RISE_PS + k * period_ps // 2 for k in range(1, count)]


def gate_ends():
    start = bench.first_edge_after(bench.TM_RISE_PS)
    return bench.clock_edge(start + bench.SETTLE - 1), bench.clock_edge(start + bench.SETTLE + bench.GATE - 1)


def test_reference_counts_known_squares():
    print("reference count of 10 MHz and 5 MHz squares over the 10 us gate")
    assert bench.reference_count(square_ps(100_000), bench.TM_RISE_PS) == 200
    assert bench.reference_count(square_ps(200_000), bench.TM_RISE_PS) == 100


def test_reference_takes_edges_half_a_period_inside_the_gate():
    opening, closing = gate_ends()
    half = bench.PERIOD_PS // 2
    for edge, expected in [(opening + half, 1), (opening - half, 0), (closing - half, 1), (closing + half, 0)]:
        print(f"single edge at {edge} ps: expect {expected}")
        assert bench.reference_count([edge], bench.TM_RISE_PS) == expected

    # two edges between the same pair of samples leave the sampled level alone
    assert bench.reference_count([opening + 3000, opening + 7000], bench.TM_RISE_PS) == 0


def test_reference_saturates_after_a_preload():
    start = bench.first_edge_after(bench.TM_RISE_PS)
    cycle = start + bench.LATENCY + 800
    assert bench.reference_count(square_ps(100_000), bench.TM_RISE_PS, 1000, cycle) == 1023

    # after the load the gate still takes the 99 edges from 8.105 to 13.095 us
    assert bench.reference_count(square_ps(100_000), bench.TM_RISE_PS, 900, cycle) == 999


def test_edges_are_moved_clear_of_the_clock():
    clock = bench.clock_edge(500)
    guard = bench.GUARD_PS
    assert bench.clear_of_clock([clock - 300, clock + 4000]) == [clock - guard, clock + 4000]
    assert bench.clear_of_clock([clock - 2000, clock]) == [clock - 2000, clock + guard]
    assert bench.clear_of_clock([clock + 300, clock + 600, clock + 5000]) == [clock + 5000]


def test_garbled_model_edges_fail():
    edges, tm_rise = sine_edges(9.7e6)
    with pytest.raises(BenchError, match="ascending"):
        bench.relative_edges(list(reversed(edges)), tm_rise)
    with pytest.raises(BenchError, match="finite"):
        bench.relative_edges(edges + [float("nan")], tm_rise)
    with pytest.raises(BenchError, match="fewer"):
        bench.relative_edges(edges[:10], tm_rise)


def test_true_counter_passes(tmp_path, capsys):
    edges, tm_rise = sine_edges(9.7e6)
    figures = bench.run_bench(edges, tm_rise, tmp_path / "Logic Run")
    output = capsys.readouterr().out
    print(output[-3000:])
    print(f"figures: {figures}")
    assert figures == {"errors": 0, "unknown_outputs": 0, "cases": 15}
    for target in bench.TARGETS:
        assert f"logic: case count_{target} expected {target} ok" in output
    assert "logic: case saturate expected 1023 ok" in output
    assert "FAIL" not in output


def test_planted_fault_is_caught(tmp_path, capsys):
    tree = tmp_path / "Fault Tree"
    (tree / "rtl").mkdir(parents=True)
    shutil.copyfile(ROOT / "rtl" / "haygm_counter.sv", tree / "rtl" / "haygm_counter.sv")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    edges, tm_rise = sine_edges(9.7e6)
    figures = bench.run_bench(edges, tm_rise, tmp_path / "run", counter=tree / "rtl" / "haygm_counter.sv")
    output = capsys.readouterr().out
    failed = re.findall(r"^logic: case (\S+) expected \d+ FAIL", output, re.M)
    print(f"figures: {figures}, failing cases: {failed}")
    assert figures["errors"] > 0
    assert {f"count_{target}" for target in bench.TARGETS} <= set(failed)


def test_unparsable_summary_fails():
    text = "logic: case count_60 expected 60 ok\n"
    with pytest.raises(BenchError, match="summary"):
        bench.summary(text, "tb_logic")
    with pytest.raises(BenchError, match="summary"):
        bench.summary(text + "logic: 0 errors\nlogic: 0 errors\n", "tb_logic")
    with pytest.raises(BenchError, match="summary"):
        bench.summary("logic_reset: no unknown output bits\n", "tb_logic_reset")
    assert bench.summary(text + "logic: 3 errors\n", "tb_logic") == 3


def test_garbled_simulator_output_fails(tmp_path):
    # put a vvp that prints no summary ahead of the real one
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'logic: case count_60 expected 60 ok'\necho 'logic: errors unknown'\n")
    fake.chmod(0o755)
    edges, tm_rise = sine_edges(9.7e6)
    path = os.environ["PATH"]
    os.environ["PATH"] = f"{tools}{os.pathsep}{path}"
    try:
        with pytest.raises(BenchError, match="summary"):
            bench.run_bench(edges, tm_rise, tmp_path / "run")
    finally:
        os.environ["PATH"] = path


def test_missing_iverilog_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "errors =" not in result.stdout
