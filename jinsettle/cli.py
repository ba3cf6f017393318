# jinsettle command line

import importlib
import sys

from .errors import Error

# command: (module, what it does), each module imported only when its command runs
COMMANDS = {
    "cell": ("cells", "render a cell netlist from its template and the sizing file"),
    "ota": ("ota", "characterise mdac_ota at the schematic corners"),
    "model": ("ideal", "hold the settling model to the ideal netlist and plot settling against r_f"),
    "layoutcheck": ("layoutcheck", "check the capacitor array's dummies and the guard rings in a GDS"),
    "merge": ("merge", "merge the parallel MOS fingers of an extracted netlist"),
    "netlists": ("netlists", "the OTA characterisation on Magic's netlist and on its merge, with the CPU time of each"),
    "parasitics": ("parasitics", "capacitance at the summing nodes of the extracted mdac_caps"),
    "spectable": ("spectable", "corner table of the specification rows from the last signoff run"),
    "shortforms": ("shortforms", "run the long and short forms of the MDAC testbenches and compare them"),
    "crossings": ("crossings", "every sign-off testbench at the four crossings that the locked corners leave out"),
    "phases": ("phases", "gain error with each clock phase tripled at the five corners"),
    "seeds": ("seeds", "gain error of the gain testbench at tt for mismatch seeds that the sign-off does not draw"),
    "cputime": ("cputime", "time of each testbench run in the folders of the last signoff run"),
    "margins": ("margins", "saturation margin of each OTA device in P2 of the gain testbench, for one seed"),
    "switches": ("switches", "on-resistance of every switch across its range, the feedback switch against its targets"),
    "boot": ("boot", "device voltages of the bootstrapped input switch at the six schematic corners"),
    "choice": ("choice", "full-scale HD3 with each input and summing-node switch at the five corners"),
    "rfsweep": ("rfsweep", "settling of the step testbench against the feedback switch's resistance, and the models' optima"),
}


def one_line(error):
    """The text of an error of the project's own or of a file, on one line."""
    if isinstance(error, OSError):
        paths = [str(path) for path in (error.filename, error.filename2) if path is not None]
        text = error.strerror or str(error)
        return f"{text}: {' -> '.join(paths)}" if paths else text
    text = ""
    for line in (line.strip() for line in str(error).splitlines() if line.strip()):
        text += line if not text else (" " if text.endswith(":") else "; ") + line
    return text or type(error).__name__


def command(name, argv=None):
    """Run one command, and end an error of the project's own or a file it cannot read or write with one line
    and status 1. Any other error keeps its traceback."""
    argv = sys.argv[1:] if argv is None else argv
    module, _ = COMMANDS[name]
    function = importlib.import_module(f"{__package__}.{module}").main
    try:
        return function(argv) or 0
    except (Error, OSError) as error:
        print(f"jinsettle {name}: {one_line(error)}", file=sys.stderr)
        return 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in COMMANDS:
        return command(argv[0], argv[1:])
    asked = argv[:1] in (["-h"], ["--help"])
    stream = sys.stdout if asked else sys.stderr
    if argv and not asked:
        print(f"jinsettle: no command named '{argv[0]}'\n", file=stream)
    print("usage: jinsettle COMMAND [ARGS]\n", file=stream)
    for name, (_, about) in COMMANDS.items():
        print(f"  {name:12s} {about}", file=stream)
    return 0 if asked else 2


if __name__ == "__main__":
    raise SystemExit(main())
