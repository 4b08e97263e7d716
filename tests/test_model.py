# Behavioural model tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import haygm_model  # noqa: E402
from model.haygm_model import ModelError  # noqa: E402


def test_model_compiles(tmp_path):
    osdi = haygm_model.compile_model(tmp_path)
    print(f"compiled {osdi.name}, {osdi.stat().st_size} bytes")
    assert osdi.is_file() and osdi.stat().st_size > 0


def test_defaults_give_a_second_order_low_pass(tmp_path):
    response = haygm_model.ac_response(tmp_path)
    freq, gain = response["freq"], 20 * np.log10(np.abs(response["response"]))
    print(f"f-3dB {response['f3db_mhz']:.3f} MHz, DC gain {response['dc_gain_db']:.3f} dB, "
          f"f0 {response['f0_mhz']:.3f} MHz, Q {response['q']:.4f}")
    assert abs(response["dc_gain_db"]) < 0.5
    assert response["f3db_mhz"] == pytest.approx(10, rel=0.1)
    assert response["q"] == pytest.approx(0.707, abs=0.05)

    # check the roll-off a decade above the corner
    slope = np.interp(np.log10(100e6), np.log10(freq), gain) - np.interp(np.log10(30e6), np.log10(freq), gain)
    print(f"{slope / np.log10(100 / 30):.1f} dB per decade from 30 to 100 MHz")
    assert slope / np.log10(100 / 30) == pytest.approx(-40, abs=4)


def test_test_mode_oscillates(tmp_path):
    edges, tm_rise = haygm_model.test_mode_edges(tmp_path)
    steady = np.diff(edges[len(edges) // 2:])
    f_osc_mhz = 1 / (2 * steady.mean()) / 1e6
    print(f"{len(edges)} sign changes after tm rises at {tm_rise * 1e9:.2f} ns, {f_osc_mhz:.3f} MHz")
    assert all(edge > tm_rise for edge in edges)
    assert all(later > earlier for earlier, later in zip(edges, edges[1:]))
    assert f_osc_mhz == pytest.approx(9.7, rel=0.1)


def test_no_negative_gm_does_not_oscillate(tmp_path):
    time, vx = haygm_model.test_mode(tmp_path, {"gneg": 0})
    with pytest.raises(ModelError, match="oscillat|decaying|sign changes"):
        haygm_model.oscillation(time, vx, haygm_model.TM_AT)


@pytest.mark.parametrize("params", [{"g": "354u"}, {"g": float("nan")}, {"g": -1e-4}, {"gm": 1e-4},
                                    {"acm": None}, {"c1": True}])
def test_garbled_parameter_fails(tmp_path, params):
    with pytest.raises(ModelError) as error:
        haygm_model.ac_response(tmp_path, params)
    print(error.value)
    assert not (tmp_path / "model_ac.sp").exists()


def test_missing_parameter_fails():
    params = haygm_model.defaults()
    assert haygm_model.model_card(params, complete=True).startswith(".model ")
    del params["ilim"]
    with pytest.raises(ModelError, match="ilim"):
        haygm_model.model_card(params, complete=True)


def test_missing_source_fails(tmp_path):
    with pytest.raises(ModelError):
        haygm_model.compile_model(tmp_path, source=tmp_path / "absent.va")
