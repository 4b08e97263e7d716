"""Verilog-A model from block runs, against the transistors"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from benches.haygm_bench import (ROOT, BenchError, ac_response, bench_main, code_bits,  # noqa: E402
                                 code_from_environment, environment, includes, one, run)
from model import haygm_model  # noqa: E402

TOP = ROOT / "cells" / "haygm.spice"
NEGATIVE_GM = ROOT / "cells" / "haygm_negative_gm.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
NODES_CELL = "haygm_nodes"

MID_CODE = 16
CODE_VARIABLE = "HAYGM_MODEL_CODE"
CODES = range(32)
CM = 0.85
F_AC = 10e6
OMEGA = 2 * math.pi * F_AC

# dc sweeps: transconductor over the cubic fit's range, negative-gm pair over the test-mode swing
OTA_SWEEP = (-0.15, 0.15, 2e-3)
SLOPE_SPAN = 0.03
NEGATIVE_SWEEP = (-0.2, 0.2, 2e-3)

# Tighten reltol tenfold for the dc sweeps. G moved 3 ppm against 1e-6, which took 40 times the
# run time (43718 iterations against 340 for a sweep at tt).
DC_OPTIONS = ".option reltol=1e-5"


def model_code():
    """The trim code of every block run: HAYGM_MODEL_CODE if set, else mid code."""
    return code_from_environment(CODE_VARIABLE, MID_CODE)


def supply(env, code):
    vdd = env["vdd"]
    lines = ["* supply and trim code", f"Vdd vdd 0 {vdd}"]
    return lines + [f"Vt{bit} t{bit} 0 {vdd * level}" for bit, level in enumerate(code_bits(code))] + [""]


def bias(env, code):
    """Reference and trim DAC at a code, with vref at 0.85 V."""
    return supply(env, code) + ["* bias", f"Vref vref 0 {CM}", "XBIAS pbias nbias vdd 0 haygm_bias",
                                "XDAC t0 t1 t2 t3 t4 pbias vref vbn vbp vdd 0 haygm_trim_dac", ""]


def set_code(env, code):
    return [f"alter Vt{bit} dc={env['vdd'] * level}" for bit, level in enumerate(code_bits(code))]


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo \"{name} = $&{name}\""]


def antiphase(first, second, on=True):
    magnitude = 0.5 if on else 0
    return [f"alter @{first}[acmag] = {magnitude}", f"alter @{second}[acmag] = {magnitude}",
            f"alter @{second}[acphase] = 180"]


def odd_fit(volts, amps, span, powers):
    """Least-squares coefficients of the odd part of amps over |volts| <= span."""
    inside = np.abs(volts) <= span + 1e-9
    volts, amps = volts[inside], amps[inside]
    odd = 0.5 * (amps - np.interp(-volts, volts, amps))
    basis = np.stack([volts ** power for power in powers], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, odd, rcond=None)
    return coefficients


def transconductor(env):
    """G and its cubic term at every code; output and input admittance at the bench's code."""
    lines = includes(env) + [DC_OPTIONS] + bias(env, env["code"])
    lines += ["* differential input about 0.85 V", "Vid vid 0 0",
              "Ep inpd vref vid 0 0.5", "En innd vref vid 0 -0.5", "Vinp inp inpd 0", "Vinn inn innd 0", "",
              "* outputs held", f"Voutp outp 0 {CM}", f"Voutn outn 0 {CM}", "",
              "XOTA inp inn outp outn vbn vbp cmc vdd 0 haygm_ota", "",
              "* CMFB at its balance on its own copy of the outputs, so it does not follow an output drive",
              f"Vsp sp 0 {CM}", f"Vsn sn 0 {CM}", "XCM sp sn vref cmc vbn vdd 0 haygm_cmfb", ""]
    start, stop, step = OTA_SWEEP
    lines += [".control"]
    for code in CODES:
        lines += set_code(env, code)
        lines += [f"dc Vid {start} {stop} {step}", "let iod = i(voutp) - i(voutn)", f"wrdata ota_code_{code}.txt iod"]
    lines += set_code(env, env["code"])

    # drive the inputs, then the outputs, in antiphase at 10 MHz
    # A source's current is what the circuit puts into the node on its plus side.
    lines += antiphase("vinp", "vinn") + [f"ac lin 1 {F_AC} {F_AC}"]
    # The forward current lags through the delay and through the gate-drain coupling (cgd), which
    # the reverse run gives alone.
    lines += echo("g_ac_us", "real(i(voutp) - i(voutn)) * 1e6")
    lines += echo("ct_ff", f"-imag(i(voutp) - i(voutn)) / {OMEGA} * 1e15")
    lines += echo("cin_ff", f"-imag(i(vinp) - i(vinn)) / 2 / {OMEGA} * 1e15")
    lines += antiphase("vinp", "vinn", on=False) + antiphase("voutp", "voutn")
    lines += [f"ac lin 1 {F_AC} {F_AC}"]
    lines += echo("gout_us", "-real(i(voutp) - i(voutn)) * 1e6")
    lines += echo("cout_ff", f"-imag(i(voutp) - i(voutn)) / 2 / {OMEGA} * 1e15")
    lines += echo("cgd_ff", f"-imag(i(vinp) - i(vinn)) / {OMEGA} * 1e15")

    # move both outputs together
    lines += ["alter @voutn[acphase] = 0", "alter @voutp[acmag] = 1", "alter @voutn[acmag] = 1",
              f"ac lin 1 {F_AC} {F_AC}"]
    lines += echo("gout_cm_us", "-real(i(voutp) + i(voutn)) / 2 * 1e6")
    lines += [".endc"]
    figures, _ = run(env, "transconductor", lines)

    # read G at zero and the cubic term over the sweep at each code
    g_codes = []
    for code in CODES:
        volts, data = measure.read_wrdata(env["dir"] / f"ota_code_{code}.txt", ["iod"])
        if volts.size < 3 or volts[0] > -stop + 1e-9 or volts[-1] < stop - 1e-9:
            raise BenchError(f"the sweep at code {code} does not cover +/-{stop} V")
        slope = odd_fit(volts, data["iod"], SLOPE_SPAN, [1, 3])[0]
        if slope <= 0:
            raise BenchError(f"G at code {code} is {slope * 1e6:.2f} uS, not positive")
        g_codes.append(slope)
        if code == env["code"]:
            g3 = odd_fit(volts, data["iod"] - slope * volts, stop, [3])[0] * -1
    result = {"g": g_codes[env["code"]], "g3": g3, "g_codes": g_codes,
              **{name: one(figures, name, "transconductor") for name in
                 ["g_ac_us", "ct_ff", "cin_ff", "gout_us", "cout_ff", "cgd_ff", "gout_cm_us"]}}
    result["tau"] = (result["ct_ff"] - result["cgd_ff"]) * 1e-15 / result["g"]
    return result


def top_cell():
    """Ports and body of the haygm subcircuit."""
    text = TOP.read_text()
    match = re.search(r"^\.subckt\s+haygm\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit haygm in {TOP}")
    return match.group(1).split(), match.group(2).splitlines()


def capacitor_lines(body, nets):
    """The cap_cmim instances between two nets, comments cut."""
    found = []
    for line in body:
        words = line.split(";")[0].split()
        if len(words) > 3 and words[0].lower().startswith("x") and words[3] == "cap_cmim" \
                and set(words[1:3]) == set(nets):
            found.append(words)
    if not found:
        raise BenchError(f"no cap_cmim across {' and '.join(nets)} in {TOP}")
    return found


def kick_capacitor():
    text = NEGATIVE_GM.read_text()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 3 and words[3] == "cap_cmim" and "xp" in words[1:3]:
            return words
    raise BenchError(f"no kick capacitor on xp in {NEGATIVE_GM}")


def sense_resistor(body):
    """The rppd from inp to the common-mode reference."""
    for line in body:
        words = line.split(";")[0].split()
        if len(words) > 4 and words[0].lower().startswith("x") and words[4] == "rppd" and words[1] == "inp":
            return words
    raise BenchError(f"no rppd from inp in {TOP}")


def nodes_cell(env):
    """A copy of the top level that brings X out as two more ports."""
    ports, body = top_cell()
    if "xp" in ports or not any(" xp " in f" {line} " for line in body):
        raise BenchError(f"haygm in {TOP} has no inner net xp")
    path = env["dir"] / f"{NODES_CELL}.spice"
    path.write_text("\n".join([f".subckt {NODES_CELL} " + " ".join(ports + ["xp", "xn"])] + body + [".ends", ""]))
    return path


def node_capacitance(env):
    """MIM capacitors alone, and the admittance of X and Y in the netlist, at the bench's code and 10 MHz."""
    ports, body = top_cell()
    lines = includes(env, nodes_cell(env), FIXTURE) + supply(env, env["code"])

    # place the MIM capacitors and the kick capacitor alone
    lines += ["* capacitors of the netlist alone"]
    mim = {"c1": (capacitor_lines(body, ("xp", "xn")), ("xp", "xn")),
           "c2": (capacitor_lines(body, ("outp", "outn")), ("outp", "outn")),
           "ckick": ([kick_capacitor()], ("xp", "tm"))}
    for name, (capacitors, (plus, minus)) in mim.items():
        for index, words in enumerate(capacitors):
            ends = [f"{name}_p" if node == plus else f"{name}_n" for node in words[1:3]]
            lines.append(" ".join([f"X{name}_{index}"] + ends + words[3:]))
        lines += [f"V{name}_p {name}_p 0 dc 0", f"V{name}_n {name}_n 0 dc 0"]
    lines.append("")

    # place two filter copies, one with X driven and Y held, one the other way round
    vdd = env["vdd"]
    for copy, driven, held in [("a", "x", "y"), ("b", "y", "x")]:
        nets = {"inp": f"in{copy}_p", "inn": f"in{copy}_n", "outp": f"y{copy}_p", "outn": f"y{copy}_n",
                "clk": "clk", "tm": f"tm{copy}", "cmp": f"cmp{copy}", "vdd": "vdd", "vss": "0",
                "xp": f"x{copy}_p", "xn": f"x{copy}_n"}
        nodes = [nets.get(port, port) for port in ports + ["xp", "xn"]]
        lines += [f"* copy {copy}: {driven.upper()} driven, {held.upper()} held",
                  f"Vtm{copy} tm{copy} 0 0", f"Rs{copy}p cm in{copy}_p 1k", f"Rs{copy}n cm in{copy}_n 1k",
                  f"X{copy.upper()} " + " ".join(nodes) + f" {NODES_CELL}",
                  f"V{driven}{copy}_p {driven}{copy}_p 0 dc {CM}", f"V{driven}{copy}_n {driven}{copy}_n 0 dc {CM}",
                  f"V{held}{copy}_p {held}{copy}_p 0 dc {CM}", f"V{held}{copy}_n {held}{copy}_n 0 dc {CM}", ""]
    lines += [f"Vcm cm 0 {CM}", "Vclk clk 0 0", "",
              "* next stage alone", "XNEXT ns_p ns_n 0 haygm_next_stage",
              f"Vns_p ns_p 0 dc {CM}", f"Vns_n ns_n 0 dc {CM}", "",
              "* input sense resistor alone, 0.1 V across it"]
    resistor = sense_resistor(body)
    lines += [" ".join(["XRIN", "rin_a", "rin_b", "0"] + resistor[4:]),
              f"Vrin_a rin_a 0 {CM + 0.1}", f"Vrin_b rin_b 0 {CM}", ""]

    # drive every pair in antiphase at 10 MHz, in normal mode and then with tm high on copy a
    sources = [(f"v{name}_p", f"v{name}_n") for name in mim] + [("vxa_p", "vxa_n"), ("vyb_p", "vyb_n"),
                                                                ("vns_p", "vns_n")]
    lines += [".control", "op"] + echo("rin_kohm", "0.1 / i(vrin_b) / 1e3")
    for first, second in sources:
        lines += antiphase(first, second)
    lines += [f"ac lin 1 {F_AC} {F_AC}"]
    for name in mim:
        lines += echo(f"{name}_ff", f"-imag(i(v{name}_p) - i(v{name}_n)) / 2 / {OMEGA} * 1e15")
    for label, source in [("x", "vxa"), ("y", "vyb"), ("next", "vns")]:
        lines += echo(f"{label}_ff", f"-imag(i({source}_p) - i({source}_n)) / 2 / {OMEGA} * 1e15")
        lines += echo(f"{label}_us", f"-real(i({source}_p) - i({source}_n)) * 1e6")
    lines += [f"alter vtma dc={vdd}", f"ac lin 1 {F_AC} {F_AC}"]
    lines += echo("x_tm_ff", f"-imag(i(vxa_p) - i(vxa_n)) / 2 / {OMEGA} * 1e15")
    lines += echo("x_tm_us", "-real(i(vxa_p) - i(vxa_n)) * 1e6")
    lines += [".endc"]
    figures, _ = run(env, "nodes", lines)
    names = [f"{name}_ff" for name in mim] + ["x_ff", "x_us", "y_ff", "y_us", "next_ff", "next_us",
                                              "x_tm_ff", "x_tm_us", "rin_kohm"]
    return {name: one(figures, name, "nodes") for name in names}


def cmfb(env):
    """CMFB loop gain with one haygm_ota as its load, and the CMFB's differential input admittance."""
    lines = includes(env) + bias(env, env["code"])
    lines += ["* loop broken at cmc for ac, closed for dc",
              "XOTAL vref vref lp ln vbn vbp lcmc vdd 0 haygm_ota",
              "XCML lp ln vref lcmc_amp vbn vdd 0 haygm_cmfb",
              "Lbreak lcmc_amp lcmc 1e6", "Cinject lcmc inject 1", "Vinject inject 0 dc 0 ac 0", "",
              "* CMFB alone with its outputs driven, its cmc on a held haygm_ota",
              "XCMD dp dn vref dcmc vbn vdd 0 haygm_cmfb",
              "XOTAD vref vref dq dm vbn vbp dcmc vdd 0 haygm_ota",
              f"Vdq dq 0 {CM}", f"Vdm dm 0 {CM}", f"Vdp dp 0 dc {CM}", f"Vdn dn 0 dc {CM}", ""]
    lines += [".control", "alter @vinject[acmag] = 1", "ac lin 1 1k 1k"]
    lines += echo("acm", "real(-v(lcmc_amp) / v(lcmc))")
    lines += ["alter @vinject[acmag] = 0"] + antiphase("vdp", "vdn") + [f"ac lin 1 {F_AC} {F_AC}"]
    lines += echo("cmfb_us", "-real(i(vdp) - i(vdn)) * 1e6")
    lines += echo("cmfb_ff", f"-imag(i(vdp) - i(vdn)) / 2 / {OMEGA} * 1e15")
    lines += [".endc"]
    figures, _ = run(env, "cmfb", lines)
    result = {name: one(figures, name, "cmfb") for name in ["acm", "cmfb_us", "cmfb_ff"]}
    if result["acm"] <= 0:
        raise BenchError(f"the CMFB loop gain is {result['acm']:.3g}, not negative feedback")
    return result


def negative_gm(env):
    """Transconductance and limiting current of the negative-gm pair with tm high."""
    lines = includes(env) + [DC_OPTIONS] + bias(env, env["code"])
    lines += ["* differential voltage on X about 0.85 V", f"Vtm tm 0 {env['vdd']}", "Vid vid 0 0",
              "Ep xpd vref vid 0 0.5", "En xnd vref vid 0 -0.5", "Vmp xp xpd 0", "Vmn xn xnd 0",
              "XNGM xp xn tm vbn vbp vdd 0 haygm_negative_gm", ""]
    start, stop, step = NEGATIVE_SWEEP
    lines += [".control", f"dc Vid {start} {stop} {step}", "let ineg = i(vmp) - i(vmn)",
              "wrdata negative_gm.txt ineg", ".endc"]
    run(env, "negative_gm", lines)
    volts, data = measure.read_wrdata(env["dir"] / "negative_gm.txt", ["ineg"])
    current = data["ineg"]
    gneg = odd_fit(volts, current, SLOPE_SPAN / 3, [1, 3])[0]
    if gneg <= 0:
        raise BenchError(f"the negative-gm pair gives {gneg * 1e6:.2f} uS, not a negative conductance")

    # fit the limiting current of I = Ilim tanh(gneg v / Ilim) by a scan
    odd = 0.5 * (current - np.interp(-volts, volts, current))
    peak = np.max(np.abs(odd))
    trials = np.linspace(0.5 * peak, 2.0 * peak, 3001)
    errors = [np.sum((trial * np.tanh(gneg * volts / trial) - odd) ** 2) for trial in trials]
    ilim = float(trials[int(np.argmin(errors))])
    if ilim in (trials[0], trials[-1]):
        raise BenchError(f"the limiting current fit ended at its bound ({ilim * 1e6:.3f} uA)")
    return {"gneg": gneg, "ilim": ilim}


def transistor_response(env):
    """f-3dB, f0 and Q at the bench's code."""
    return ac_response(env, env["code"], [env["temp"]])[0]


def main():
    env = environment()
    env["code"] = model_code()
    folder = env["dir"]

    # run the blocks
    ota = transconductor(env)
    nodes = node_capacitance(env)
    loop = cmfb(env)
    pair = negative_gm(env)

    # fill the model
    # The node run at X has G4 running in normal mode, whose delay reads as -g tau / 2 across X.
    # The model's G4 has that delay too, so it is taken out of cgx and cx_tm.
    g = ota["g"]
    g4_delay_ff = g * ota["tau"] / 2 * 1e15
    params = {
        "g": g, "g3": ota["g3"], "tau": ota["tau"], "gout": ota["gout_us"] * 1e-6,
        "gout_cm": ota["gout_cm_us"] * 1e-6, "cin": ota["cin_ff"] * 1e-15,
        "c1": nodes["c1_ff"] * 1e-15, "cgx": 2 * (nodes["x_ff"] + g4_delay_ff - nodes["c1_ff"]) * 1e-15,
        "cx_tm": (nodes["x_tm_ff"] - nodes["x_ff"] - g4_delay_ff) * 1e-15,
        "c2": nodes["c2_ff"] * 1e-15, "cgy": 2 * (nodes["y_ff"] - nodes["c2_ff"]) * 1e-15,
        "rsense": 1e6 / loop["cmfb_us"], "rin": nodes["rin_kohm"] * 1e3, "acm": loop["acm"],
        "gneg": pair["gneg"], "ilim": pair["ilim"], "qkick": nodes["ckick_ff"] * 1e-15 * env["vdd"],
        "vswitch": haygm_model.defaults()["vswitch"],
    }
    for name, number in params.items():
        if not math.isfinite(number):
            raise BenchError(f"model parameter {name} came out as {number}")

    # keep the parameters with the run, before the comparison that may stop it
    record = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "code": env["code"],
              "params": params, "g_codes": ota["g_codes"], "next_ff": nodes["next_ff"]}
    (folder / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")

    # compare the model with the transistors in the same fixture
    model_folder = folder / "model"
    osdi = haygm_model.compile_model(model_folder)
    load = ["XNEXT outp outn 0 haygm_next_stage"]
    model = haygm_model.ac_response(model_folder, params, complete=True,
                                    includes=includes(env, FIXTURE), load=load, vdd=env["vdd"], osdi=osdi)
    transistors = transistor_response(env)
    time, vx = haygm_model.test_mode(model_folder, params, complete=True, vdd=env["vdd"], osdi=osdi)
    oscillation = haygm_model.oscillation(time, vx, haygm_model.TM_RISE)

    # print the block figures
    steps = [(later / earlier - 1) * 100 for earlier, later in zip(ota["g_codes"], ota["g_codes"][1:])]
    print(f"g_us = {g * 1e6:.3f}")
    print(f"g_ac_us = {ota['g_ac_us']:.3f}")
    print(f"g3 = {ota['g3']:.5e}")
    print(f"tau_ps = {ota['tau'] * 1e12:.2f}")
    print(f"cgd_ff = {ota['cgd_ff']:.2f}")
    print(f"gout_us = {ota['gout_us']:.4f}")
    print(f"gout_cm_us = {ota['gout_cm_us']:.4f}")
    print(f"cout_ff = {ota['cout_ff']:.2f}")
    print(f"cin_ff = {ota['cin_ff']:.2f}")
    print(f"g_code0_us = {ota['g_codes'][0] * 1e6:.3f}")
    print(f"g_code31_us = {ota['g_codes'][-1] * 1e6:.3f}")
    print(f"g_step_min_pct = {min(steps):.3f}")
    print(f"g_step_min_code = {int(np.argmin(steps))}")

    # Capacitances print across the node, the MIM plus half of each side's capacitance to vss.
    # cy_ff leaves out the next stage (next_ff), which the fixture adds.
    for name in ["c1_ff", "c2_ff", "ckick_ff", "next_ff", "x_tm_ff"]:
        print(f"{name} = {nodes[name]:.2f}")
    print(f"cx_ff = {nodes['x_ff']:.2f}")
    print(f"cy_ff = {nodes['y_ff']:.2f}")
    print(f"gx_us = {nodes['x_us'] - g * 1e6:.3f}")
    print(f"gy_us = {nodes['y_us']:.3f}")
    print(f"gx_tm_us = {nodes['x_tm_us']:.3f}")
    print(f"rin_kohm = {nodes['rin_kohm']:.3f}")
    print(f"rsense_kohm = {params['rsense'] / 1e3:.3f}")
    print(f"cmfb_ff = {loop['cmfb_ff']:.2f}")
    print(f"acm_db = {20 * math.log10(loop['acm']):.3f}")
    print(f"gneg_us = {pair['gneg'] * 1e6:.3f}")
    print(f"ilim_ua = {pair['ilim'] * 1e6:.4f}")

    # print the comparison
    print(f"model_f3db_mhz = {model['f3db_mhz']:.4f}")
    print(f"ac_f3db_mhz = {transistors['f3db_mhz']:.4f}")
    print(f"model_f0_mhz = {model['f0_mhz']:.4f}")
    print(f"ac_f0_mhz = {transistors['f0_mhz']:.4f}")
    print(f"model_q = {model['q']:.4f}")
    print(f"ac_q = {transistors['q']:.4f}")
    print(f"model_dc_gain_db = {model['dc_gain_db']:.4f}")
    print(f"ac_dc_gain_db = {transistors['dc_gain_db']:.4f}")
    print(f"model_fosc_mhz = {oscillation['f_osc_mhz']:.4f}")
    print(f"model_x_mvpp = {oscillation['x_mvpp']:.1f}")
    print(f"f3db_err_pct = {(model['f3db_mhz'] / transistors['f3db_mhz'] - 1) * 100:.3f}")


if __name__ == "__main__":
    bench_main(main, "model")
