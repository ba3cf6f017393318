"""OTA saturation margins in the amplification phase of the gain testbench."""

import argparse
import math
import re
import shutil
from pathlib import Path

import numpy as np

from . import benches, cells, corners, measure, ota, paths, post, spice
from .errors import Error

DECK = "gain.sp"
DATA = "margins.dat"
WORKDIR = cells.ROOT / "build" / "margins"
LIMIT = ota.SATURATION_MARGIN_V
POINTS = post.GAIN_POINTS
# nodes of the MDAC instance x1 in benches/gain.sp, and the OTA inside it
SUMMING = ("v(x1.sn)", "v(x1.sp)")
OUTPUTS = ("v(outp)", "v(outn)")
CLOCK = "v(samp)"


class MarginError(Error, ValueError):
    pass


def devices(netlist):
    """{device: kind} of every OTA device held to the saturation budget, read from the mdac_ota netlist."""
    found = {}
    for line in netlist.splitlines():
        match = re.match(r"^X(\S+)\s+(?:\S+\s+){4}sg13_lv_(nmos|pmos)\b", line)
        if match and match.group(1).lower() in ota.SATURATED:
            found[match.group(1).lower()] = match.group(2)
    missing = [name for name in ota.SATURATED if name not in found]
    if missing:
        raise MarginError(f"the mdac_ota netlist lacks {', '.join(missing)}")
    return found


def probe(device, kind, quantity):
    return f"@n.x1.xota.x{device}.nsg13_lv_{kind}[{quantity}]"


def vectors(kinds):
    """The vectors that the deck writes, in order, with the sampling clock last."""
    names = [*SUMMING, *OUTPUTS]
    for device, kind in kinds.items():
        names += [probe(device, kind, "vds"), probe(device, kind, "vdss")]
    return names + [CLOCK]


def offset(netlist, device, volts):
    """The mdac_ota netlist with a source of volts in series with the gate of device, for a sensitivity run."""
    try:
        return cells.series_source(netlist, device, f"{volts:.6g}")
    except cells.SizingError as error:
        raise MarginError(str(error)) from None


def deck(corner, seed=None, shift=None, workdir=WORKDIR):
    """Gain deck text that also writes the summing nodes, outputs and every device's vds and vdsat."""
    netlists = list(benches.MDAC_NETLISTS)
    netlist = netlists[0].read_text() if netlists[0].is_file() else ""
    if not netlist:
        raise MarginError(f"cell netlist missing: {netlists[0]} (run make first)")
    kinds = devices(netlist)
    if shift:
        device, volts = shift
        shifted = Path(workdir) / f"mdac_ota_shift_{device}.spice"
        shifted.parent.mkdir(parents=True, exist_ok=True)
        shifted.write_text(offset(netlist, device, volts))
        netlists[0] = shifted
    text = benches.prepare(DECK, corner, netlists, mismatch=seed is not None)
    names = vectors(kinds)
    saves = ".save all " + " ".join(name for name in names if name.startswith("@"))
    marker = "wrdata gain.dat in out clock"
    if text.count(marker) != 1 or text.count(".control") != 1:
        raise MarginError(f"{DECK} no longer writes gain.dat in one control block")
    text = text.replace(".control", saves + "\n.control", 1)
    return text.replace(marker, marker + f"\nwrdata {DATA} " + " ".join(names), 1), names


def read(folder, names):
    """(summing-node difference, output difference, {device: (vds, vdsat) arrays}) at the five sample edges."""
    path = Path(folder) / DATA
    try:
        header = post.vector_names(folder, DATA)
    except post.PostError as error:
        raise MarginError(str(error)) from None
    if header != tuple(names):
        raise MarginError(f"{path}: the header does not name the {len(names)} vectors that the deck writes")
    try:
        t, waves = spice.read_wrdata(path, len(names))
        picked = [measure.sample_at_edges(t, wave, waves[-1])[1] for wave in waves[:-1]]
    except (spice.SpiceError, measure.MeasureError) as error:
        raise MarginError(f"{path}: {error}") from None
    if any(values.size != POINTS for values in picked):
        raise MarginError(f"{path}: {picked[0].size} sample edges, expected {POINTS}")
    values = dict(zip(names, picked))
    summing = values[SUMMING[0]] - values[SUMMING[1]]
    output = values[OUTPUTS[0]] - values[OUTPUTS[1]]
    pairs = {}
    for name in names:
        match = re.match(r"@n\.x1\.xota\.x(\w+)\.nsg13_lv_\w+\[vds\]$", name)
        if match:
            pairs[match.group(1)] = (values[name], values[name.replace("[vds]", "[vdss]")])
    return summing, output, pairs


def least(pairs):
    """{device: least |vds| - |vdsat| over the five points} in volts."""
    found = {}
    for device, (vds, vdsat) in pairs.items():
        margin = np.abs(np.asarray(vds, dtype=float)) - np.abs(np.asarray(vdsat, dtype=float))
        if margin.size == 0 or not np.all(np.isfinite(margin)):
            raise MarginError(f"{device}: undecided operating point")
        found[device] = float(margin.min())
    if not found:
        raise MarginError("no devices given")
    return found


def past(margins, limit=LIMIT):
    """Devices whose least margin lies below limit, least first."""
    return sorted((device for device, value in margins.items() if value < limit), key=margins.get)


def gain_db(summing, output):
    """The OTA's gain at the operating point of the amplification phase, from the five settled points."""
    slope, _ = measure.gain_line(summing, output)
    if slope == 0:
        raise MarginError("the output does not move with the summing nodes")
    return 20 * math.log10(abs(slope)), slope > 0


def run(corner, seed=None, shift=None, workdir=WORKDIR):
    label = f"{corner.name}" + (f"_seed_{seed}" if seed is not None else "") + (f"_shift_{shift[0]}" if shift else "")
    folder = Path(workdir) / label
    if folder.exists():
        shutil.rmtree(folder)
    text, names = deck(corner, seed, shift, workdir)
    spice.run_deck(text, folder, seed=seed if seed is not None else 1)
    summing, output, pairs = read(folder, names)
    return folder, least(pairs), gain_db(summing, output), post.gain(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jinsettle margins",
                                     description="saturation margin of each OTA device in the gain testbench's P2")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="draw the kit's mismatch with this seed")
    parser.add_argument("--shift", metavar="DEVICE=VOLTS",
                        help="a source in series with one device's gate, for a sensitivity run")
    parser.add_argument("--workdir", default=str(WORKDIR))
    args = parser.parse_args(argv)
    shift = None
    if args.shift:
        device, _, volts = args.shift.partition("=")
        try:
            shift = (device.lower(), float(volts))
        except ValueError:
            parser.error(f"--shift wants DEVICE=VOLTS, got {args.shift}")
    corner = corners.by_name(args.corner)
    paths.folder(args.workdir, "work folder")
    folder, margins, (gain, positive), error = run(corner, args.seed, shift, args.workdir)
    print(f"margins: {folder}")
    print(f"gain error {error:+.4f} %, OTA gain in P2 {gain:.1f} dB{'' if positive else ' (inverting)'}")
    for device in sorted(margins, key=margins.get):
        state = "inside" if margins[device] >= LIMIT else "PAST"
        print(f"  {device:6s} {margins[device] * 1e3:7.1f} mV  {state}")
    low = past(margins)
    print(f"margins: {len(low)} of {len(margins)} devices below {LIMIT * 1e3:.0f} mV")
    return 1 if low else 0


if __name__ == "__main__":
    from .cli import command
    raise SystemExit(command("margins"))
