# Tests of the amplitude-loop document

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "amplitude_loop"
sys.path.insert(0, str(ROOT))
from measure import amplitude_loop  # noqa: E402

HEADER = ["Process", "Supply (V)", "Temperature (C)", "Swing at X (mVpp)", "Settling (us)", "Overshoot (%)",
          "Ringing (%)", "vc ripple (mV)", "f_osc shift (%)", "Status"]
ORDER = ([(process, vdd, "27") for process in ("tt", "ss", "ff") for vdd in ("1.08", "1.2", "1.32")]
         + [("tt", "1.2", "27"), ("ss", "1.08", "-40"), ("ff", "1.32", "105")])


def generate(tmp_path, tree):
    # run the generator as make does, writing into tmp_path
    doc = tmp_path / "amplitude_loop.md"
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "amplitude_loop.py"),
                             str(CASES / tree / "trim_points"), str(CASES / tree / "corners"), "--doc", str(doc),
                             "--config", str(CASES / "corners.toml")], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result, doc.read_text()


def table(doc):
    rows = [[cell.strip() for cell in line.strip().strip("|").split(" | ")]
            for line in doc.splitlines() if line.startswith("| ")]
    assert rows[0] == HEADER
    return [(tuple(row[:3]), row[3:]) for row in rows[1:]]


# twelve finished runs: the rows in order, the summary sentences and exit 0
def test_finished_runs(tmp_path):
    result, doc = generate(tmp_path, "complete")
    assert result.returncode == 0
    rows = table(doc)
    assert [key for key, _ in rows] == ORDER
    assert rows[3][1] == ["158.6", "1.204", "142.5", "2.2", "14.35", "0.056", "finished"]
    assert rows[11][1] == ["198.1", "0.544", "226.9", "8.3", "22.48", "-0.152", "finished"]

    # check the summary and that every path is the repository's
    assert doc.startswith("# Test-mode amplitude loop\n")
    assert "from `make amplitude-loop` on commit " in doc
    assert "under tests/cases/amplitude_loop/complete/corners/spec/amplitude (sign-off corners)." in doc
    assert ("The swing at X lies between 149.8 mVpp (ss, 1.08 V, -40 C) and 198.1 mVpp (ff, 1.32 V, 105 C), and the "
            "loop settles in 0.544 us (ff, 1.32 V, 105 C) to 1.472 us (ss, 1.08 V, -40 C).") in doc
    assert "frequency by at most 0.152% (ff, 1.32 V, 105 C) against the opened loop." in doc
    assert str(ROOT) not in doc


# failed, garbled, empty and missing runs are listed with their reasons, and the exit is non-zero
def test_failed_runs_are_listed(tmp_path):
    result, doc = generate(tmp_path, "broken")
    assert result.returncode == 1
    assert "8 of 12 runs failed" in result.stderr
    status = {key: cells[-1] for key, cells in table(doc)}
    assert status[("ss", "1.08", "27")].startswith("amplitude bench failed: the envelope left")
    assert status[("ss", "1.2", "27")] == "garbled figure line 'settle_us = 1.1.8' in command.log"
    assert status[("ss", "1.32", "27")] == "no command.log"
    assert status[("ff", "1.08", "27")] == "no figure printed; command.log ends with 'running amplitude_loop.sp'"
    assert status[("ff", "1.2", "27")] == ("amplitude bench failed: ngspice failed on amplitude_loop.sp (exit 1); "
                                          "see amplitude_loop.log in a folder outside the repository")
    assert status[("ff", "1.32", "27")] == "no run folder"
    assert status[("ss", "1.08", "-40")] == "garbled figure line 'ringing_pct = nan' in command.log"
    assert status[("ff", "1.32", "105")] == "no run folder"

    # a run that failed late keeps the figures it printed, and the summary takes finished runs only
    assert dict(table(doc))[("ss", "1.08", "27")][:6] == ["131.4", "-", "-", "-", "13.20", "-"]
    assert "and 179.4 mVpp (tt, 1.32 V, 27 C)" in doc and "Only 4 of the 12 runs finished." in doc
    assert "/home/ci" not in doc and str(ROOT) not in doc


# no run folders at all still writes the document, and fails
def test_no_runs_fails(tmp_path):
    doc = tmp_path / "a.md"
    assert amplitude_loop.main([str(tmp_path / "absent"), str(tmp_path / "absent"), "--doc", str(doc),
                                "--config", str(CASES / "corners.toml")]) == 1
    assert [cells[-1] for _, cells in table(doc.read_text())] == ["no run folder"] * 12
    assert "None of the 12 runs finished" in doc.read_text()


# the corners come from the sign-off configuration and the limits file it includes
def test_corner_conditions():
    assert amplitude_loop.corner_conditions() == {"tt": ("tt", 1.2, 27.0), "ss": ("ss", 1.08, -40.0),
                                                  "ff": ("ff", 1.32, 105.0)}
