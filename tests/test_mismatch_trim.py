"""Trim-with-mismatch table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
import mismatch_trim  # noqa: E402

GOOD = {"count": 169, "code": 23, "f_osc_mhz_27c": 8.4762, "x_amp_mvpp_27c": 85.5, "f3db_over_fosc_27c": 1.0014,
        "match_27c_pct": 0.46, "f3db_mhz_m40c": 9.61, "f3db_mhz_27c": 10.05, "f3db_mhz_105c": 9.72,
        "q_m40c": 0.7005, "q_27c": 0.7009, "q_105c": 0.6913}


def write_run(folder, name, figures, extra=""):
    run = folder / "spec" / "trim" / name
    run.mkdir(parents=True)
    lines = ["running test_mode.sp"] + [f"{key} = {value}" for key, value in figures.items()]
    (run / "command.log").write_text("\n".join(lines) + "\n" + extra)


# read a finished sample and keep its figures
def test_finished_sample_is_read(tmp_path):
    write_run(tmp_path, "ss_sample_1", GOOD)
    runs, failed = mismatch_trim.collect(tmp_path)
    assert failed == {}
    assert runs["ss_sample_1"]["code"] == 23
    assert mismatch_trim.misses("ss_sample_1", runs["ss_sample_1"]) == []


# a stopped run is listed with its reason, never dropped
def test_stopped_sample_is_listed(tmp_path):
    write_run(tmp_path, "ss_sample_1", GOOD)
    partial = {key: GOOD[key] for key in ["count", "code"]}
    write_run(tmp_path, "ss_sample_2", partial, "trim bench failed: ngspice failed on test_mode.sp (exit 1)\n")
    runs, failed = mismatch_trim.collect(tmp_path)
    assert list(runs) == ["ss_sample_1"]
    assert "ngspice failed" in failed["ss_sample_2"]
    text = mismatch_trim.document(runs, failed, "commit test", "make trim-mismatch")
    assert "| ss_sample_2 | stopped:" in text
    assert "1 finished, 1 stopped" in text


# a sample whose test mode finished only at the finer step is a listed miss, though its figures are kept
def test_rerun_sample_is_a_miss(tmp_path):
    notice = ("test_mode: the transient stopped with 'timestep too small' at a 0.5n step (ngspice failed on "
              "test_mode.sp (exit 1); see test_mode.log); rerunning at 0.25n\n")
    run = tmp_path / "spec" / "trim" / "ff_sample_3"
    run.mkdir(parents=True)
    (run / "command.log").write_text(notice + "\n".join(f"{key} = {value}" for key, value in GOOD.items()) + "\n")
    runs, failed = mismatch_trim.collect(tmp_path)
    assert failed == {} and runs["ff_sample_3"]["code"] == 23
    assert mismatch_trim.misses("ff_sample_3", runs["ff_sample_3"]) == [
        "test mode finished only after the rerun at 0.25 ns"]
    assert mismatch_trim.main([str(tmp_path), str(tmp_path / "trim.md")]) == 1


# a garbled figure line counts as missing, so the run fails
def test_garbled_figure_fails_the_run(tmp_path):
    figures = dict(GOOD)
    del figures["match_27c_pct"]
    write_run(tmp_path, "ff_sample_1", figures, "match_27c_pct = about two\n")
    runs, failed = mismatch_trim.collect(tmp_path)
    assert runs == {}
    assert "match_27c_pct" in failed["ff_sample_1"]


# the limits are the specification's 7% and the match target's 3%, at either sign
@pytest.mark.parametrize("name, value, expected", [
    ("f3db_mhz_105c", 9.29, "f-3dB -7.10% at 105 C"),
    ("f3db_mhz_m40c", 10.71, "f-3dB +7.10% at -40 C"),
    ("match_27c_pct", -3.2, "match at the trim point -3.20%"),
])
def test_misses_on_both_sides(name, value, expected):
    figures = dict(GOOD, **{name: value})
    assert mismatch_trim.misses("ff_sample_1", figures) == [expected]


# no sample folders is an error, not an empty table
def test_no_samples_is_an_error(tmp_path):
    with pytest.raises(mismatch_trim.MismatchTrimError):
        mismatch_trim.collect(tmp_path)
    assert mismatch_trim.main([str(tmp_path), str(tmp_path / "out.md")]) == 1


# the exit status is non-zero when any sample stopped or missed
def test_exit_status(tmp_path):
    write_run(tmp_path / "good", "ss_sample_1", GOOD)
    assert mismatch_trim.main([str(tmp_path / "good"), str(tmp_path / "good.md")]) == 0
    write_run(tmp_path / "miss", "ss_sample_1", dict(GOOD, f3db_mhz_27c=10.8))
    assert mismatch_trim.main([str(tmp_path / "miss"), str(tmp_path / "miss.md")]) == 1
    assert "f-3dB +8.00% at 27 C" in (tmp_path / "miss.md").read_text()


# a stopped run's log path is written from the repository root, or named as lying outside it
@pytest.mark.parametrize("inside, expected", [
    (True, "see build/trim_mismatch/spec/trim/ss_sample_2/test_mode.log"),
    (False, "see test_mode.log in a folder outside the repository"),
])
def test_paths_are_relative_to_the_repository(tmp_path, inside, expected):
    runs = ROOT / "build" / "trim_mismatch" if inside else tmp_path / "runs"
    log = (ROOT / "tests" / "cases" / "trim_mismatch_stopped.log").read_text().replace("@RUNS@", str(runs))
    write_run(tmp_path, "ss_sample_1", GOOD)
    write_run(tmp_path, "ss_sample_2", {}, log)
    output = tmp_path / "trim_mismatch.md"
    print(f"writing {output.name} with the runs {'inside' if inside else 'outside'} the repository")
    assert mismatch_trim.main([str(tmp_path), str(output), "--command", f"make trim-mismatch RUNS={runs}"]) == 1
    text = output.read_text()
    assert expected in text
    assert str(ROOT) not in text and str(tmp_path) not in text


# the folder of a call without samples is named from the repository root too
def test_error_names_no_absolute_folder(tmp_path, capsys):
    assert mismatch_trim.main([str(tmp_path), str(tmp_path / "out.md")]) == 1
    error = capsys.readouterr().err
    assert "trim in a folder outside the repository" in error
    assert str(tmp_path) not in error
