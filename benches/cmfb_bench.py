"""CMFB loop gain of both loops and both modes"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import ROOT, BenchError, bench_main, environment, includes, one, ramp, run  # noqa: E402
from measure.rawfile import last_point  # noqa: E402

TOP = ROOT / "cells" / "haygm.spice"
CMFB = ROOT / "cells" / "haygm_cmfb.spice"
BROKEN = "haygm_cmfb_break"

# sensed nodes of each loop, in the order the probes expect them
LOOPS = {"x": ("xp", "xn"), "y": ("outp", "outn")}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    return line.split(";", 1)[0].split()


def subckt(text, name):
    """Return the port list and body lines of one subcircuit."""
    ports, body = None, []
    for line in logical_lines(text):
        words = tokens(line)
        if ports is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if words and words[0].lower() == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise BenchError(f"no subcircuit {name} found")
    raise BenchError(f"subcircuit {name} has no .ends")


def instance_nodes(words):
    """Split an X line into its nodes and its subcircuit name."""
    names = [word for word in words[1:] if "=" not in word]
    return names[:-1], names[-1]


def break_cmfb_loops(top_text, cmfb_ports, top="haygm", name=BROKEN):
    """Copy the top level with each haygm_cmfb output cut from the loads it drives.

    Returns the new subcircuit text, the ports of the top level and the added
    ports, an amplifier side and a load side for each loop in LOOPS order.
    """
    ports, body = subckt(top_text, top)
    for port in ("outp", "outn", "cmc"):
        if port not in cmfb_ports:
            raise BenchError(f"haygm_cmfb has no {port} port (ports: {' '.join(cmfb_ports)})")

    # find the two CMFB instances
    found = []
    for index, line in enumerate(body):
        words = tokens(line)
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes, cell = instance_nodes(words)
        if cell == "haygm_cmfb":
            found.append((index, words, nodes))
    if len(found) != 2:
        names = ", ".join(words[0] for _, words, _ in found) or "none"
        raise BenchError(f"expected exactly two haygm_cmfb instances in {top}, found {len(found)} ({names})")

    # match each to its loop by the nodes it senses
    nets = set(ports)
    for line in body:
        words = tokens(line)
        if words and words[0].lower().startswith("x"):
            nets.update(instance_nodes(words)[0])
    breaks = {}
    for index, words, nodes in found:
        if len(nodes) != len(cmfb_ports):
            raise BenchError(f"{words[0]} has {len(nodes)} nodes, haygm_cmfb has {len(cmfb_ports)} ports")
        sensed = (nodes[cmfb_ports.index("outp")], nodes[cmfb_ports.index("outn")])
        loop = next((key for key, pair in LOOPS.items() if pair == sensed), None)
        if loop is None or loop in breaks:
            raise BenchError(f"{words[0]} senses {' '.join(sensed)}, expected one CMFB on each of "
                             + " and ".join(" ".join(pair) for pair in LOOPS.values()))
        cmc = nodes[cmfb_ports.index("cmc")]
        if cmc in ports:
            raise BenchError(f"{words[0]} drives {cmc}, a port of {top}, expected an inner net")
        loads = [other for number, other in enumerate(body) if number != index and cmc in tokens(other)[1:]]
        if not loads:
            raise BenchError(f"{words[0]} drives {cmc}, which no other instance in {top} uses")
        amplifier = f"{cmc}_amp"
        if amplifier in nets:
            raise BenchError(f"break node {amplifier} already exists in {top}")
        breaks[loop] = (index, words, nodes, cmc, amplifier)

    # rename each CMFB output and bring both sides out
    extra = []
    lines = list(body)
    for loop in LOOPS:
        index, words, nodes, cmc, amplifier = breaks[loop]
        renamed = list(nodes)
        renamed[cmfb_ports.index("cmc")] = amplifier
        parameters = [word for word in words[1:] if "=" in word]
        lines[index] = " ".join([words[0]] + renamed + ["haygm_cmfb"] + parameters)
        extra += [amplifier, cmc]
    text = "\n".join([f".subckt {name} " + " ".join(ports + extra)] + lines + [".ends", ""])
    return text, ports, extra


def main():
    env = environment()

    # write the broken copy of the top level
    cmfb_ports, _ = subckt(CMFB.read_text(), "haygm_cmfb")
    text, ports, extra = break_cmfb_loops(TOP.read_text(), cmfb_ports)
    broken = env["dir"] / f"{BROKEN}.spice"
    broken.write_text(text)
    print(f"wrote {broken.name}, break ports {' '.join(extra)}")

    # wrap one filter with its source and next stage
    vdd = env["vdd"]
    dut = " ".join("0" if port == "vss" else port for port in ports)
    lines = [*includes(env, broken, ROOT / "benches" / "fixture.inc"), "",
             "* 1 pS from every node to ground, far below every conductance of the loops (a sense",
             "* resistor is 3.3 uS), first added when four filters shared one deck and their operating point",
             "* did not converge at -40 C and 1.32 V with ss or ff devices (make crossings)",
             ".option rshunt=1e12", "",
             "* supply and mid code", f"Vdd vdd 0 {vdd}",
             "Vt0 t0 0 0", "Vt1 t1 0 0", "Vt2 t2 0 0", "Vt3 t3 0 0", f"Vt4 t4 0 {vdd}",
             ".param tm_level=0", "Vtm tm 0 {vdd*tm_level}", "",
             "* filter with its source, next stage and break ports",
             ".subckt cmfb_probe vdd tm t0 t1 t2 t3 t4 xa xb ya yb",
             "Vcm cm 0 0.85", "Rsp cm inp 1k", "Rsn cm inn 1k", "Vclk clk 0 0",
             f"XDUT {dut} xa xb ya yb {BROKEN}",
             "XNEXT outp outn 0 haygm_next_stage", ".ends", ""]

    # One copy of the filter a deck, for each injection: the operating point of four copies at once did
    # not converge in test mode at ss, 1.32 V, -40 C, nor two at once, while each copy alone does.
    copies = {
        "vx": ["XVX vdd tm t0 t1 t2 t3 t4 vx_ax vx_bx vx_ay vx_by cmfb_probe",
               "Vvx vx_bx vx_ax dc 0 ac 1", "Vvx_y vx_by vx_ay dc 0"],
        "ix": ["XIX vdd tm t0 t1 t2 t3 t4 ix_ax ix_bx ix_ay ix_by cmfb_probe",
               "Vix ix_bx ix_ax dc 0", "Iix 0 ix_bx dc 0 ac 1", "Vix_y ix_by ix_ay dc 0"],
        "vy": ["XVY vdd tm t0 t1 t2 t3 t4 vy_ax vy_bx vy_ay vy_by cmfb_probe",
               "Vvy vy_by vy_ay dc 0 ac 1", "Vvy_x vy_bx vy_ax dc 0"],
        "iy": ["XIY vdd tm t0 t1 t2 t3 t4 iy_ax iy_bx iy_ay iy_by cmfb_probe",
               "Viy iy_by iy_ay dc 0", "Iiy 0 iy_by dc 0 ac 1", "Viy_x iy_bx iy_ax dc 0"],
    }
    # what each copy writes: the amplifier and load sides of a voltage injection, the current of a current one
    written = {"vx": "v(vx_ax) v(vx_bx)", "ix": "i(vix)", "vy": "v(vy_ay) v(vy_by)", "iy": "i(viy)"}
    for copy, instance in copies.items():
        for mode in (0, 1):
            deck = lines + [*instance, ""] + nodesets(env, f"cmfb_{copy}_ramp{mode}", lines + [*instance, ""], mode)
            control = [".control", f"alterparam tm_level = {mode}", "reset", "ac dec 20 1k 2g",
                       f"wrdata cmfb_{copy}_mode{mode}.txt {written[copy]}", ".endc"]
            run(env, f"cmfb_{copy}_mode{mode}", deck + control)

    # combine voltage and current injection into each loop gain
    # Tv = -v(A)/v(B) with A the amplifier side, Ti = -i(A to B)/(i(A to B) + i injected).
    for mode in (0, 1):
        for loop in LOOPS:
            frequency, (amplifier, load) = read_ac(env["dir"] / f"cmfb_v{loop}_mode{mode}.txt", 2)
            current_frequency, (current,) = read_ac(env["dir"] / f"cmfb_i{loop}_mode{mode}.txt", 1)
            if len(current_frequency) != len(frequency) or np.any(current_frequency != frequency):
                raise BenchError(f"loop {loop}, mode {mode}: the two injections were swept at other frequencies")
            tv = -amplifier / load
            ti = current / (1 - current)
            gain_db, unity, margin = loop_figures(frequency, (tv * ti - 1) / (tv + ti + 2))
            print(f"pm_deg = {margin:.6g}")
            print(f"mode {mode} loop {loop}: dc gain {gain_db:.6g} dB, unity {unity / 1e6:.6g} MHz, "
                  f"margin {margin:.6g} deg")


def nodesets(env, name, lines, mode):
    """.nodeset lines for every node at the end of a supply ramp in the given mode.

    The plain op of one copy in test mode at ss, 1.32 V, -40 C ended in NaN, and gmin stepping, source
    stepping and the transient op failed, while the ramp reaches full supply by continuation. The ac
    analysis then starts its own op from the ramp's last point and solves it to the same tolerance.
    """
    control = [".control", f"alterparam tm_level = {mode}", "reset", *ramp(env["vdd"]),
               "set filetype=ascii", f"write {name}.raw", ".endc"]
    figures, _ = run(env, name, lines + control)
    reached = one(figures, "vdd_reached", name)
    if abs(reached - env["vdd"]) > 1e-6:
        raise BenchError(f"{name}: the supply ramp ended at {reached:g} V, not {env['vdd']:g} V")

    # keep the circuit's nodes, not the devices' own inner nodes or the sweep
    try:
        point = last_point(env["dir"] / f"{name}.raw")
    except ValueError as error:
        raise BenchError(str(error)) from None
    settings = [f"{node}={value:.9g}" for node, (kind, value) in point.items()
                if kind == "voltage" and node.startswith("v(") and "#" not in node and node != "v(v-sweep)"]
    if not settings:
        raise BenchError(f"{name}: the supply ramp wrote no node voltage")
    return [".nodeset " + " ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)] + [""]


def read_ac(path, count):
    """Frequencies and complex vectors from an ngspice wrdata file of count complex vectors."""
    if not path.is_file():
        raise BenchError(f"no {path.name}: the ac run wrote no data")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count or len(data) < 2:
        raise BenchError(f"{path.name}: expected {3 * count} columns and two or more rows, got {data.shape}")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return data[:, 0], vectors


def loop_figures(frequency, loop_gain):
    """Gain at the first frequency, the first falling 0 dB crossing and the phase margin there.

    These follow ngspice's meas: linear interpolation between the two points around the crossing, on the
    continuous phase.
    """
    gain_db = 20 * np.log10(np.abs(loop_gain))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    falling = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(falling) == 0:
        raise BenchError("the loop gain never falls through 0 dB")
    k = falling[0]
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    unity = frequency[k] + fraction * (frequency[k + 1] - frequency[k])
    phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
    return gain_db[0], unity, 180 + phase


if __name__ == "__main__":
    bench_main(main, "cmfb")
