# Counter simulation, synthesis and co-simulation tests

import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so this check cannot run"
    return path


def run(command, cwd, timeout=300):
    print("running:", " ".join(str(part) for part in command))
    start = time.monotonic()
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True, timeout=timeout)
    print(f"finished in {time.monotonic() - start:.1f} s with code {result.returncode}")
    return result


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_counter")
    image = folder / "tb_counter.vvp"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-o", image,
                  CASES / "tb_counter.sv", RTL / "haygm_counter.sv"], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return folder, image


@pytest.mark.parametrize("half_period_ns, expected", [(50.0, 200), (68.3, 146)])
def test_counter_counts_both_edges(testbench, half_period_ns, expected):
    folder, image = testbench
    result = run([tool("vvp"), "-n", image, f"+cmp_half_ns={half_period_ns}", f"+expected={expected}"], folder)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "tb_counter: PASS" in result.stdout
    assert "FAIL" not in result.stdout
    assert result.stdout.count("tb_counter: ok") == 6


def test_counter_synthesises(tmp_path):
    # copy the source in, because read_slang takes a path with a space as two files
    shutil.copyfile(RTL / "haygm_counter.sv", tmp_path / "haygm_counter.sv")
    script = "read_slang haygm_counter.sv; synth -top haygm_counter; check -assert; stat"
    result = run([tool("yosys"), "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    assert not re.search(r"\$_DLATCH|\$dlatch", result.stdout), "synthesis inferred a latch"
    flops = sum(int(number) for number in re.findall(r"(\d+)\s+\$_S?DFFE?_\w*", result.stdout.split("Printing statistics")[-1]))
    print(f"flip-flops after synthesis: {flops}")
    assert flops == 27


def test_cosim_deck_counts_200(tmp_path):
    ngspice = tool("ngspice")
    tool("iverilog")
    result = run([RTL / "build.sh", tmp_path / "build" / "rtl"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.copyfile(ROOT / "benches" / "counter_cosim.sp", tmp_path / "counter_cosim.sp")
    result = run([ngspice, "-b", "counter_cosim.sp"], tmp_path)
    figures = dict(re.findall(r"^(count|done) = (\S+)", result.stdout, re.MULTILINE))
    print(f"co-simulation figures: {figures}")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert abs(int(figures["count"]) - 200) <= 1
    assert figures["done"] == "1"
