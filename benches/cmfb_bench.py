"""CMFB loop gain of both loops and both modes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import ROOT, BenchError, bench_main, environment, includes, run  # noqa: E402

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
             "* resistor is 3.3 uS): without it the operating point of four filters at once did not",
             "* converge at -40 C and 1.32 V with ss or ff devices (make crossings)",
             ".option rshunt=1e12", "",
             "* supply and mid code", f"Vdd vdd 0 {vdd}",
             "Vt0 t0 0 0", "Vt1 t1 0 0", "Vt2 t2 0 0", "Vt3 t3 0 0", f"Vt4 t4 0 {vdd}",
             ".param tm_level=0", "Vtm tm 0 {vdd*tm_level}", "",
             "* filter with its source, next stage and break ports",
             ".subckt cmfb_probe vdd tm t0 t1 t2 t3 t4 xa xb ya yb",
             "Vcm cm 0 0.85", "Rsp cm inp 1k", "Rsn cm inn 1k", "Vclk clk 0 0",
             f"XDUT {dut} xa xb ya yb {BROKEN}",
             "XNEXT outp outn 0 haygm_next_stage", ".ends", ""]

    # place one copy for each injection
    lines += ["XVX vdd tm t0 t1 t2 t3 t4 vx_ax vx_bx vx_ay vx_by cmfb_probe",
              "Vvx vx_bx vx_ax dc 0 ac 1", "Vvx_y vx_by vx_ay dc 0",
              "XIX vdd tm t0 t1 t2 t3 t4 ix_ax ix_bx ix_ay ix_by cmfb_probe",
              "Vix ix_bx ix_ax dc 0", "Iix 0 ix_bx dc 0 ac 1", "Vix_y ix_by ix_ay dc 0",
              "XVY vdd tm t0 t1 t2 t3 t4 vy_ax vy_bx vy_ay vy_by cmfb_probe",
              "Vvy vy_by vy_ay dc 0 ac 1", "Vvy_x vy_bx vy_ax dc 0",
              "XIY vdd tm t0 t1 t2 t3 t4 iy_ax iy_bx iy_ay iy_by cmfb_probe",
              "Viy iy_by iy_ay dc 0", "Iiy 0 iy_by dc 0 ac 1", "Viy_x iy_bx iy_ax dc 0", ""]

    # combine voltage and current injection into each loop gain
    # Tv = -v(A)/v(B) with A the amplifier side, Ti = -i(A to B)/(i(A to B) + i injected).
    lines += [".control", "foreach mode 0 1", "alterparam tm_level = $mode", "reset",
              "ac dec 20 1k 2g"]
    for loop in LOOPS:
        lines += [f"let tv{loop} = -v(v{loop}_a{loop}) / v(v{loop}_b{loop})",
                  f"let ti{loop} = i(vi{loop}) / (1 - i(vi{loop}))",
                  f"let t{loop} = (tv{loop} * ti{loop} - 1) / (tv{loop} + ti{loop} + 2)",
                  f"let g{loop}_db = db(t{loop})", f"let p{loop}_deg = 180 / pi * cph(t{loop})",
                  f"meas ac {loop}_dc_db find g{loop}_db at=1k",
                  f"meas ac {loop}_unity when g{loop}_db=0 fall=1",
                  f"meas ac {loop}_phase find p{loop}_deg when g{loop}_db=0 fall=1",
                  f"let pm_{loop} = 180 + {loop}_phase", f"let f{loop}_mhz = {loop}_unity / 1e6",
                  f"echo \"pm_deg = $&pm_{loop}\"",
                  f"echo \"mode $mode loop {loop}: dc gain $&{loop}_dc_db dB, "
                  f"unity $&f{loop}_mhz MHz, margin $&pm_{loop} deg\""]
    lines += ["end", ".endc"]

    # run and report
    figures, text = run(env, "cmfb", lines)
    if len(figures.get("pm_deg", [])) != 4:
        raise BenchError(f"expected four pm_deg figures, got {len(figures.get('pm_deg', []))}")
    for line in text.splitlines():
        if line.startswith("pm_deg") or line.startswith("mode "):
            print(line.strip())


if __name__ == "__main__":
    bench_main(main, "cmfb")
