# Trim procedure tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "trim"
POINTS_CASE = ROOT / "tests" / "cases" / "trim_points.csv"
sys.path.insert(0, str(TRIM))

import haygm_trim  # noqa: E402
import make_law_table  # noqa: E402

HEADER = "process,vdd,temp,count,f_osc_mhz,x_amp_mvpp,y_amp_mvpp,f3db_over_fosc,match_err_pct,status"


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


def table_value(name):
    # one value of the committed table, read from its text
    match = re.search(rf"^{re.escape(name)},([0-9.]+)$", (TRIM / "law_table.csv").read_text(), flags=re.M)
    return float(match.group(1))


def table_target():
    return table_value("target_mhz") * 1e6


def table_k(vdd):
    # k of the committed table at a supply, interpolated here without the trim procedure
    supplies = [1.08, 1.2, 1.32]
    values = [table_value(f"k_{supply:g}") for supply in supplies]
    if vdd <= 1.2:
        return values[0] + (values[1] - values[0]) * (vdd - 1.08) / 0.12
    return values[1] + (values[2] - values[1]) * (vdd - 1.2) / 0.12


@pytest.fixture(scope="module")
def f_rel():
    return haygm_trim.load_law(TRIM / "law_table.csv").f_rel


@pytest.fixture(scope="module")
def law(f_rel):
    # pick with k = 1 and a 10 MHz target so the counts below map onto codes directly
    return haygm_trim.Law((1.0, 1.0, 1.0), 10e6, f_rel)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(TRIM / "haygm_trim.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def points_text(rows):
    # a points file from (process, vdd, temp, ratio or None, status) rows
    lines = ["# trim points written by tests/test_trim.py", HEADER]
    for process, vdd, temp, ratio, status in rows:
        figures = "" if ratio is None else ratio
        count = "200,10.0,200.0,170.0" if status == "finished" else ",,,"
        error = "0.1" if status == "finished" else ""
        lines.append(f"{process},{vdd},{temp},{count},{figures},{error},{status}")
    return "\n".join(lines) + "\n"


# At 27 C the greatest comes before the least at 1.08 V and the least first at 1.2 V, and one failed point has a
# ratio far off. The ends at 1.08 and 1.32 V lie outside the trim points' range on either side, and the two
# unfinished ends would move k a long way if they were not left out.
KNOWN_ROWS = [
    ("tt", "1.08", "27", 1.03, "finished"), ("ss", "1.08", "27", 0.98, "finished"),
    ("ff", "1.08", "27", 0.5, "failed"),
    ("tt", "1.2", "27", 0.99, "finished"), ("ss", "1.2", "27", 1.01, "finished"),
    ("ff", "1.2", "27", 1.0, "finished"),
    ("tt", "1.32", "27", 1.04, "finished"), ("ss", "1.32", "27", 1.0, "finished"),
    ("ff", "1.32", "27", None, "stopped"),
    ("ss", "1.08", "-40", 1.0, "finished"), ("ss", "1.08", "105", 1.01, "finished"),
    ("ss", "1.32", "-40", 1.02, "finished"), ("ss", "1.32", "105", 1.05, "finished"),
    ("ff", "1.08", "-40", 0.96, "finished"), ("ff", "1.08", "105", None, "no run folder"),
    ("ff", "1.32", "-40", 0.2, "swing 90.0 mVpp outside 120 to 250 mVpp"), ("ff", "1.32", "105", 0.97, "finished"),
]


@pytest.fixture
def known_points(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text(points_text(KNOWN_ROWS))
    return path


def test_committed_table_matches_its_generator():
    # the committed table must come from the trim points and the ends, so a missing points file fails here
    assert make_law_table.POINTS.is_file(), (
        f"{make_law_table.POINTS} is missing, so the committed law table cannot be checked against it")
    committed = haygm_trim.load_law(TRIM / "law_table.csv")
    fits, _ = make_law_table.law_fit()
    print("k per supply:", committed.k_per_supply)
    assert (TRIM / "law_table.csv").read_text() == make_law_table.table_text()
    assert committed.k_per_supply == pytest.approx([fits[vdd].k for vdd in haygm_trim.SUPPLIES], abs=1e-6)


def test_committed_table_reads():
    committed = haygm_trim.load_law(TRIM / "law_table.csv")
    swept = swept_f3db()
    print("k per supply:", committed.k_per_supply)
    assert len(committed.k_per_supply) == 3
    assert len(committed.f_rel) == 32 and committed.f_rel[16] == 1.0
    assert committed.f_rel == pytest.approx([f / swept[16] for f in swept], abs=1e-6)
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
    higher = haygm_trim.Law(law.k_per_supply, 10e6 * law.f_rel[17], law.f_rel)
    assert haygm_trim.pick_code(200, higher, 1.2).code == 17
    assert independent_pick(200, target=10e6 * law.f_rel[17]) == 17


def test_count_200_gives_mid_code(law):
    trim = haygm_trim.pick_code(200, law, 1.2)
    print(f"count 200: code {trim.code}, implied {trim.f_implied_hz:g} Hz")
    assert trim.code == 16 and trim.bits == (0, 0, 0, 0, 1)
    assert trim.f_implied_hz == pytest.approx(10e6)
    assert trim.vdd == 1.2 and trim.k == 1.0


def test_fast_and_slow_counts_move_the_code(law):
    fast = haygm_trim.pick_code(230, law, 1.2)
    slow = haygm_trim.pick_code(170, law, 1.2)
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
            haygm_trim.pick_code(count, law, 1.2)
    else:
        assert haygm_trim.pick_code(count, law, 1.2).code == expected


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
        haygm_trim.pick_code(count, law, 1.2)


@pytest.mark.parametrize("k_per_supply", [(0.97, 1.0, 1.06), (1.06, 1.0, 0.97), (0.9956, 0.9982, 1.00645)])
def test_k_at_the_trim_supplies_and_between(f_rel, k_per_supply):
    law = haygm_trim.Law(k_per_supply, 10e6, f_rel)
    low, middle, high = k_per_supply
    print(f"k per supply {k_per_supply}")

    # check the table's own values at the trim supplies
    assert haygm_trim.k_at(law, 1.08) == low
    assert haygm_trim.k_at(law, 1.2) == middle
    assert haygm_trim.k_at(law, 1.32) == high
    assert haygm_trim.k_at(law, "1.20") == middle

    # check the straight line between them
    assert haygm_trim.k_at(law, 1.14) == pytest.approx((low + middle) / 2, abs=1e-12)
    assert haygm_trim.k_at(law, 1.11) == pytest.approx(low + (middle - low) / 4, abs=1e-12)
    assert haygm_trim.k_at(law, 1.29) == pytest.approx(middle + (high - middle) * 3 / 4, abs=1e-12)
    assert haygm_trim.k_at(law, "1.26") == pytest.approx((middle + high) / 2, abs=1e-12)


@pytest.mark.parametrize("vdd, message", [
    (1.07, "outside 1.08 to 1.32 V"),
    (1.0799, "outside 1.08 to 1.32 V"),
    (1.3201, "outside 1.08 to 1.32 V"),
    ("1.5", "outside 1.08 to 1.32 V"),
    (0, "outside 1.08 to 1.32 V"),
    (-1.2, "outside 1.08 to 1.32 V"),
    ("abc", "not a number"),
    ("", "not a number"),
    ("1.2V", "not a number"),
    ("nan", "not a number"),
    ("inf", "not a number"),
    (None, "number of volts"),
    (True, "number of volts"),
])
def test_bad_supplies_fail(law, vdd, message):
    with pytest.raises(haygm_trim.TrimError, match=message):
        haygm_trim.k_at(law, vdd)
    with pytest.raises(haygm_trim.TrimError, match=message):
        haygm_trim.pick_code(200, law, vdd)


@pytest.mark.parametrize("k_per_supply", [(0.97, 1.0, 1.03), (1.03, 1.0, 0.97)])
def test_supply_picks_its_own_k(f_rel, k_per_supply):
    law = haygm_trim.Law(k_per_supply, 10e6, f_rel)
    low = haygm_trim.pick_code(200, law, 1.08)
    middle = haygm_trim.pick_code(200, law, 1.2)
    high = haygm_trim.pick_code(200, law, 1.32)
    between = haygm_trim.pick_code(200, law, 1.14)
    print(f"k per supply {k_per_supply}: count 200 gives codes {low.code}, {middle.code}, {high.code}, "
          f"{between.code} at 1.08, 1.2, 1.32 and 1.14 V")
    assert low.code == independent_pick(200, k_per_supply[0])
    assert high.code == independent_pick(200, k_per_supply[2])
    assert middle.code == 16 and low.code != high.code
    assert (low.code > 16 > high.code) == (k_per_supply[0] < k_per_supply[2])
    assert between.code == independent_pick(200, (k_per_supply[0] + k_per_supply[1]) / 2)
    assert low.f_implied_hz == pytest.approx(k_per_supply[0] * 10e6)


@pytest.mark.parametrize("vdd", ["1.08", "1.2", "1.32", "1.15"])
def test_cli_prints_code_and_pins(vdd):
    result = run_cli("--count", "230", "--vdd", vdd)
    print(result.stdout)
    assert result.returncode == 0
    k = table_k(float(vdd))
    code = independent_pick(230, k, table_target())
    assert f"vdd = {float(vdd):g}" in result.stdout
    k_printed = float(re.search(r"^k = ([0-9.]+)$", result.stdout, flags=re.M).group(1))
    assert k_printed == pytest.approx(k, abs=1e-6)
    assert f"code = {code}" in result.stdout
    for bit in range(5):
        assert f"t{bit} = {(code >> bit) & 1}" in result.stdout


@pytest.mark.parametrize("count", ["0", "1023", "abc", "", "12.5"])
def test_cli_fails_with_message(count):
    result = run_cli("--count", count, "--vdd", "1.2")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "haygm_trim: error:" in result.stderr and "code =" not in result.stdout


@pytest.mark.parametrize("vdd, message", [
    ("1.07", "supply 1.07 V is outside 1.08 to 1.32 V"),
    ("1.33", "supply 1.33 V is outside 1.08 to 1.32 V"),
    ("0", "supply 0 V is outside 1.08 to 1.32 V"),
    ("abc", "supply 'abc' is not a number of volts"),
    ("1,2", "supply '1,2' is not a number of volts"),
    ("", "supply '' is not a number of volts"),
])
def test_cli_refuses_a_bad_supply(vdd, message):
    result = run_cli("--count", "200", "--vdd", vdd)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert f"haygm_trim: error: {message}" in result.stderr and "code =" not in result.stdout


def test_cli_needs_the_supply():
    result = run_cli("--count", "200")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "--vdd" in result.stderr and "code =" not in result.stdout


@pytest.mark.parametrize("count", [100, 400])
@pytest.mark.parametrize("vdd", ["1.08", "1.32"])
def test_cli_range_ends_follow_the_table(count, vdd):
    # whether an end of the count range still trims depends on the law table's reach
    result = run_cli("--count", str(count), "--vdd", vdd)
    expected = independent_pick(count, table_k(float(vdd)), table_target())
    print(f"count {count} at {vdd} V: independent pick {expected}")
    if expected is None:
        assert result.returncode == 1
        assert "haygm_trim: error:" in result.stderr and "code =" not in result.stdout
    else:
        assert result.returncode == 0
        assert f"code = {expected}" in result.stdout


def test_bad_tables_fail(tmp_path):
    good = (TRIM / "law_table.csv").read_text()
    lines = good.splitlines()
    k_rows = {name: next(line for line in lines if line.startswith(f"{name},"))
              for name in ("k_1.08", "k_1.2", "k_1.32", "target_mhz")}

    def reorder(order):
        # the rows k_1.08 to target_mhz in another order, where they stood
        places = [index for index, line in enumerate(lines) if line in k_rows.values()]
        moved = list(lines)
        for place, name in zip(places, order):
            moved[place] = k_rows[name]
        return "\n".join(moved) + "\n"

    cases = {
        "absent": (None, "does not exist"),
        "no k_1.08": (good.replace(k_rows["k_1.08"] + "\n", ""), "'k_1.08,<value>'"),
        "no k_1.2": (good.replace(k_rows["k_1.2"] + "\n", ""), "'k_1.2,<value>'"),
        "no k_1.32": (good.replace(k_rows["k_1.32"] + "\n", ""), "'k_1.32,<value>'"),
        "one k": (re.sub(r"^k_1\.08,(.*)\n(k_.*\n)+", r"k,\1\n", good, flags=re.M), "'k_1.08,<value>'"),
        "k_1.32 first": (reorder(["k_1.32", "k_1.2", "k_1.08", "target_mhz"]), "'k_1.08,<value>'"),
        "k_1.2 last": (reorder(["k_1.08", "k_1.32", "k_1.2", "target_mhz"]), "'k_1.2,<value>'"),
        "target among k": (reorder(["k_1.08", "target_mhz", "k_1.2", "k_1.32"]), "'k_1.2,<value>'"),
        "bad k": (good.replace(k_rows["k_1.2"], "k_1.2,one"), "not a number"),
        "negative k": (good.replace(k_rows["k_1.32"], "k_1.32,-1.0"), "positive"),
        "k row with a unit": (good.replace(k_rows["k_1.2"], k_rows["k_1.2"] + ",V"), "'k_1.2,<value>'"),
        "no target": (good.replace(k_rows["target_mhz"] + "\n", ""), "target_mhz"),
        "bad target": (good.replace(k_rows["target_mhz"], "target_mhz,ten"), "not a number"),
        "far target": (good.replace(k_rows["target_mhz"], "target_mhz,12.0"), "within 5%"),
        "short": ("\n".join(lines[:-1]) + "\n", "expected 32 codes"),
        "not rising": (good.replace("\n5,", "\n5,9").replace("\n6,", "\n6,0"), "rise with code"),
        "garbled": (good.replace("\n7,", "\n7;"), "expected code 7"),
    }
    for name, (text, message) in cases.items():
        print(f"table {name}")
        path = tmp_path / f"{name.replace(' ', '_')}.csv"
        if text is not None:
            assert text != good
            path.write_text(text)
        with pytest.raises(haygm_trim.TrimError, match=re.escape(message)):
            haygm_trim.load_law(path)
    result = run_cli("--count", "200", "--vdd", "1.2", "--table", str(tmp_path / "k_1.32_first.csv"))
    assert result.returncode == 1 and "'k_1.08,<value>'" in result.stderr
    result = run_cli("--count", "200", "--vdd", "1.2", "--table", str(tmp_path / "absent.csv"))
    assert result.returncode == 1 and "does not exist" in result.stderr


def test_garbled_sweep_fails(tmp_path):
    good = (TRIM / "code_sweep_tt.txt").read_text()
    for name, text in {"missing code": good.replace("code 7 ", "cod 7 "),
                       "short": "\n".join(good.splitlines()[:-1]) + "\n",
                       "not a number": good.replace("code 9 f3db_mhz ", "code 9 f3db_mhz x")}.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            make_law_table.swept_law(path)


def test_fit_takes_the_middle_of_each_supply(known_points):
    fits, left_out = make_law_table.law_fit(known_points)
    for vdd, fit in fits.items():
        print(f"{vdd:g} V: k {fit.k:.6f}, farthest {fit.distance_pct:.3f}%, {fit.points} points")

    # check k and the farthest point at each supply, where the ends set the least at 1.08 V and both at 1.32 V
    assert fits[1.08].k == pytest.approx(0.995) and fits[1.08].points == 5
    assert fits[1.08].distance_pct == pytest.approx(0.035 / 0.995 * 100)
    assert fits[1.2].k == pytest.approx(1.0) and fits[1.2].points == 3
    assert fits[1.2].distance_pct == pytest.approx(1.0)
    assert fits[1.32].k == pytest.approx(1.01) and fits[1.32].points == 5
    assert fits[1.32].distance_pct == pytest.approx(0.04 / 1.01 * 100)

    # check that the points that did not finish are left out and named, the ends among them
    assert [(point.process, point.vdd, point.temp, point.status) for point in left_out] == [
        ("ff", 1.08, 27.0, "failed"), ("ff", 1.32, 27.0, "stopped"), ("ff", 1.08, 105.0, "no run folder"),
        ("ff", 1.32, -40.0, "swing 90.0 mVpp outside 120 to 250 mVpp")]


def test_ends_move_k(known_points, tmp_path):
    # the same trim points without a single finished end give k from 27 C alone
    rows = [row if row[2] == "27" else row[:3] + (None, "no run folder") for row in KNOWN_ROWS]
    path = tmp_path / "no_ends.csv"
    path.write_text(points_text(rows))
    alone, left_out = make_law_table.law_fit(path)
    with_ends, _ = make_law_table.law_fit(known_points)
    print({vdd: (alone[vdd].k, with_ends[vdd].k) for vdd in alone})
    assert len(left_out) == 10
    assert alone[1.08].k == pytest.approx(1.005) and alone[1.32].k == pytest.approx(1.02)
    assert with_ends[1.08].k == pytest.approx(0.995) and with_ends[1.32].k == pytest.approx(1.01)
    assert alone[1.2].k == with_ends[1.2].k == pytest.approx(1.0)


def test_fit_of_explicit_points():
    # least and greatest in either order, one or many points a supply, an end outside the trim points' range
    point = make_law_table.Point
    fits = make_law_table.fit_k([point("tt", 1.2, 27.0, 1.02), point("ss", 1.2, 27.0, 0.96),
                                 point("tt", 1.08, 27.0, 0.95), point("ss", 1.08, 27.0, 0.97),
                                 point("ff", 1.08, 27.0, 0.96), point("tt", 1.32, 27.0, 1.1),
                                 point("ss", 1.32, 105.0, 1.14)])
    assert fits[1.2].k == pytest.approx(0.99) and fits[1.2].distance_pct == pytest.approx(0.03 / 0.99 * 100)
    assert fits[1.08].k == pytest.approx(0.96) and fits[1.08].distance_pct == pytest.approx(0.01 / 0.96 * 100)
    assert fits[1.32].k == pytest.approx(1.12) and fits[1.32].distance_pct == pytest.approx(0.02 / 1.12 * 100)
    assert fits[1.32].points == 2
    with pytest.raises(make_law_table.PointsError, match="no finished point at 1.32 V"):
        make_law_table.fit_k([point("tt", 1.2, 27.0, 1.0), point("tt", 1.08, 27.0, 1.0)])


def test_generator_writes_the_fit(known_points, tmp_path, capsys):
    output = tmp_path / "law_table.csv"
    status = make_law_table.main(["--points", str(known_points), "--output", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "k at 1.08 V = 0.995000 from 5 points" in printed
    assert "left out ff at 1.32 V, 27 C, not finished (stopped)" in printed
    assert "left out ff at 1.32 V, -40 C, not finished (swing 90.0 mVpp outside 120 to 250 mVpp)" in printed

    # check the rows and comments of the written table, and that the trim procedure reads it
    text = output.read_text()
    assert re.search(r"^k_1\.08,0\.995000\nk_1\.2,1\.000000\nk_1\.32,1\.010000\n", text, flags=re.M)
    assert "# greatest distance of a point from its k: 3.52% at 1.08 V, 1.00% at 1.2 V, 3.96% at 1.32 V\n" in text
    assert ("# left out of the fit, not finished: ff at 1.08 V, 27 C (failed), ff at 1.32 V, 27 C (stopped), "
            "ff at 1.08 V, 105 C (no run folder), ff at 1.32 V, -40 C (swing 90.0 mVpp outside 120 to 250 mVpp)\n"
            ) in text
    assert "'Test mode at the trim points and the temperature ends'" in text
    assert "the temperature ends (ss and ff at -40 and 105 C)" in text
    assert "ss at 1.08 V, -40 C and ff at 1.32 V, 105 C" not in text
    assert haygm_trim.load_law(output).k_per_supply == pytest.approx((0.995, 1.0, 1.01))


def test_points_case_reads():
    finished, left_out = make_law_table.read_points(POINTS_CASE)
    print(f"{len(finished)} finished, left out {left_out}")
    assert len(finished) == 15
    assert [(point.process, point.vdd, point.temp) for point in left_out] == [("ff", 1.08, 27.0),
                                                                              ("ff", 1.32, 105.0)]
    assert [point.temp for point in finished].count(-40.0) == 4 and [point.temp for point in finished].count(105.0) == 3


def test_bad_points_fail(tmp_path, capsys):
    good = points_text(KNOWN_ROWS)
    lines = good.splitlines()
    cases = {
        "absent": (None, "does not exist"),
        "empty": ("", "first line must be a '#' comment"),
        "no comment": ("\n".join(lines[1:]) + "\n", "first line must be a '#' comment"),
        "no header": ("\n".join(lines[:1] + lines[2:]) + "\n", "expected the header"),
        "only comment": (lines[0] + "\n", "no header line"),
        "renamed column": (good.replace("f3db_over_fosc", "ratio"), "expected the header"),
        "short row": (good.replace(",1.03,0.1,finished", ",1.03,finished"), "expected 10 fields"),
        "bad process": (good.replace("tt,1.2,", "typ,1.2,"), "process 'typ'"),
        "off supply": (good.replace("tt,1.2,", "tt,1.1,"), "none of the trim supplies"),
        "bad supply": (good.replace("tt,1.2,", "tt,high,"), "vdd 'high' is not a number"),
        "bad temperature": (good.replace("ss,1.08,-40,", "ss,1.08,cold,"), "temp 'cold' is not a number"),
        "hot trim point": (good.replace("tt,1.2,27,", "tt,1.2,105,"),
                           "tt at 1.2 V, 105 C is neither a trim point nor a temperature end"),
        "unknown temperature": (good.replace("ss,1.08,-40,", "ss,1.08,0,"),
                                "ss at 1.08 V, 0 C is neither a trim point nor a temperature end"),
        "tt at an end": (good.replace("ss,1.32,105,", "tt,1.32,105,"),
                         "tt at 1.32 V, 105 C is neither a trim point nor a temperature end"),
        "end at 1.2 V": (good.replace("ff,1.08,-40,", "ff,1.2,-40,"),
                         "ff at 1.2 V, -40 C is neither a trim point nor a temperature end"),
        "twice": (good.replace("ss,1.2,", "tt,1.2,"), "tt at 1.2 V, 27 C appears twice"),
        "end twice": (good.replace("ss,1.08,105,", "ss,1.08,-40,"), "ss at 1.08 V, -40 C appears twice"),
        "missing trim point": ("\n".join(line for line in lines if not line.startswith("ss,1.32,27,")) + "\n",
                               "no row for ss at 1.32 V, 27 C"),
        "missing end": ("\n".join(line for line in lines if not line.startswith("ff,1.32,105,")) + "\n",
                        "no row for ff at 1.32 V, 105 C"),
        "no ends": ("\n".join(lines[:11]) + "\n",
                    "no row for ss at 1.08 V, -40 C, ss at 1.08 V, 105 C, ss at 1.32 V, -40 C, ss at 1.32 V, 105 C, "
                    "ff at 1.08 V, -40 C, ff at 1.08 V, 105 C, ff at 1.32 V, -40 C, ff at 1.32 V, 105 C"),
        "blank ratio": (good.replace(",1.03,0.1,finished", ",,0.1,finished"), "f3db_over_fosc '' is not a number"),
        "bad ratio": (good.replace(",1.03,0.1,finished", ",x,0.1,finished"), "f3db_over_fosc 'x' is not"),
        "zero ratio": (good.replace(",1.03,0.1,finished", ",0,0.1,finished"), "must be positive"),
        "bad count": (good.replace("tt,1.2,27,200,", "tt,1.2,27,20.5,"), "count '20.5'"),
        "no status": (good.replace(",0.99,0.1,finished", ",0.99,0.1,"), "status is empty"),
        "all failed at a supply": (good.replace("1.08,27,200,10.0,200.0,170.0,1.03,0.1,finished",
                                                "1.08,27,,,,,,,failed")
                                   .replace("1.08,27,200,10.0,200.0,170.0,0.98,0.1,finished",
                                            "1.08,27,,,,,,,failed"), "no trim point at 1.08 V, 27 C finished"),
    }
    for name, (text, message) in cases.items():
        print(f"points {name}")
        path = tmp_path / f"{name.replace(' ', '_')}.csv"
        if text is not None:
            assert text != good
            path.write_text(text)
        with pytest.raises(make_law_table.PointsError, match=re.escape(message)):
            make_law_table.law_fit(path)

        # the command fails too, and writes no table
        output = tmp_path / "law_table.csv"
        assert make_law_table.main(["--points", str(path), "--output", str(output)]) == 1
        assert "make_law_table: error: " in capsys.readouterr().err and not output.exists()
