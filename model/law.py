# ==============================================================================
# law.py : the model's gain law at tt, which must rise with code
# ==============================================================================

import argparse
import sys
from pathlib import Path

from model import fit, ifvga
from model.bench import fit_corner
from model.blocks import ROOT, Setup
from model.spice import RunError, header, limits_corners

LIMITS = ROOT / "signoff" / "ifvga.limits.toml"
LEAVES = ("ifvga_core", "ifvga_loop", "ifvga_dac", "ifvga_bias")


def main():
    parser = argparse.ArgumentParser(description="model gain law from schematic block runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "model-law"))
    args = parser.parse_args()

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corners = {corner.name: corner for corner in limits_corners(LIMITS)}
        if args.corner not in corners:
            raise RunError(f"no corner {args.corner} in {LIMITS}")
        corner = corners[args.corner]
        vcm = float(corner.params["vcm"])

        # Schematics of every leaf, since no extraction runs outside signoff
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "cells" / f"{leaf}.spice").read_text()
                                     for leaf in LEAVES))
        corner_header = folder / "header.spice"
        corner_header.write_text("\n".join(header(corner)
                                           + [f".param vdd={corner.vdd:g}", f".param vcm={vcm:g}"])
                                 + "\n")

        model = fit_corner(Setup(corner_header, netlist, folder), corner.vdd, vcm,
                           corner.temp, with_noise=False)
        gains = [ifvga.gain_db(model, code, 50e6) for code in ifvga.CODES]
    except (RunError, fit.FitError, ValueError, KeyError, ZeroDivisionError) as error:
        print(f"law: {error}", file=sys.stderr)
        return 1

    for code, gain in enumerate(gains):
        print(f"model_gain_code{code} = {gain:.3f}")
    step = ifvga.monotonic_steps(gains)
    print(f"model_step_min_db = {step:.3f}")
    if step <= 0:
        print(f"law: gain law not monotonic in code at {corner.name} "
              f"(smallest step {step:.2f} dB)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
