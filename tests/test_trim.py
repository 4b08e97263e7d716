# Trim procedure tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "trim"
sys.path.insert(0, str(TRIM))

import haygm_trim  # noqa: E402
import make_law_table  # noqa: E402


def swept_f3db():
    # read the code sweep straight from its file, without the generator
    rows = [line.split() for line in (TRIM / "code_sweep_tt.txt").read_text().splitlines()
            if line.startswith("code")]
    return [float(row[3]) for row in sorted(rows, key=lambda row: int(row[1]))]


def independent_pick(count, k=1.0, target=10e6):
    # recompute the pick straight from the swept law, without the table
    law = swept_f3db()
    predicted = [k * count * 50e3 * f / law[16] for f in law]
    code = min(range(32), key=lambda c: abs(predicted[c] - target))
    if code in (0, 31):
        step = abs(predicted[code] - predicted[1 if code == 0 else 30])
        if abs(predicted[code] - target) > step / 2:
            return None
    return code


def table_target():
    # the committed table's 27 C target, read from its text
    match = re.search(r"^target_mhz,([0-9.]+)$", (TRIM / "law_table.csv").read_text(), flags=re.M)
    return float(match.group(1)) * 1e6


@pytest.fixture(scope="module")
def law():
    # pick with k = 1 and a 10 MHz target so the counts below map onto codes directly
    return haygm_trim.Law(1.0, 10e6, haygm_trim.load_law(TRIM / "law_table.csv").f_rel)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(TRIM / "haygm_trim.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_committed_table_matches_its_generator():
    committed = haygm_trim.load_law(TRIM / "law_table.csv")
    assert (TRIM / "law_table.csv").read_text() == make_law_table.table_text()
    assert committed.k == pytest.approx(make_law_table.K_MEASURED)
    assert len(committed.f_rel) == 32 and committed.f_rel[16] == 1.0
    assert committed.target_hz == pytest.approx(make_law_table.target_hz(), rel=1e-6)


def test_target_centres_the_drift():
    # a corner drifting -4% at -40 C and -2% at 105 C has its band's middle at -2%
    assert make_law_table.drift_centre({"x": (9.6, 10.0, 9.8)}) == pytest.approx(-0.02)
    # a band that straddles 27 C: +2% and -6% give -2%
    assert make_law_table.drift_centre({"x": (10.2, 10.0, 9.4)}) == pytest.approx(-0.02)
    # the middles of the corners are averaged
    assert make_law_table.drift_centre({"a": (9.6, 10.0, 9.8), "b": (10.0, 10.0, 10.0)}) == pytest.approx(-0.01)
    assert make_law_table.target_hz({"x": (9.6, 10.0, 9.8)}) == pytest.approx(10e6 / 0.98)
    # the committed target lies above 10 MHz, since every corner drifts down from 27 C
    assert 10e6 < table_target() < 10.3e6


def test_target_moves_the_pick(law):
    # count 200 at k = 1 puts code 16 on 10 MHz; a target one step higher picks code 17
    higher = haygm_trim.Law(1.0, 10e6 * law.f_rel[17], law.f_rel)
    assert haygm_trim.pick_code(200, higher).code == 17
    assert independent_pick(200, target=10e6 * law.f_rel[17]) == 17


def test_count_200_gives_mid_code(law):
    trim = haygm_trim.pick_code(200, law)
    print(f"count 200: code {trim.code}, implied {trim.f_implied_hz:g} Hz")
    assert trim.code == 16 and trim.bits == (0, 0, 0, 0, 1)
    assert trim.f_implied_hz == pytest.approx(10e6)


def test_fast_and_slow_counts_move_the_code(law):
    fast = haygm_trim.pick_code(230, law)
    slow = haygm_trim.pick_code(170, law)
    print(f"count 230: code {fast.code}, count 170: code {slow.code}")
    assert fast.code < 16 < slow.code
    assert fast.code == independent_pick(230) and slow.code == independent_pick(170)
    assert fast.bits == tuple((fast.code >> bit) & 1 for bit in range(5))


@pytest.mark.parametrize("count", [100, 400, 163, 165, 293, 296])
def test_range_ends_follow_the_table(law, count):
    expected = independent_pick(count)
    print(f"count {count}: independent pick {expected}")
    if expected is None:
        with pytest.raises(haygm_trim.TrimError, match="needs a code beyond"):
            haygm_trim.pick_code(count, law)
    else:
        assert haygm_trim.pick_code(count, law).code == expected


@pytest.mark.parametrize("count, message", [
    (0, "outside 100 to 400"),
    (99, "outside 100 to 400"),
    (401, "outside 100 to 400"),
    (1023, "outside 100 to 400"),
    ("abc", "whole number"),
    ("", "whole number"),
    ("12.5", "whole number"),
    (12.5, "integer"),
    (None, "integer"),
    (True, "integer"),
])
def test_bad_counts_fail(law, count, message):
    with pytest.raises(haygm_trim.TrimError, match=message):
        haygm_trim.pick_code(count, law)


def test_cli_prints_code_and_pins():
    result = run_cli("--count", "230")
    print(result.stdout)
    assert result.returncode == 0
    code = independent_pick(230, make_law_table.K_MEASURED, table_target())
    assert f"code = {code}" in result.stdout
    for bit in range(5):
        assert f"t{bit} = {(code >> bit) & 1}" in result.stdout


@pytest.mark.parametrize("count", ["0", "1023", "abc", "", "12.5"])
def test_cli_fails_with_message(count):
    result = run_cli("--count", count)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "haygm_trim: error:" in result.stderr and "code =" not in result.stdout


@pytest.mark.parametrize("count", [100, 400])
def test_cli_range_ends_follow_the_table(count):
    # whether an end of the count range still trims depends on the law table's reach
    result = run_cli("--count", str(count))
    expected = independent_pick(count, make_law_table.K_MEASURED, table_target())
    print(f"count {count}: independent pick {expected}")
    if expected is None:
        assert result.returncode != 0
        assert "haygm_trim: error:" in result.stderr and "code =" not in result.stdout
    else:
        assert result.returncode == 0
        assert f"code = {expected}" in result.stdout


def test_bad_tables_fail(tmp_path):
    good = (TRIM / "law_table.csv").read_text()
    k_line = next(line for line in good.splitlines() if line.startswith("k,"))
    target_line = next(line for line in good.splitlines() if line.startswith("target_mhz,"))
    cases = {
        "absent": None,
        "no k": re.sub(r"^k,.*\n", "", good, flags=re.M),
        "bad k": re.sub(r"^k,.*$", "k,one", good, flags=re.M),
        "no target": re.sub(r"^target_mhz,.*\n", "", good, flags=re.M),
        "bad target": re.sub(r"^target_mhz,.*$", "target_mhz,ten", good, flags=re.M),
        "far target": re.sub(r"^target_mhz,.*$", "target_mhz,12.0", good, flags=re.M),
        "target first": "\n".join(
            {"k": target_line, "t": k_line}.get(line[:1], line) if line in (k_line, target_line) else line
            for line in good.splitlines()) + "\n",
        "short": "\n".join(good.splitlines()[:-1]) + "\n",
        "not rising": good.replace("\n5,", "\n5,9").replace("\n6,", "\n6,0"),
        "garbled": good.replace("\n7,", "\n7;"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.csv"
        if text is not None:
            path.write_text(text)
        with pytest.raises(haygm_trim.TrimError):
            haygm_trim.load_law(path)
    result = run_cli("--count", "200", "--table", str(tmp_path / "absent.csv"))
    assert result.returncode != 0 and "does not exist" in result.stderr


def test_garbled_sweep_fails(tmp_path):
    good = (TRIM / "code_sweep_tt.txt").read_text()
    for name, text in {"missing code": good.replace("code 7 ", "cod 7 "),
                       "short": "\n".join(good.splitlines()[:-1]) + "\n",
                       "not a number": good.replace("code 9 f3db_mhz ", "code 9 f3db_mhz x")}.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            make_law_table.swept_law(path)
