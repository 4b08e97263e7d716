# CMFB loop-break rewriting tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches.cmfb_bench import BenchError, break_cmfb_loops, subckt  # noqa: E402

CMFB_PORTS = ["outp", "outn", "vref", "cmc", "vbn", "vdd", "vss"]


def broken(name, text=None):
    text = text if text is not None else (CASES / name).read_text()
    return break_cmfb_loops(text, CMFB_PORTS, top="small_top", name="small_top_break")


def test_both_outputs_are_cut_and_brought_out():
    text, ports, extra = broken("cmfb_top.spice")
    print(text)
    assert ports == ["inp", "inn", "outp", "outn", "vdd", "vss"]
    assert extra == ["cmcx_amp", "cmcx", "cmcy_amp", "cmcy"]
    new_ports, body = subckt(text, "small_top_break")
    assert new_ports == ports + extra
    lines = [line.split(";")[0].split() for line in body]
    by_name = {words[0]: words for words in lines if words}
    assert by_name["XCMX"][1:9] == ["xp", "xn", "vref", "cmcx_amp", "vbn", "vdd", "vss", "haygm_cmfb"]
    assert by_name["XCMY"][1:9] == ["outp", "outn", "vref", "cmcy_amp", "vbn", "vdd", "vss", "haygm_cmfb"]
    assert by_name["XG1"][7] == "cmcx" and by_name["XG3"][7] == "cmcx" and by_name["XG2"][7] == "cmcy"
    assert by_name["XC2"] == ["XC2", "outp", "outn", "cap_cmim", "w=20u", "l=20u"]


def test_missing_cmfb_instance_fails():
    with pytest.raises(BenchError, match="exactly two haygm_cmfb instances.*found 1"):
        broken("cmfb_top_one_loop.spice")


def test_cmfb_on_unexpected_nodes_fails():
    text = (CASES / "cmfb_top.spice").read_text().replace("XCMX xp xn", "XCMX xp xq")
    with pytest.raises(BenchError, match="XCMX senses xp xq"):
        broken(None, text)


def test_cmfb_output_without_loads_fails():
    text = (CASES / "cmfb_top.spice").read_text().replace("vbp cmcy vdd", "vbp cmcz vdd")
    with pytest.raises(BenchError, match="cmcy, which no other instance"):
        broken(None, text)


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit small_top"):
        broken(None, "* empty\n")


def test_real_top_level_breaks():
    cmfb_ports, _ = subckt((ROOT / "cells" / "haygm_cmfb.spice").read_text(), "haygm_cmfb")
    _, _, extra = break_cmfb_loops((ROOT / "cells" / "haygm.spice").read_text(), cmfb_ports)
    assert extra == ["cmcx_amp", "cmcx", "cmcy_amp", "cmcy"]


# the loop figures follow ngspice's meas: gain at the first point, first falling 0 dB crossing, phase there
def test_loop_figures_of_a_one_pole_loop():
    import numpy as np
    from benches.cmfb_bench import loop_figures
    frequency = np.logspace(3, 9, 121)
    loop_gain = 100 / (1 + 1j * frequency / 1e5)
    gain_db, unity, margin = loop_figures(frequency, loop_gain)
    assert abs(gain_db - 40) < 1e-3
    assert abs(unity - 1e7) / 1e7 < 0.02
    assert abs(margin - 90.6) < 0.5


def test_loop_figures_fail_without_a_crossing():
    import numpy as np
    import pytest
    from benches.cmfb_bench import loop_figures
    from benches.haygm_bench import BenchError
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(BenchError):
        loop_figures(frequency, 0.5 / (1 + 1j * frequency / 1e5))
