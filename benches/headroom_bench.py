"""Output common modes and saturation margins"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.haygm_bench import (ROOT, BenchError, bench_main, code_from_environment, environment,  # noqa: E402
                                 includes, one, ramp, run)

CM_CODES = [0, 16, 31]
MARGIN_CODE = 31
# the saturation margin's code, for the corner crossings whose trim never reaches code 31
MARGIN_CODE_VARIABLE = "HAYGM_MARGIN_CODE"
PEAKS = {"high": 0.1, "low": -0.1}
TOP_NETS = ["inp", "inn", "outp", "outn", "clk", "tm", "t0", "t1", "t2", "t3", "t4", "cmp", "vdd", "0"]
RAILS = {"vdd", "vss"}

# Devices of haygm_ota whose margin is read, by gate and by the channel net away from the rail
WATCHED = {("vbn", "s1"): "tail1", ("vbn", "s2"): "tail2",
           ("vbp", "outp"): "loadp", ("vbp", "outn"): "loadn",
           ("cmc", "outp"): "cmcp", ("cmc", "outn"): "cmcn"}
ROLES = list(WATCHED.values())


def subcircuits(path):
    """Ports and element lines of each subcircuit in a SPICE file, in lower case."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            cells[current]["elements"].append(words)
    return cells


def instance(words):
    """Name, nodes and subcircuit of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    return words[0], positional[:-1], positional[-1]


def watched_devices(ota):
    """Every finger of the tails and PMOS loads, found by its nets so that renumbered extractions match too."""
    devices = []
    for words in ota["elements"]:
        if not words[0].startswith("x"):
            continue
        name, nodes, model = instance(words)
        if not model.startswith("sg13_lv_") or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        channel = {drain, source}
        if len(channel) != 2 or len(channel & RAILS) != 1:
            continue
        rail = (channel & RAILS).pop()
        net = (channel - RAILS).pop()
        role = WATCHED.get((gate, net))
        if role:
            devices.append({"name": name, "model": model, "role": role, "net": net, "rail": rail})

    devices.sort(key=lambda device: ROLES.index(device["role"]))

    # Stop on a missing group, since the least margin would silently skip it
    for role in ROLES:
        if not any(device["role"] == role for device in devices):
            raise BenchError(f"haygm_ota in the netlist has no {role} device")
    return devices


def voltage(node):
    # the last point of the supply ramp that stands in for each operating point
    return "0" if node == "0" else f"v({node})[n]"


def probes(filter_cell, ota, devices):
    """Label, device and VDS - vdss expression in mV for every watched finger of every transconductor."""
    top = dict(zip(filter_cell["ports"], TOP_NETS))
    found = []
    for words in filter_cell["elements"]:
        if not words[0].startswith("x"):
            continue
        cell_name, nodes, model = instance(words)
        if model != "haygm_ota":
            continue
        ports = dict(zip(ota["ports"], nodes))

        # Resolve a net of the transconductor to its node in the flattened deck
        def node(net):
            if net not in ports:
                return f"xdut.{cell_name}.{net}"
            outer = ports[net]
            return top.get(outer, f"xdut.{outer}")

        for index, device in enumerate(devices):
            vds = f"abs({voltage(node(device['net']))} - {voltage(node(device['rail']))})"
            vdss = f"@n.xdut.{cell_name}.{device['name']}.n{device['model']}[vdss]"
            found.append((f"{cell_name}_{index}", f"{cell_name}_{device['role']}", f"1e3 * ({vds} - abs({vdss}))"))
    if not found:
        raise BenchError("cells/haygm.spice places no haygm_ota")
    return found


def deck(env, margins):
    vdd = env["vdd"]
    lines = [*includes(env, ROOT / "cells" / "haygm.spice", ROOT / "benches" / "fixture.inc"), "",
             "* Tighten reltol because the operating point at ff, -40 C, code 31 with the input at its",
             "* low peak otherwise stops with 'timestep too small'.",
             ".option reltol=1e-4", "",
             "* supply and trim code", f".param code={env['margin_code']} vid=0", f"Vdd vdd 0 {vdd}"]
    for bit in range(5):
        lines.append(f"Vt{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    lines += ["Vtm tm 0 0", "Vclk clk 0 0", "",
              "* dc input through 1 kOhm a side",
              "Vcm cm 0 0.85", "Esp sp cm drive 0 0.5", "Esn sn cm drive 0 -0.5", "Vdrive drive 0 {vid}",
              "Rsp sp inp 1k", "Rsn sn inn 1k", "",
              f"XDUT {' '.join(TOP_NETS)} haygm", "XNEXT outp outn 0 haygm_next_stage", "",
              ".control"]

    # Read the common modes at each code
    for code in CM_CODES:
        lines += [f"alterparam code = {code}", "alterparam vid = 0", "reset", *ramp(vdd),
                  "let x_err = ((v(xdut.xp)[n] + v(xdut.xn)[n]) / 2 - 0.85) * 1e3",
                  "let y_err = ((v(outp)[n] + v(outn)[n]) / 2 - 0.85) * 1e3",
                  f"echo \"x_err_{code} = $&x_err\"", f"echo \"y_err_{code} = $&y_err\""]

    # Read the margins at both output peaks
    lines.append(f"alterparam code = {env['margin_code']}")
    for peak, vid in PEAKS.items():
        lines += [f"alterparam vid = {vid}", "reset", *ramp(vdd)]
        for label, _, expression in margins:
            lines += [f"let margin = {expression}", f"echo \"{peak}_{label} = $&margin\""]
    lines.append(".endc")
    return lines


def main():
    env = environment()
    env["margin_code"] = code_from_environment(MARGIN_CODE_VARIABLE, MARGIN_CODE)

    # Find the watched fingers in the netlist under test
    # The filter's own fingers are read rather than a replica's, so every mismatch
    # sample is judged on the draws of the devices that carry the current.
    cells = subcircuits(env["netlist"])
    if "haygm_ota" not in cells:
        raise BenchError(f"{env['netlist']} holds no haygm_ota")
    ota = cells["haygm_ota"]
    devices = watched_devices(ota)
    counts = ", ".join(f"{role} {sum(device['role'] == role for device in devices)}" for role in ROLES)
    print(f"haygm_ota: {len(devices)} devices watched ({counts})", flush=True)

    # Simulate the common modes, then both peaks
    filter_cell = subcircuits(ROOT / "cells" / "haygm.spice")["haygm"]
    margins = probes(filter_cell, ota, devices)
    figures, _ = run(env, "headroom", deck(env, margins))

    # Every ramp must end at the full supply, or its figures belong to another circuit
    reached = figures.get("vdd_reached", [])
    expected = len(CM_CODES) + len(PEAKS)
    if len(reached) != expected or any(abs(value - env["vdd"]) > 1e-6 for value in reached):
        raise BenchError(f"headroom: {len(reached)} of {expected} supply ramps reached {env['vdd']} V: {reached}")

    # Report the common modes
    for code in CM_CODES:
        x_err = one(figures, f"x_err_{code}", "headroom")
        y_err = one(figures, f"y_err_{code}", "headroom")
        print(f"cm_err_mv = {x_err:.4f}")
        print(f"cm_err_mv = {y_err:.4f}")
        print(f"x_cm_err_mv_at_code {code} = {x_err:.4f}")
        print(f"y_cm_err_mv_at_code {code} = {y_err:.4f}")

    # Take the least margin of each device over its fingers
    every = []
    for peak in PEAKS:
        least = {}
        for label, device, _ in margins:
            value = one(figures, f"{peak}_{label}", "headroom")
            least[device] = min(value, least.get(device, value))
        for device, value in least.items():
            print(f"margin of {device} = {value:.3f}")
        every += least.values()
    print(f"margin_code = {env['margin_code']}")
    print(f"sat_margin_mv = {min(every):.3f}")


if __name__ == "__main__":
    bench_main(main, "headroom")
