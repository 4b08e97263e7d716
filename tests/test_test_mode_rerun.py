"""Test-mode rerun after a stopped transient"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import haygm_bench  # noqa: E402

FINISHED = {"done_v": [1.2], "x_amp_mvpp": [220.0], "y_amp_mvpp": [160.0],
            **{f"bit{bit}": [1.2 if (209 >> bit) & 1 else 0.0] for bit in range(10)}}


def write_swing(path, frequency=10.4e6):
    # the wrdata file of a finished run: X at 220 mVpp and done, each after its own time column
    time = np.arange(0, 13.4e-6, 0.25e-9)
    vx = 0.11 * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, vx, time, np.zeros(time.size)]))


def fake_run(tmp_path, stops):
    """A stand-in for haygm_bench.run that stops at the steps listed in stops."""
    steps = []

    def run(env, name, lines):
        step = next(line.split()[1] for line in lines if line.startswith("tran "))
        steps.append(step)
        log = env["dir"] / f"{name}.log"
        if step in stops:
            log.write_text(stops[step])
            raise haygm_bench.BenchError(f"ngspice failed on {name}.sp (exit 1); see {log}")
        log.write_text("finished\n")
        write_swing(env["dir"] / f"{name}_x.txt")
        return FINISHED, "finished\n"
    return run, steps


@pytest.fixture
def env(tmp_path, monkeypatch):
    monkeypatch.setattr(haygm_bench, "fixture", lambda *arguments, **keywords: [])
    monkeypatch.setattr(haygm_bench, "counter", lambda environment: [])
    return {"dir": tmp_path, "vdd": 1.2, "temp": 27.0, "corner": "tt"}


STOP = "doAnalyses: TRAN:  Timestep too small; time = 5.14172e-06, timestep = 6.25e-22: cause unrecorded.\n"


# a finished first run is not repeated
def test_no_rerun_when_finished(env, monkeypatch):
    run, steps = fake_run(env["dir"], {})
    monkeypatch.setattr(haygm_bench, "run", run)
    oscillation = haygm_bench.test_mode(env, 16, 27)
    assert oscillation["count"] == 209
    assert oscillation["f_osc_mhz"] == pytest.approx(10.4, rel=1e-4)
    assert steps == ["0.5n"]


# a stop at the first step reruns once at the finer step and keeps the stopped log
def test_rerun_after_a_stop(env, monkeypatch, capsys):
    run, steps = fake_run(env["dir"], {"0.5n": STOP})
    monkeypatch.setattr(haygm_bench, "run", run)
    assert haygm_bench.test_mode(env, 16, 27)["count"] == 209
    assert steps == ["0.5n", "0.25n"]
    assert (env["dir"] / "test_mode_stopped_0.5n.log").read_text() == STOP
    assert "rerunning at 0.25n" in capsys.readouterr().out


# a second stop fails the run
def test_second_stop_fails(env, monkeypatch):
    run, steps = fake_run(env["dir"], {"0.5n": STOP, "0.25n": STOP})
    monkeypatch.setattr(haygm_bench, "run", run)
    with pytest.raises(haygm_bench.BenchError):
        haygm_bench.test_mode(env, 16, 27)
    assert steps == ["0.5n", "0.25n"]


# any other failure is not rerun
def test_other_failure_is_not_rerun(env, monkeypatch):
    run, steps = fake_run(env["dir"], {"0.5n": "Error: unknown subckt: haygm\n"})
    monkeypatch.setattr(haygm_bench, "run", run)
    with pytest.raises(haygm_bench.BenchError):
        haygm_bench.test_mode(env, 16, 27)
    assert steps == ["0.5n"]
