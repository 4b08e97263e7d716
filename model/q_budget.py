"""Q of the model built up term by term"""

import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import haygm_model, records  # noqa: E402

OWN_SUPPLY = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
TEMPS = [-40, 27, 105]
BUTTERWORTH = 2 ** -0.5
# a resistance that takes a loss out of the model without a zero in its equations
OPEN_OHM = 1e15


def ladder(record):
    """Model parameter sets from MIM alone to the whole model, each adding one group of terms."""
    full = dict(record["params"])
    bare = dict(full, cgx=0.0, cgy=0.0, cin=0.0, gout=0.0, rsense=OPEN_OHM, tau=0.0)
    with_devices = dict(bare, cgx=full["cgx"], cgy=full["cgy"], cin=full["cin"])
    with_losses = dict(with_devices, gout=full["gout"], rsense=full["rsense"])
    no_load = ["CLP outp 0 1e-21", "CLN outn 0 1e-21"]
    return [("MIM alone", bare, no_load), ("device and wiring capacitance", with_devices, records.load_lines(record)),
            ("losses", with_losses, records.load_lines(record)), ("cell delay", full, records.load_lines(record))]


def budget(record, folder, osdi):
    steps = []
    for name, params, load in ladder(record):
        result = haygm_model.ac_response(folder, params, complete=True, load=load, vdd=record["vdd"],
                                         name="q_" + name.split()[0], osdi=osdi)
        steps.append((name, result["q"], result["f0_mhz"]))
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the model's Q up term by term at each corner and temperature.")
    parser.add_argument("--grid", default="build/model_records/grid/blocks_code16",
                        help="the model bench's runs over the grid at code 16 (make model-grid)")
    arguments = parser.parse_args(argv)

    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        osdi = haygm_model.compile_model(Path(scratch))
        for corner, vdd in OWN_SUPPLY.items():
            for temp in TEMPS:
                path = Path(arguments.grid) / "spec" / "model" / f"{corner}_temp_{float(temp)}_vdd_{vdd}" / \
                    "model_params.json"
                if not path.is_file():
                    sys.exit(f"q_budget: {path} is missing; run make model-grid first")
                record = records.read_record(path, corner, vdd, temp, 16)
                print(f"q_budget: {corner}, {vdd} V, {temp} C", flush=True)
                rows.append((corner, vdd, temp, budget(record, Path(scratch), osdi)))

    # print one table row a corner and temperature
    print("| Corner | Supply (V) | Temperature (C) | Q, MIM alone | Device capacitance (%) | Losses (%) "
          "| Cell delay (%) | Q, model | Q against 0.707 (%) | f0 (MHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, vdd, temp, steps in rows:
        qs = [q for _, q, _ in steps]
        shares = [(later / earlier - 1) * 100 for earlier, later in zip(qs, qs[1:])]
        print(f"| {corner} | {vdd} | {temp} | {qs[0]:.4f} | " + " | ".join(f"{share:+.2f}" for share in shares)
              + f" | {qs[-1]:.4f} | {(qs[-1] / BUTTERWORTH - 1) * 100:+.2f} | {steps[-1][2]:.3f} |")


if __name__ == "__main__":
    main()
