"""Trim at 27 C, then gain and THD at 1 MHz and the corner's temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import CHGTOL_OPTION, bench_main, counter, environment, fixture, run, trim_at_27c  # noqa: E402
import measure  # noqa: E402

TONE_HZ = 1e6
SETTLE_S = 2e-6
PERIODS = 2


def tone(env, code, amplitude_vpp, name):
    stop = SETTLE_S + PERIODS / TONE_HZ
    lines = fixture(env, code, drive=f"sine:{amplitude_vpp}:{TONE_HZ}", clock=False) + counter(env)
    # The test-mode run's chgtol takes a third off a tone run and left THD and gain of tt sample 1
    # as they were to the printed digit, and so did the held clock pin at tt, ss and ff
    # (design note Test-mode run time).
    lines += [".control", f"option temp={env['temp']}", CHGTOL_OPTION,
              "save v(outp) v(outn) v(drive)",
              f"tran 0.2n {stop} 0 0.5n",
              "let vout = v(outp) - v(outn)",
              f"wrdata {name}.txt vout v(drive)", ".endc"]
    run(env, name, lines)
    time, data = measure.read_wrdata(env["dir"] / f"{name}.txt", ["vout", "vin"])
    vout, vin = data["vout"], data["vin"]
    thd = measure.thd_dbc(time, vout, TONE_HZ, PERIODS).thd_dbc
    gain_db = measure.gain_db(time, vin, vout, TONE_HZ, PERIODS)
    return thd, gain_db


def main():
    env = environment()

    # trim once at 27 C
    trim, oscillation = trim_at_27c(env)
    code = trim.code
    print(f"x_amp_mvpp = {oscillation['x_amp_mvpp']:.1f}")

    # drive 200 and 400 mVpp differential at 1 MHz
    thd, gain_db = tone(env, code, 0.2, "tone_200mvpp")
    print(f"thd_dbc = {thd:.2f}")
    print(f"gain_db = {gain_db:.4f}")
    thd400, gain400_db = tone(env, code, 0.4, "tone_400mvpp")
    print(f"thd400_dbc = {thd400:.2f}")
    print(f"gain400_db = {gain400_db:.4f}")


if __name__ == "__main__":
    bench_main(main, "thd")
