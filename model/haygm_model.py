"""Behavioural model runs in ngspice"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from benches.haygm_bench import BenchError, run  # noqa: E402

SOURCE = ROOT / "model" / "haygm.va"
MODULE = "haygm_model"
OSDI = "haygm_model.osdi"
CARD = "haygm"
PORTS = ["inp", "inn", "outp", "outn", "tm", "vdd", "vss", "xp", "xn"]
# No block run gives the cell factors, so a complete card may leave them at their default of 1.
CELL_FACTORS = ("m1", "m2", "m3", "m4")
VDD = 1.2
CM = 0.85

# Load Y with the next stage's input, a side, in runs without the kit (model bench at tt,
# next_ff = 160.94 fF across Y). The model bench loads it with the transistor next stage instead.
NEXT_STAGE_F = 321.9e-15

TM_AT = 100e-9
TM_EDGE = 100e-12
TM_RISE = TM_AT + TM_EDGE / 2
TM_STOP = 14e-6
TM_STEP = 0.25e-9
# least swing at X in the last microsecond, and least count of sign changes, for an oscillation
LEAST_SWING_V = 10e-3
LEAST_EDGES = 100

NUMBER = r"[-+]?(?:inf|[0-9.]+(?:[eE][-+]?[0-9]+)?)"
PARAMETER = re.compile(rf"^\s*parameter\s+real\s+([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})"
                       rf"\s+from\s+([\[(])\s*({NUMBER})\s*:\s*({NUMBER})\s*([\])])", re.M)


class ModelError(BenchError):
    pass


def ranges(source=SOURCE):
    """Each parameter's default and its range, read from the Verilog-A source."""
    text = Path(source).read_text()
    found = {}
    for name, default, opening, low, high, closing in PARAMETER.findall(text):
        found[name] = (float(default), float(low), opening == "[", float(high), closing == "]")
    declared = re.findall(r"^\s*parameter\s", text, re.M)
    if not found or len(found) != len(declared):
        raise ModelError(f"{source}: {len(declared)} parameters declared, {len(found)} read with a range")
    return found


def defaults(source=SOURCE):
    """The model's parameters and their defaults."""
    return {name: entry[0] for name, entry in ranges(source).items()}


def compile_model(folder, source=SOURCE):
    """Compile the Verilog-A source into folder and return the OSDI file."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / OSDI
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {source} (exit {result.returncode}); see {folder / 'openvaf.log'}")
    return target


def prepare(folder, osdi=None):
    """Compile the model into folder, or copy an OSDI file compiled before."""
    folder = Path(folder)
    if osdi is None:
        return compile_model(folder)
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"compiled model {osdi} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / OSDI
    if target.resolve() != osdi.resolve():
        shutil.copyfile(osdi, target)
    return target


def value(name, given, bounds):
    if isinstance(given, bool) or not isinstance(given, (int, float, np.integer, np.floating)):
        raise ModelError(f"model parameter {name} = {given!r} is not a number")
    number = float(given)
    if not math.isfinite(number):
        raise ModelError(f"model parameter {name} = {given!r} is not finite")
    _, low, low_in, high, high_in = bounds
    if number < low or number > high or (number == low and not low_in) or (number == high and not high_in):
        raise ModelError(f"model parameter {name} = {number:g} is outside its range "
                         f"{'[' if low_in else '('}{low:g}:{high:g}{']' if high_in else ')'}")
    return number


def model_card(params=None, complete=False, name=CARD):
    """A .model line for the given parameters; with complete, every parameter must be given."""
    limits = ranges()
    known = {key: entry[0] for key, entry in limits.items()}
    params = dict(params or {})
    unknown = sorted(set(params) - set(known))
    if unknown:
        raise ModelError("unknown model parameters: " + ", ".join(unknown))
    missing = sorted(set(known) - set(params) - set(CELL_FACTORS))
    if complete and missing:
        raise ModelError("model parameters not given: " + ", ".join(missing))
    merged = {key: value(key, params[key], limits[key]) if key in params else known[key] for key in known}
    words = [f"{key}={number:.6e}" for key, number in merged.items()]
    return f".model {name} {MODULE} " + " ".join(words)


def instance(name="N1", nodes=("inp", "inn", "outp", "outn", "tm", "vdd", "0", "xp", "xn"), card=CARD):
    if len(nodes) != len(PORTS):
        raise ModelError(f"{MODULE} has {len(PORTS)} ports ({' '.join(PORTS)}), got {len(nodes)} nodes")
    return f"{name} " + " ".join(nodes) + f" {card}"


def tone_sources(tones):
    """Sine sources in series from drive to ground, one per (Vpp differential, Hz) pair."""
    tones = list(tones)
    if not tones:
        raise ModelError("a tone drive needs at least one tone")
    lines = []
    for index, tone in enumerate(tones):
        if len(tone) != 2:
            raise ModelError(f"tone {tone!r} is not a pair of Vpp and Hz")
        vpp, hz = (float(number) for number in tone)
        if not (math.isfinite(vpp) and math.isfinite(hz) and vpp > 0 and hz > 0):
            raise ModelError(f"tone {tone!r} needs a positive, finite amplitude and frequency")
        lower = "0" if index == len(tones) - 1 else f"tone{index + 1}"
        upper = "drive" if index == 0 else f"tone{index}"
        lines.append(f"Vtone{index} {upper} {lower} sin(0 {vpp / 2:.9g} {hz:.9g})")
    return lines


def fixture(params=None, complete=False, vdd=VDD, drive="quiet", tm_at=None, load=None):
    """Supply, test mode, 1 kOhm source a side at 0.85 V common mode, the model and its load.

    drive is "quiet", "ac" or a list of (Vpp differential, Hz) tones.
    """
    lines = ["* model", model_card(params, complete), "", "* supply and test mode", f"Vdd vdd 0 {vdd}"]
    if tm_at is None:
        lines.append("Vtm tm 0 0")
    else:
        lines.append(f"Vtm tm 0 pwl(0 0 {tm_at} 0 {tm_at + TM_EDGE} {vdd})")
    lines += ["", "* input through 1 kOhm a side", f"Vcm cm 0 {CM}"]
    if drive == "quiet":
        lines += ["Rsp cm inp 1k", "Rsn cm inn 1k"]
    elif drive == "ac":
        lines += ["Esp sp cm drive 0 0.5", "Esn sn cm drive 0 -0.5", "Vdrive drive 0 dc 0 ac 1",
                  "Rsp sp inp 1k", "Rsn sn inn 1k"]
    elif isinstance(drive, (list, tuple)):
        lines += ["Esp sp cm drive 0 0.5", "Esn sn cm drive 0 -0.5"] + tone_sources(drive)
        lines += ["Rsp sp inp 1k", "Rsn sn inn 1k"]
    else:
        raise ModelError(f"unknown drive {drive}")
    lines += ["", "* filter and next stage", instance()]
    if load is None:
        lines += [f"CLP outp 0 {NEXT_STAGE_F:.4e}", f"CLN outn 0 {NEXT_STAGE_F:.4e}"]
    else:
        lines += list(load)
    return lines + [""]


def second_order(freq, response):
    """f0 and Q of the model's response (measure.f0_and_q), with a model error where it has none."""
    try:
        return measure.f0_and_q(freq, response)
    except ValueError as error:
        raise ModelError(str(error)) from None


def ac_response(folder, params=None, complete=False, includes=(), load=None, vdd=VDD, name="model_ac",
                osdi=None):
    """Differential gain of the model from 10 kHz to 100 MHz, with f-3dB, DC gain, peaking, f0 and Q."""
    folder = Path(folder)
    prepare(folder, osdi)
    lines = list(includes) + fixture(params, complete, vdd, drive="ac", load=load)
    lines += [".control", f"pre_osdi {OSDI}", "ac dec 40 10k 100meg", "let vod = v(outp) - v(outn)",
              f"wrdata {name}_gain.txt vod", ".endc"]
    run({"dir": folder}, name, lines)
    freq, data = measure.read_wrdata(folder / f"{name}_gain.txt", ["vod"])
    vod = data["vod"]
    if vod.dtype.kind != "c":
        raise ModelError(f"{name}: the ac output was not written as a complex vector")
    f0, q = second_order(freq, vod)
    return {"f3db_mhz": measure.f3db(freq, vod) / 1e6, "dc_gain_db": measure.dc_gain_db(freq, vod),
            "peaking_db": measure.peaking_db(freq, vod), "f0_mhz": f0 / 1e6, "q": q,
            "freq": freq, "response": vod}


def test_mode(folder, params=None, complete=False, vdd=VDD, name="model_tm", load=None, osdi=None):
    """Raise tm at TM_AT and return the time points and V(xp) - V(xn)."""
    folder = Path(folder)
    prepare(folder, osdi)
    lines = fixture(params, complete, vdd, tm_at=TM_AT, load=load)
    lines += [".control", f"pre_osdi {OSDI}", f"tran {TM_STEP} {TM_STOP} 0 {TM_STEP}",
              "let vx = v(xp) - v(xn)", f"wrdata {name}_x.txt vx", ".endc"]
    run({"dir": folder}, name, lines)
    time, data = measure.read_wrdata(folder / f"{name}_x.txt", ["vx"])
    return time, data["vx"]


def tone_response(folder, tones, stop, step, params=None, complete=False, vdd=VDD, load=None,
                  name="model_tone", osdi=None, options=()):
    """Drive the tones from zero and return the time points, V(outp) - V(outn) and the drive."""
    folder = Path(folder)
    prepare(folder, osdi)
    lines = list(options) + fixture(params, complete, vdd, drive=list(tones), load=load)
    lines += [".control", f"pre_osdi {OSDI}", "save v(outp) v(outn) v(drive)", f"tran {step} {stop} 0 {step}",
              "let vout = v(outp) - v(outn)", f"wrdata {name}_out.txt vout v(drive)", ".endc"]
    run({"dir": folder}, name, lines)
    time, data = measure.read_wrdata(folder / f"{name}_out.txt", ["vout", "vin"])
    return time, data["vout"], data["vin"]


def window_count(time, signal, tm_rise, delay=3e-6, span=10e-6):
    """Sign changes of signal from delay to delay + span after tm rises, as the counter's window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ModelError("time and signal must be two vectors of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ModelError("the test-mode run holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ModelError("the test-mode run's time points do not rise")
    start, end = tm_rise + delay, tm_rise + delay + span
    if time[0] > start or time[-1] < end:
        raise ModelError(f"the run covers {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us, "
                         f"not the count window {start * 1e6:.3f} to {end * 1e6:.3f} us")
    edges = sign_changes(time, signal, time[0] - 1.0)
    return int(np.count_nonzero((edges > start) & (edges <= end)))


def sign_changes(time, signal, after):
    """Times of every sign change of signal later than after, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = (time > after) & (signal != 0)
    time, signal = time[keep], signal[keep]
    changes = np.nonzero(np.signbit(signal[1:]) != np.signbit(signal[:-1]))[0]
    fraction = signal[changes] / (signal[changes] - signal[changes + 1])
    return time[changes] + fraction * (time[changes + 1] - time[changes])


def oscillation(time, vx, tm_rise):
    """Edges, frequency over the second half and swing in the last microsecond of a test-mode run."""
    edges = sign_changes(time, vx, tm_rise)
    stop = time[-1]
    last = vx[time > stop - 1e-6]
    before = vx[(time > stop - 2e-6) & (time <= stop - 1e-6)]
    swing = float(np.ptp(last)) if last.size else 0.0
    if edges.size < LEAST_EDGES:
        raise ModelError(f"the model's test mode gave {edges.size} sign changes at X, fewer than {LEAST_EDGES}")
    if swing < LEAST_SWING_V:
        raise ModelError(f"the model's test mode does not oscillate: X swings {swing * 1e3:.2f} mVpp at the end")
    if before.size and swing < 0.5 * float(np.ptp(before)):
        raise ModelError(f"the model's test-mode swing at X is still decaying ({swing * 1e3:.2f} mVpp at the end)")
    half = edges[edges > tm_rise + (stop - tm_rise) / 2]
    f_osc = (half.size - 1) / (2 * (half[-1] - half[0]))
    return {"edges": edges, "f_osc_mhz": f_osc / 1e6, "x_mvpp": swing * 1e3}


def test_mode_edges(folder):
    """Sign changes of V(xp) - V(xn) after tm rises, with the default parameters, and the rise time."""
    time, vx = test_mode(folder)
    result = oscillation(time, vx, TM_RISE)
    return [float(edge) for edge in result["edges"]], TM_RISE
