"""Device voltages of the boosting circuits and their switches."""

import re
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import benches, cells, corners, post, spice
from . import doc as docs
from .errors import Error

WORKDIR = cells.ROOT / "build" / "boot"
START = "<!-- boot table start -->"
END = "<!-- boot table end -->"

# Every gate-source, gate-drain and drain-source voltage of an lv device stays within this, in V.
LIMIT = 1.32
PAIRS = ("gs", "gd", "ds")


class Circuit(NamedTuple):
    deck: str
    data: str
    instances: tuple


# Each boosting circuit: its deck, the file of node voltages that the deck writes, and
# the instances of the deck with the nets on their ports. One circuit of each kind is
# checked, the P side's where a side has its own.
CIRCUITS = {
    "input": Circuit("boot.sp", "boot.dat", (
        ("xboot", "mdac_boot", ("in", "g", "p1d", "p1b", "vdd", "0")),
        ("x0", "mdac_sw_in", ("in", "pl0", "g", "0")),
        ("x1", "mdac_sw_in", ("in", "pl1", "g", "0")),
        ("x2", "mdac_sw_in", ("in", "pl2", "g", "0")),
        ("x3", "mdac_sw_in", ("in", "pl3", "g", "0")),
    )),
    "feedback": Circuit("boot_mdac.sp", "boot_mdac.dat", (
        ("x1.xliftfbp", "mdac_lift_fb", ("outp", "x1.gfbp", "x1.p2d", "x1.p2b", "vdd", "0")),
        ("x1.xfbp", "mdac_sw_fb", ("x1.cfp", "outp", "x1.gfbp", "0")),
    )),
    "vcm": Circuit("boot_mdac.sp", "boot_mdac.dat", (
        ("x1.xliftcm0", "mdac_lift", ("vcm", "x1.gcm0", "x1.cmd0", "x1.cmb0", "vdd", "0")),
        ("x1.xrcm0p", "mdac_sw_cm", ("x1.cs0p", "vcm", "x1.gcm0", "0")),
        ("x1.xrcm0n", "mdac_sw_cm", ("x1.cs0n", "vcm", "x1.gcm0", "0")),
    )),
    "short": Circuit("boot_mdac.sp", "boot_mdac.dat", (
        ("x1.xliftsh", "mdac_lift", ("vcm", "x1.gsh", "x1.p1d", "x1.p1b", "vdd", "0")),
        ("x1.xshort", "mdac_sw_short", ("outp", "outn", "x1.gsh", "0")),
    )),
}
TITLES = {"input": "Input switches", "feedback": "Feedback switch", "vcm": "VCM switches of unit 0",
          "short": "Output short"}
MOS = re.compile(r"^sg13_lv_[np]mos$", re.I)


class BootError(Error, ValueError):
    pass


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str


class Stress(NamedTuple):
    device: str
    pair: str
    volts: float
    seconds: float


def subckt_devices(netlist, name):
    """(ports, [Device]) of one subckt of a netlist, with the MOS devices on the subckt's own nets."""
    lines = [line.split() for line in netlist.splitlines()]
    starts = [index for index, words in enumerate(lines)
              if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower()]
    if len(starts) != 1:
        raise BootError(f"subckt {name} is defined {len(starts)} times in the netlist, where once is needed")
    ports = [word.lower() for word in lines[starts[0]][2:]]
    found = []
    for words in lines[starts[0] + 1:]:
        if words and words[0].lower() == ".ends":
            return ports, found
        if words and words[0].lower() == ".subckt":
            break
        if len(words) >= 6 and words[0][:1].lower() == "x" and MOS.match(words[5]):
            found.append(Device(words[0].lower(), *(word.lower() for word in words[1:4])))
    raise BootError(f"subckt {name} has no .ends")


def devices(netlist, instances):
    """Every MOS device of the deck's instances, named and wired as the deck's nets."""
    found = []
    for instance, subckt, nets in instances:
        ports, inner = subckt_devices(netlist, subckt)
        if len(ports) != len(nets):
            raise BootError(f"subckt {subckt} has {len(ports)} ports, and {instance} gives {len(nets)}")
        wiring = dict(zip(ports, nets))

        def net(node):
            return wiring.get(node, f"{instance}.{node}")

        for device in inner:
            found.append(Device(f"{instance}.{device.name}", net(device.drain), net(device.gate), net(device.source)))
    if not found:
        raise BootError("no MOS device in the deck's instances")
    return found


def read(folder, data):
    """(time, {net: voltage}) from the file data that a deck writes."""
    folder = Path(folder)
    try:
        names = post.vector_names(folder, data)
        scale, values = spice.read_wrdata(folder / data, len(names))
    except (post.PostError, spice.SpiceError) as error:
        raise BootError(f"{folder}: {error}") from None
    waves = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        if not match:
            raise BootError(f"{folder / data}: column {name} is not a node voltage")
        waves[match.group(1)] = value
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise BootError(f"{folder / data}: the time column does not rise")
    return scale, waves


def stresses(found, scale, waves):
    """The largest gate-source, gate-drain and drain-source voltage of each device, with its sign and time."""
    def wave(node):
        if node == "0":
            return np.zeros_like(scale)
        if node not in waves:
            raise BootError(f"no waveform of net {node}")
        return waves[node]

    result = []
    for device in found:
        drain, gate, source = wave(device.drain), wave(device.gate), wave(device.source)
        for pair, values in zip(PAIRS, (gate - source, gate - drain, drain - source)):
            if not np.all(np.isfinite(values)):
                raise BootError(f"{device.name}: a voltage is not a number")
            index = int(np.argmax(np.abs(values)))
            result.append(Stress(device.name, pair, float(values[index]), float(scale[index])))
    return result


def over(found, limit=LIMIT):
    """The stresses whose magnitude is above limit."""
    return [item for item in found if abs(item.volts) > limit]


def worst(found):
    """The stress of largest magnitude."""
    if not found:
        raise BootError("no device voltages to choose from")
    return max(found, key=lambda item: abs(item.volts))


def check(folder, netlist, circuit):
    """Every stress of one circuit's devices from one run of its deck."""
    scale, waves = read(folder, circuit.data)
    return stresses(devices(netlist, circuit.instances), scale, waves)


def run(workdir=WORKDIR, corner_names=None, netlist=benches.MDAC_NETLISTS[2], workers=None, circuits=None):
    """{circuit: {corner: [Stress]}} of each circuit at each corner, each deck run once per corner."""
    workdir = Path(workdir)
    netlist = Path(netlist)
    corner_names = corner_names or [corner.name for corner in corners.schematic()]
    circuits = circuits or list(CIRCUITS)
    decks = list(dict.fromkeys(CIRCUITS[name].deck for name in circuits))
    included = [*benches.MDAC_NETLISTS[:2], netlist]

    def label(deck, corner):
        return f"{deck.removesuffix('.sp')}_{corner}"

    jobs = [spice.Job(label(deck, name), benches.prepare(deck, corners.by_name(name), included),
                      workdir / label(deck, name))
            for deck in decks for name in corner_names]
    print(f"boot: {len(jobs)} runs of {', '.join(decks)}", flush=True)
    start = time.time()
    results = spice.run_many(jobs, workers=workers)
    print(f"boot: every run done in {time.time() - start:.0f} s", flush=True)
    folders = {job.label: result.folder for job, result in zip(jobs, results)}
    text = netlist.read_text()
    return {circuit: {name: check(folders[label(CIRCUITS[circuit].deck, name)], text, CIRCUITS[circuit])
                      for name in corner_names}
            for circuit in circuits}


def table(found):
    corner_names = list(found)
    names = list(dict.fromkeys(item.device for item in found[corner_names[0]]))
    lines = ["| Device | " + " | ".join(corner_names) + " |", "|---|" + "---|" * len(corner_names)]
    for name in names:
        parts = []
        for corner in corner_names:
            item = worst([stress for stress in found[corner] if stress.device == name])
            parts.append(f"{item.volts:+.3f} ({item.pair})")
        lines.append(f"| {name.upper()} | " + " | ".join(parts) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = docs.study_parser("boot", "device voltages of every boosting circuit and its switches at the schematic "
                               "corners", WORKDIR)
    args = parser.parse_args(argv)
    found = run(docs.prepare(args, START, END))
    blocks = []
    for circuit, by_corner in found.items():
        deck = CIRCUITS[circuit].deck
        blocks.append(f"{TITLES[circuit]}, from `{deck}`:\n\n{table(by_corner)}")
    text = "\n\n".join(blocks)
    print(text)
    if args.doc:
        docs.write(args, f"python3 -m jinsettle.boot --doc {args.doc}", START, END,
                   "on `build/cells/mdac.spice`. Each cell is the voltage of largest magnitude of the device and "
                   "the pair it is across, in V.", text, BootError)
    failures = [(circuit, corner, item) for circuit, by_corner in found.items()
                for corner, items in by_corner.items() for item in over(items)]
    for circuit, corner, item in failures:
        print(f"boot: {circuit} {item.device} at {corner}: {item.pair} of {item.volts:+.3f} V at "
              f"{item.seconds * 1e9:.2f} ns, past {LIMIT} V")
    if not failures:
        print(f"boot: every device of every circuit within {LIMIT} V at every corner")
    return 1 if failures else 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("boot"))
