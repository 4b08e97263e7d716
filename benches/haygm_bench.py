"""Deck writing and ngspice runs for the command benches"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def include(path):
    """An .include line whose path survives spaces and capitals in the clone's folder."""
    text = str(path)
    if '"' in text or "\n" in text:
        raise BenchError(f"cannot name {text!r} in a deck")
    return f'.include "{text}"'


def includes(env, *paths):
    return [include(path) for path in (env["header"], env["netlist"]) + paths]


def fixture(env, code, tm_at=None, drive="quiet", clock=True):
    """Supply, trim pins, test mode, source, clock, next stage and the filter itself."""
    vdd = env["vdd"]
    lines = includes(env, ROOT / "cells" / "haygm.spice", ROOT / "benches" / "fixture.inc")
    lines += ["", "* supply and trim code", f"Vdd vdd 0 {vdd}"]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"Vt{bit} t{bit} 0 {vdd * level}")
    lines.append("")
    lines.append("* test mode")
    if tm_at is None:
        lines.append("Vtm tm 0 0")
    else:
        lines.append(f"Vtm tm 0 pwl(0 0 {tm_at} 0 {tm_at + 100e-12} {vdd})")
    lines += ["", "* input through 1 kOhm a side at 0.85 V common mode", "Vcm cm 0 0.85"]
    if drive == "quiet":
        lines += ["Rsp cm inp 1k", "Rsn cm inn 1k"]
    elif drive == "ac":
        lines += ["Esp sp cm drive 0 0.5", "Esn sn cm drive 0 -0.5", "Vdrive drive 0 dc 0 ac 1",
                  "Rsp sp inp 1k", "Rsn sn inn 1k"]
    elif drive.startswith("sine"):
        amplitude, frequency = (float(value) for value in drive.split(":")[1:3])
        lines += [f"Vdrive drive 0 sin(0 {amplitude / 2} {frequency})",
                  "Esp sp cm drive 0 0.5", "Esn sn cm drive 0 -0.5", "Rsp sp inp 1k", "Rsn sn inn 1k"]
    else:
        raise BenchError(f"unknown drive {drive}")
    lines += ["", "* clock through a buffer, on its own supply", f"Vddc vddc 0 {vdd}"]
    if clock:
        lines.append(f"Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)")
    else:
        # In normal mode the clock reaches only the comparator's gate, which tm holds shut, and
        # each of its edges is a breakpoint, so runs that leave tm low may hold the pin low.
        lines.append("Vclk clks 0 0")
    lines += ["XCLK clks clk vddc 0 haygm_clock_buffer", "",
              "XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm",
              "XNEXT outp outn 0 haygm_next_stage", ""]
    return lines


# The supply ramp's first value as a fraction of the supply, and its steps. At the first value every
# device is nearly off and Newton starts from zero; each later point starts from the one before.
RAMP_START = 0.25
RAMP_STEPS = 30


def ramp(vdd):
    """Lines that find the operating point by a dc sweep of the supply up to vdd, and name its last point n.

    A plain op from zero at ss, 1.32 V, -40 C and code 31 ended in NaN node voltages, and gmin and source
    stepping failed too (design note Headroom bench operating point at ff, -40 C); the ramp reaches the
    same circuit at full supply by continuation, the way the supply comes up on a part.
    """
    start = round(vdd * RAMP_START, 6)
    step = (vdd - start) / RAMP_STEPS
    return [f"dc Vdd {start} {vdd + step / 2} {step}", "let n = length(v(vdd)) - 1",
            "let vdd_reached = v(vdd)[n]", "echo \"vdd_reached = $&vdd_reached\""]


COSIM_IMAGE = "haygm_counter_cosim.vvp"


def counter(env):
    """The SystemVerilog counter, co-simulated by Icarus through d_cosim."""
    vvp = ROOT / "build" / "rtl" / COSIM_IMAGE
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; run 'make rtl' first")

    # copy the image into the run folder
    # ngspice lowercases the whole model line, quoted path included, so sim_args names the copy
    # relative to the run folder, where ngspice runs.
    shutil.copyfile(vvp, env["dir"] / COSIM_IMAGE)
    vdd = env["vdd"]
    digital = " ".join(f"dcount{bit}" for bit in reversed(range(10)))
    analog = " ".join(f"count{bit}" for bit in reversed(range(10)))
    # The Icarus shim maps the first node listed to the top bit of each vector.
    return ["* counter, co-simulated, in = {cmp, tm, clk} and out = {done, count}",
            "Aadc [cmp tm clk] [dcmp dtm dclk] bridge_in",
            f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
            f"Acount [dcmp dtm dclk] [ddone {digital}] counter_model",
            f".model counter_model d_cosim simulation=\"ivlng\" delay=100p sim_args=[\"{COSIM_IMAGE}\"]",
            f"Adac [ddone {digital}] [done {analog}] bridge_out",
            f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p", ""]


def run(env, name, lines):
    """Write and run one deck in the run folder; return the figures it printed and its log."""
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck.write_text("\n".join([f"haygm {name}"] + lines + [".end", ""]))
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error in {deck.name}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, text


def trim_at_27c(env):
    """Run test mode at code 16 and 27 C, print the count; return the trim procedure's pick and the run."""
    from trim import haygm_trim
    oscillation = test_mode(env, 16, 27)
    trim = haygm_trim.pick_code(oscillation["count"], haygm_trim.load_law(), env["vdd"])
    print(f"count = {oscillation['count']}")
    print(f"code = {trim.code}")
    return trim, oscillation


def code_from_environment(variable, default):
    """A trim code from the environment variable, or the default when it is unset."""
    text = os.environ.get(variable)
    if text is None:
        return default
    if not re.fullmatch(r"[0-9]{1,2}", text) or not 0 <= int(text) <= 31:
        raise BenchError(f"{variable} must be a whole number from 0 to 31, got {text!r}")
    return int(text)


def bench_main(main, bench):
    """Run a command bench, turning a failed run into a message and exit status 1."""
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def one(figures, name, deck):
    values = figures.get(name)
    if not values:
        raise BenchError(f"{deck} printed no '{name} = number'")
    return values[-1]


TM_AT = 100e-9
TM_STOP = 13.4e-6
TM_READ = 13.35e-6
F_OSC_FROM = 5e-6
# maximum steps of the test-mode transient, the second for a rerun after a stop
TM_STEPS = ["0.5n", "0.25n"]
# charge tolerance of the clocked transients: the test-mode runs and the thd bench's tone runs
CHGTOL_OPTION = "option chgtol=1e-13"


def test_mode(env, code, temp, name="test_mode"):
    """Raise tm at 100 ns and return the counter's count, the X and Y swings and the oscillation frequency."""
    # Rerun once with the finer step when the transient stops with 'timestep too small'. The ss deck gave
    # the same count at both steps (design note Test-mode runs that stop with 'timestep too small').
    for step in TM_STEPS:
        try:
            figures = test_mode_run(env, code, temp, name, step)
            break
        except BenchError as error:
            log = env["dir"] / f"{name}.log"
            stopped = log.is_file() and "Timestep too small" in log.read_text(errors="replace")
            if not stopped or step == TM_STEPS[-1]:
                raise
            log.replace(env["dir"] / f"{name}_stopped_{step}.log")
            print(f"{name}: the transient stopped with 'timestep too small' at a {step} step ({error}); "
                  f"rerunning at {TM_STEPS[TM_STEPS.index(step) + 1]}", flush=True)
    return test_mode_figures(env, figures, name)


def test_mode_run(env, code, temp, name, step):
    """Write and run the test-mode deck at one maximum step; return its figures."""
    lines = fixture(env, code, tm_at=TM_AT) + counter(env)
    saves = " ".join(["v(xdut.xp)", "v(xdut.xn)", "v(outp)", "v(outn)", "v(done)"]
                     + [f"v(count{bit})" for bit in range(10)])
    # Loosen chgtol from its 1e-14 C default, which holds every clock edge to steps of a few ps.
    # At 1e-12 C the count moves at tt and ss stops with 'timestep too small', and so does a tmax above 0.5 ns.
    # The trapezoidal rule saved 17% with a 1 ns tmax, but stopped the trim bench's run at ff and one thd
    # sample at ff in CI, so the deck keeps gear (design note Test-mode run time).
    # reltol = 2e-3 takes 16 to 20% of the Newton iterations off a run with the same counts at tt, ss and ff,
    # but in CI it stopped two of the fifteen thd samples' runs that finish at 1e-3, so it stays at 1e-3
    # (design note Test-mode run time).
    # Loosen vntol from 1 uV to 10 uV, because the tm run at ss stopped with 'timestep too small' at 5.14 us,
    # where the latch regenerates from 0.5 mV at X; the counts at tt, ss and ff are unchanged.
    lines += [".control", f"option temp={temp}", CHGTOL_OPTION, "option vntol=1e-5", f"save {saves}",
              f"tran {step} {TM_STOP} 0 {step}",
              "let vx = v(xdut.xp) - v(xdut.xn)", "let vy = v(outp) - v(outn)",
              "meas tran x_pp pp vx from=11.4u to=13.4u", "meas tran y_pp pp vy from=11.4u to=13.4u",
              "let x_amp_mvpp = x_pp * 1e3", "let y_amp_mvpp = y_pp * 1e3",
              "echo \"x_amp_mvpp = $&x_amp_mvpp\"", "echo \"y_amp_mvpp = $&y_amp_mvpp\"",
              f"wrdata {name}_x.txt vx v(done)"]
    for bit in range(10):
        lines += [f"meas tran bit{bit} find v(count{bit}) at={TM_READ}", f"echo \"bit{bit} = $&bit{bit}\""]
    lines += [f"meas tran done_v find v(done) at={TM_READ}", "echo \"done_v = $&done_v\"", ".endc"]
    return run(env, name, lines)[0]


def test_mode_figures(env, figures, name):
    """Read the count and the oscillation's figures from a finished test-mode run."""
    vdd = env["vdd"]
    if one(figures, "done_v", name) < vdd / 2:
        raise BenchError(f"{name}: the counter never raised done")
    count = 0
    for bit in range(10):
        level = one(figures, f"bit{bit}", name)
        if vdd * 0.1 < level < vdd * 0.9:
            raise BenchError(f"{name}: count bit {bit} sits at {level:.3f} V, neither 0 nor 1")
        count |= (level > vdd / 2) << bit
    # take the frequency through a hysteresis of a tenth of the swing, because the comparator's kick at a
    # clock edge can put a second zero crossing into one edge of X
    import measure
    swing_mvpp = one(figures, "x_amp_mvpp", name)
    time, data = measure.read_wrdata(env["dir"] / f"{name}_x.txt", ["vx", "done"], drop_repeated=True)
    f_osc = measure.oscillation_frequency(time, data["vx"], swing_mvpp * 1e-4, F_OSC_FROM, TM_STOP)
    return {"count": count, "f_osc_mhz": f_osc / 1e6,
            "x_amp_mvpp": swing_mvpp, "y_amp_mvpp": one(figures, "y_amp_mvpp", name)}


def ac_response(env, code, temps, name="ac", noise=False):
    """Differential gain (and output noise) at each temperature; returns the measured figures per temperature."""
    import measure
    lines = fixture(env, code, drive="ac") + [".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "ac dec 40 10k 100meg",
                  "let vod = v(outp) - v(outn)",
                  f"wrdata {name}_gain_{index}.txt vod"]
        if noise:
            lines += ["noise v(outp, outn) Vdrive dec 40 10k 10meg",
                      "setplot previous", f"wrdata {name}_noise_{index}.txt onoise_spectrum"]
    lines += [".endc"]
    run(env, name, lines)
    results = []
    for index, temp in enumerate(temps):
        freq, data = measure.read_wrdata(env["dir"] / f"{name}_gain_{index}.txt", ["vod"])
        vod = data["vod"]
        if not (hasattr(vod, "dtype") and vod.dtype.kind == "c"):
            raise BenchError(f"{name}: the ac output was not written as a complex vector")
        f0, q = measure.f0_and_q(freq, vod)
        entry = {"temp": temp, "f3db_mhz": measure.f3db(freq, vod) / 1e6, "f0_mhz": f0 / 1e6, "q": q,
                 "peaking_db": measure.peaking_db(freq, vod), "dc_gain_db": measure.dc_gain_db(freq, vod)}
        if noise:
            nfreq, data = measure.read_wrdata(env["dir"] / f"{name}_noise_{index}.txt", ["density"])
            density = data["density"]
            entry["noise_uvrms"] = measure.noise_uvrms(nfreq, density)
        results.append(entry)
    return results
