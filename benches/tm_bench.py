"""Test-mode count against the ac corner at the same code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import ac_response, bench_main, environment, test_mode  # noqa: E402
from trim import haygm_trim  # noqa: E402

MID_CODE = 16


def main():
    env = environment()

    # run test mode and the ac sweep at the corner's own temperature
    oscillation = test_mode(env, MID_CODE, env["temp"])
    response = ac_response(env, MID_CODE, [env["temp"]])[0]

    # compare the implied corner with the measured one
    implied_mhz = haygm_trim.implied_f3db_hz(oscillation["count"], haygm_trim.load_law(), env["vdd"]) / 1e6
    match_err_pct = (implied_mhz / response["f3db_mhz"] - 1) * 100
    print(f"count = {oscillation['count']}")
    print(f"f_osc_mhz = {oscillation['f_osc_mhz']:.4f}")
    print(f"implied_f3db_mhz = {implied_mhz:.4f}")
    print(f"ac_f3db_mhz = {response['f3db_mhz']:.4f}")
    print(f"f3db_over_fosc = {response['f3db_mhz'] / oscillation['f_osc_mhz']:.4f}")
    print(f"x_amp_mvpp = {oscillation['x_amp_mvpp']:.1f}")
    print(f"y_amp_mvpp = {oscillation['y_amp_mvpp']:.1f}")
    print(f"match_err_pct = {match_err_pct:.3f}")


if __name__ == "__main__":
    bench_main(main, "tm")
