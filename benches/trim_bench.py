"""Trim at 27 C, then the corner, peaking and noise at -40, 27 and 105 C"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import ac_response, bench_main, environment, trim_at_27c  # noqa: E402

MID_CODE = 16
TEMPS = [-40, 27, 105]
TARGET_MHZ = 10.0


def main():
    env = environment()

    # trim once at 27 C
    trim, oscillation = trim_at_27c(env)
    code = trim.code

    # measure untrimmed and trimmed with the code held
    untrimmed = ac_response(env, MID_CODE, TEMPS, name="ac_untrimmed")
    trimmed = ac_response(env, code, TEMPS, name="ac_trimmed", noise=True)

    # the test-mode constant where the trim uses it: mid code and 27 C, the count's implied f-3dB against ac
    room = untrimmed[TEMPS.index(27)]
    implied_mhz = trim.f_implied_hz / 1e6
    print(f"f_osc_mhz_27c = {oscillation['f_osc_mhz']:.4f}")
    print(f"x_amp_mvpp_27c = {oscillation['x_amp_mvpp']:.1f}")
    print(f"f3db_over_fosc_27c = {room['f3db_mhz'] / oscillation['f_osc_mhz']:.4f}")
    print(f"match_27c_pct = {(implied_mhz / room['f3db_mhz'] - 1) * 100:.3f}")
    for before, after in zip(untrimmed, trimmed):
        print(f"f3db_untrimmed_err_pct = {(before['f3db_mhz'] / TARGET_MHZ - 1) * 100:.3f}")
        print(f"f3db_err_pct = {(after['f3db_mhz'] / TARGET_MHZ - 1) * 100:.3f}")
        print(f"peaking_db = {after['peaking_db']:.4f}")
        print(f"noise_uvrms = {after['noise_uvrms']:.2f}")
        label = f"m{-after['temp']}" if after["temp"] < 0 else str(after["temp"])
        print(f"f3db_mhz_{label}c = {after['f3db_mhz']:.4f}")
        print(f"f0_mhz_{label}c = {after['f0_mhz']:.4f}")
        print(f"q_{label}c = {after['q']:.4f}")
        print(f"q_mid_code_{label}c = {before['q']:.4f}")


if __name__ == "__main__":
    bench_main(main, "trim")
