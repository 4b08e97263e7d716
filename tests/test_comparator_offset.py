# Comparator offset summary tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import comparator_offset  # noqa: E402


def write_runs(root, bench, log_name, values, latch_ns=0.9):
    # one folder a sample, as signoff sim writes them; None is a run that printed no figure;
    # a comparator run also prints its latch settling from the least input
    for run, value in values.items():
        folder = root / bench / "spec" / bench / run
        folder.mkdir(parents=True)
        text = "tm bench failed: ngspice failed on test_mode.sp (exit 1)\n" if value is None else f"x = {value}\n"
        text = text.replace("x =", "x_amp_mvpp =" if bench == "tm" else "offset_mv =")
        if bench == "comparator" and value is not None:
            settling = latch_ns.get(run, 0.9) if isinstance(latch_ns, dict) else latch_ns
            text += f"t_latch_ns = {settling}\n"
        (folder / log_name).write_text(text)


def run_script(root, output):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "comparator_offset.py"), str(root), str(output)],
                          capture_output=True, text=True, timeout=60)


def test_failed_run_is_listed_and_fails(tmp_path):
    write_runs(tmp_path, "tm", "command.log", {"ss_sample_1": 80.0, "ss_sample_2": None, "ff_sample_1": 380.0})
    write_runs(tmp_path, "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                    "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    swings, failed = comparator_offset.collect(tmp_path / "tm", "tm", "command.log", "x_amp_mvpp")
    assert swings == {"ss_sample_1": 80.0, "ff_sample_1": 380.0}
    assert list(failed) == ["ss_sample_2"] and "ngspice failed" in failed["ss_sample_2"]
    result = run_script(tmp_path, tmp_path / "offset.md")
    print(result.stdout, result.stderr)
    text = (tmp_path / "offset.md").read_text()
    assert result.returncode == 1
    assert "tm ss_sample_2" in text and "Runs that gave no figure" in text


def test_small_offset_passes_and_large_misses(tmp_path):
    write_runs(tmp_path / "a", "tm", "command.log", {"ss_sample_1": 80.0, "ff_sample_1": 380.0})
    write_runs(tmp_path / "a", "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                          "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    result = run_script(tmp_path / "a", tmp_path / "a.md")
    assert result.returncode == 0, result.stderr
    assert "meets the limit" in (tmp_path / "a.md").read_text()
    # offsets of about 20 mV against a least swing of 80 mVpp (limit 20 mV) miss
    write_runs(tmp_path / "b", "tm", "command.log", {"ss_sample_1": 80.0, "ff_sample_1": 380.0})
    write_runs(tmp_path / "b", "comparator", "run.log", {"ss_sample_1": 15.0, "ss_sample_2": -5.0,
                                                          "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    result = run_script(tmp_path / "b", tmp_path / "b.md")
    assert result.returncode == 1
    assert "misses the limit" in (tmp_path / "b.md").read_text()


def test_slow_latch_misses_and_is_named(tmp_path):
    # offsets within the limit, but one latch settles after half the clock period
    write_runs(tmp_path, "tm", "command.log", {"ss_sample_1": 150.0, "ff_sample_1": 190.0})
    write_runs(tmp_path, "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                    "ff_sample_1": 0.3, "ff_sample_2": -0.2},
               latch_ns={"ss_sample_2": 6.2})
    result = run_script(tmp_path, tmp_path / "offset.md")
    text = (tmp_path / "offset.md").read_text()
    assert result.returncode == 1
    assert "meets the limit" in text
    assert "| ss | 2 | 6.200 | ss_sample_2 |" in text and "beyond the 5 ns limit" in text


def test_missing_latch_figure_is_a_failed_run(tmp_path):
    write_runs(tmp_path, "tm", "command.log", {"ss_sample_1": 150.0, "ff_sample_1": 190.0})
    write_runs(tmp_path, "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                    "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    log = tmp_path / "comparator" / "spec" / "comparator" / "ff_sample_2" / "run.log"
    log.write_text("offset_mv = -0.2\n")
    result = run_script(tmp_path, tmp_path / "offset.md")
    text = (tmp_path / "offset.md").read_text()
    assert result.returncode == 1
    assert "| comparator ff_sample_2 (t_latch_ns) |" in text


def test_no_runs_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        comparator_offset.collect(tmp_path / "tm", "tm", "command.log", "x_amp_mvpp")
    result = run_script(tmp_path, tmp_path / "offset.md")
    assert result.returncode == 1 and not (tmp_path / "offset.md").exists()


# a failed run's log path is written from the repository root, or named as lying outside it
@pytest.mark.parametrize("inside, expected", [
    (True, "see build/comparator_offset/tm/spec/tm/ss_sample_2/test_mode.log |"),
    (False, "see test_mode.log in a folder outside the repository |"),
])
def test_paths_are_relative_to_the_repository(tmp_path, inside, expected):
    runs = ROOT / "build" / "comparator_offset" if inside else tmp_path / "runs"
    write_runs(tmp_path, "tm", "command.log", {"ss_sample_1": 80.0, "ss_sample_2": None, "ff_sample_1": 380.0})
    write_runs(tmp_path, "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                    "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    log = (ROOT / "tests" / "cases" / "comparator_offset_stopped.log").read_text().replace("@RUNS@", str(runs))
    (tmp_path / "tm" / "spec" / "tm" / "ss_sample_2" / "command.log").write_text(log)
    print(f"writing offset.md with the runs {'inside' if inside else 'outside'} the repository")
    result = run_script(tmp_path, tmp_path / "offset.md")
    text = (tmp_path / "offset.md").read_text()
    assert result.returncode == 1
    assert f"| tm ss_sample_2 | tm bench failed: ngspice failed on test_mode.sp (exit 1); {expected}" in text
    assert str(ROOT) not in text + result.stdout + result.stderr
    assert str(tmp_path) not in text + result.stdout + result.stderr


# a tm run that finished only after the rerun at the finer step keeps its swing but is a listed miss
def test_rerun_is_listed_and_fails(tmp_path):
    write_runs(tmp_path, "tm", "command.log", {"ss_sample_1": 150.0, "ff_sample_1": 190.0})
    write_runs(tmp_path, "comparator", "run.log", {"ss_sample_1": 0.5, "ss_sample_2": -0.4,
                                                    "ff_sample_1": 0.3, "ff_sample_2": -0.2})
    log = tmp_path / "tm" / "spec" / "tm" / "ss_sample_1" / "command.log"
    log.write_text("test_mode: the transient stopped with 'timestep too small' at a 0.5n step; rerunning at 0.25n\n"
                   + log.read_text())
    result = run_script(tmp_path, tmp_path / "offset.md")
    text = (tmp_path / "offset.md").read_text()
    assert result.returncode == 1
    assert "| tm ss_sample_1 | 0.25n |" in text and "meets the limit" in text
