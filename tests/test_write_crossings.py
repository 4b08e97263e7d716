"""Corner-crossing document"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import write_crossings  # noqa: E402


# a failed run's log path is written from the repository root, or named as lying outside it
@pytest.mark.parametrize("inside, expected", [
    (True, "see build/crossings/ss_hot/tm/spec/tm/ss_hot_temp_105.0/test_mode.log; "),
    (False, "see test_mode.log in a folder outside the repository; "),
])
def test_reason_paths_are_relative_to_the_repository(tmp_path, inside, expected):
    runs = ROOT / "build" / "crossings" if inside else tmp_path / "runs"
    output = tmp_path / "tm.out"
    output.write_text((ROOT / "tests" / "cases" / "crossings_tm.out").read_text().replace("@RUNS@", str(runs)))
    print(f"reading tm.out with the runs {'inside' if inside else 'outside'} the repository")
    reason = write_crossings.reason(output)
    assert reason.startswith("tm ss_hot temp=105.0: the command of bench tm exited with 1: tm bench failed: ")
    assert expected in reason
    assert reason.endswith("; see build/crossings/ss_hot/tm/spec/tm/ss_hot_temp_105.0/command.log")
    assert str(ROOT) not in reason and str(tmp_path) not in reason


# a run with no failure line gives its last line, with its path from the root
def test_last_line_path_is_relative(tmp_path):
    output = tmp_path / "ac.out"
    text = (ROOT / "tests" / "cases" / "crossings_ac.out").read_text()
    output.write_text(text.replace("@RUNS@", str(ROOT / "build" / "crossings")))
    print("reading ac.out without a failure line")
    expected = "Not a sign-off. Extracted netlists; runs in build/crossings/ss_hot/ac/spec"
    assert write_crossings.reason(output) == expected
