# Deck paths from a clone whose folder has capitals and a space

import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import haygm_bench  # noqa: E402

CLONE = "Clone Folder/HayGM"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def include_path(line):
    # ngspice reads a quoted path whole and an unquoted one up to the first space
    words = line.split(None, 1)
    rest = words[1] if len(words) > 1 else ""
    if rest.startswith('"'):
        return rest[1:rest.index('"', 1)]
    return rest.split()[0] if rest.split() else ""


def path_problems(lines, run_folder):
    """Every .include and d_cosim image that ngspice would miss when run in run_folder."""
    problems = []
    for line in lines:
        if line.lower().startswith(".include"):
            text = include_path(line)
            wanted = line.split(None, 1)[1].strip().strip('"')
            if text != wanted:
                problems.append(f"cut at a space: {line}")
            elif not (run_folder / text).is_file():
                problems.append(f"no such file from the run folder: {line}")
        for image in re.findall(r'sim_args\s*=\s*\[\s*"([^"]*)"', line):
            # ngspice lowercases the model line before d_cosim reads it
            if not (run_folder / image.lower()).is_file():
                problems.append(f"lost in lower case: {line}")
    return problems


@pytest.fixture
def clone(tmp_path, monkeypatch):
    # lay out a stand-in clone with the files the decks name
    root = tmp_path / CLONE
    for name in ["cells/haygm.spice", "benches/fixture.inc", "build/rtl/haygm_counter_cosim.vvp"]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("* stand-in\n")
    run_folder = root / "build/signoff/Run Folder"
    run_folder.mkdir(parents=True)
    for name in ["header.spice", "cells.spice"]:
        (run_folder / name).write_text("* stand-in\n")
    monkeypatch.setattr(haygm_bench, "ROOT", root)
    env = {"dir": run_folder, "header": run_folder / "header.spice", "netlist": run_folder / "cells.spice",
           "vdd": 1.2, "temp": 27.0, "corner": "tt"}
    return root, env


def test_command_bench_lines_survive_the_folder(clone):
    root, env = clone
    lines = haygm_bench.fixture(env, 16, tm_at=100e-9) + haygm_bench.counter(env)
    problems = path_problems(lines, env["dir"])
    print(f"checked {len(lines)} lines written in {env['dir']}")
    assert not problems, "\n".join(problems)
    assert sum(line.startswith(".include") for line in lines) == 4
    assert any("sim_args" in line for line in lines)


def test_checker_flags_cut_and_lowercased_paths(clone):
    root, env = clone
    vvp = root / "build/rtl/haygm_counter_cosim.vvp"
    unquoted = [f".include {root / 'cells' / 'haygm.spice'}"]
    absolute_image = [f'.model counter_model d_cosim simulation="ivlng" sim_args=["{vvp}"]']
    missing = ['.include "nowhere.spice"']
    assert path_problems(unquoted, env["dir"])[0].startswith("cut at a space")
    assert path_problems(absolute_image, env["dir"])[0].startswith("lost in lower case")
    assert path_problems(missing, env["dir"])[0].startswith("no such file")


def test_include_refuses_a_quote():
    with pytest.raises(haygm_bench.BenchError):
        haygm_bench.include('/tmp/odd"name.spice')


def test_plain_decks_name_paths_relative_to_their_folder():
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks, "no decks found in benches/"
    for deck in decks:
        for line in deck.read_text().splitlines():
            if line.lower().startswith(".include"):
                text = include_path(line)
                print(f"{deck.name}: {text}")
                assert "$ROOT" not in line and " " not in text, f"{deck.name}: {line}"
                assert (deck.parent / text).is_file(), f"{deck.name}: {line} names no file"


def test_counter_cosim_runs_from_the_folder(clone):
    # build the real counter into the clone and run the bench's own counter lines
    ngspice = tool("ngspice")
    tool("iverilog")
    root, env = clone
    build = subprocess.run(["sh", str(ROOT / "rtl" / "build.sh"), str(root / "build" / "rtl")],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    sources = ["Vclk clk 0 pulse(0 1.2 0 50p 50p 4.95n 10n)", "Vtm tm 0 pulse(0 1.2 100n 50p 50p 20u 40u)",
               "Vcmp cmp 0 pulse(0 1.2 3.3n 200p 200p 49.8n 100n)"]
    control = [".control", "tran 1n 13.6u", "let last = length(done) - 1", "let n = 0", "let weight = 1",
               "foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9",
               "  let n = n + weight * (v($bit)[last] gt 0.6)", "  let weight = weight * 2", "end",
               "let d = done[last] gt 0.6", "echo \"count = $&n\"", "echo \"done = $&d\"", ".endc"]
    lines = ["counter from a folder with capitals and a space", ".option num_threads=1"]
    lines += sources + haygm_bench.counter(env) + control + [".end", ""]
    (env["dir"] / "cosim.sp").write_text("\n".join(lines))
    print(f"running ngspice in {shlex.quote(str(env['dir']))}")
    result = subprocess.run([ngspice, "-b", "cosim.sp"], cwd=env["dir"], capture_output=True, text=True,
                            timeout=300)
    figures = dict(re.findall(r"^(count|done) = (\S+)", result.stdout, re.MULTILINE))
    print(f"co-simulation figures: {figures}")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "Unable to open" not in result.stdout + result.stderr
    assert abs(int(figures["count"]) - 200) <= 1
    assert figures["done"] == "1"
