# jinsettle command line

import sys

from . import (boot, cells, choice, cputime, ideal, layoutcheck, margins, ota, parasitics, phases, seeds,
               shortforms, spectable, switches)

COMMANDS = {
    "cell": (cells.main, "render a cell netlist from its template and the sizing file"),
    "ota": (ota.main, "characterise mdac_ota at the schematic corners"),
    "model": (ideal.main, "hold the settling model to the ideal netlist and plot settling against r_f"),
    "layoutcheck": (layoutcheck.main, "check the capacitor array's dummies and the guard rings in a GDS"),
    "parasitics": (parasitics.main, "capacitance at the summing nodes of the extracted mdac_caps"),
    "spectable": (spectable.main, "corner table of the specification rows from the last signoff run"),
    "shortforms": (shortforms.main, "run the long and short forms of the MDAC testbenches and compare them"),
    "phases": (phases.main, "gain error with each clock phase tripled at the five corners"),
    "seeds": (seeds.main, "gain error of the gain testbench at tt for mismatch seeds that the sign-off does not draw"),
    "cputime": (cputime.main, "time of each testbench run in the folders of the last signoff run"),
    "margins": (margins.main, "saturation margin of each OTA device in P2 of the gain testbench, for one seed"),
    "switches": (switches.main, "on-resistance of every switch across its range, the feedback switch against its targets"),
    "boot": (boot.main, "device voltages of the bootstrapped input switch at the six schematic corners"),
    "choice": (choice.main, "full-scale HD3 with each input and summing-node switch at the five corners"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print("usage: jinsettle COMMAND [ARGS]\n")
        for name, (_, about) in COMMANDS.items():
            print(f"  {name:12s} {about}")
        return 2
    function, _ = COMMANDS[argv[0]]
    return function(argv[1:]) or 0


if __name__ == "__main__":
    raise SystemExit(main())
