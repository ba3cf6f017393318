# OTA characterisation over the schematic corners

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, corners, measure, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "cells" / "mdac_ota.spice"
WORKDIR = ROOT / "build" / "ota"
DOC = ROOT / "doc" / "ota.md"

BETA = 0.23
VCM = 0.6
CM_BAND = 0.020
RELEASE = 40e-9
PERIOD = 20e-9
# end of P2 in the tenth cycle after release (P2 falls 19.775 ns into a cycle)
CM_SAMPLE = RELEASE + 9 * PERIOD + 19.775e-9

# Budgets of the plan's OTA table
GAIN_TT_DB = 70.0
GAIN_DB = 64.0
PHASE_MARGIN_DEG = 60.0
SATURATION_MARGIN_V = 0.050

# Devices held to the saturation budget. MB6 and MB8 sit in triode at the
# foot of the cascode bias stacks, and MZA, MZB, the switches and the clock
# buffers are meant to be in triode or off.
SATURATED = ("mb1 mb2 mb5 mb7 mb11 m3a1 m3a2 m3b1 m3b2 m4a m4b m7a m7b "
             "mb3 mb4 mb9 mb10 m0 m1a m1b m5a m5b m6a m6b m8a m8b").split()

MEMORY_FIGURES = ("residue", "stage1_after_p1", "memory")
BENCHES_PER_CORNER = 4

MARKERS = {"schematic": ("<!-- ota table start -->", "<!-- ota table end -->"),
           "extracted": ("<!-- ota extracted table start -->", "<!-- ota extracted table end -->")}


class CharacterisationError(RuntimeError):
    pass


def jobs_for(corner, workdir, netlist=NETLIST, probes=True):
    figures = ["idd"]
    if probes:
        figures += [f"{kind}_{device}" for device in SATURATED for kind in ("vds", "vdsat")]
    text = benches.prepare("ota_ac.sp", corner, netlist, {"probes": int(probes)})
    jobs = [spice.Job(f"{corner.name} ac", text, Path(workdir) / f"{corner.name}_ac", figures)]
    for rail, label in ((1, "vdd"), (0, "vss")):
        text = benches.prepare("ota_cm.sp", corner, netlist, {"rail": rail})
        jobs.append(spice.Job(f"{corner.name} cm from {label}", text,
                              Path(workdir) / f"{corner.name}_cm_{label}"))
    jobs.append(spice.Job(f"{corner.name} memory", benches.prepare("ota_memory.sp", corner, netlist),
                          Path(workdir) / f"{corner.name}_memory", MEMORY_FIGURES))
    return jobs


def memory_figures(run):
    return {"residue_v": run.figures["residue"],
            "stage1_after_p1_mv": run.figures["stage1_after_p1"] * 1e3,
            "memory_mv": run.figures["memory"] * 1e3}


def ac_figures(run, probes=True):
    freq, (gain,) = spice.read_wrdata(run.folder / "ota_ac.dat", vectors=1, complex=True)
    device, margin = "", float("nan")
    if probes:
        devices = {device: (run.figures[f"vds_{device}"], run.figures[f"vdsat_{device}"])
                   for device in SATURATED}
        device, margin = measure.saturation_margin(devices)
    return {
        "gain_db": measure.dc_gain_db(freq, gain),
        "ugf_hz": measure.unity_gain_frequency(freq, gain),
        "phase_margin_deg": measure.phase_margin(freq, BETA * gain),
        "loop_crossing_hz": measure.unity_gain_frequency(freq, BETA * gain),
        "idd_ma": -run.figures["idd"] * 1e3,
        "saturation_margin_v": margin,
        "saturation_device": device,
    }


def cm_figures(run):
    time, (common, stage1) = spice.read_wrdata(run.folder / "ota_cm.dat", vectors=2)
    if time[-1] < CM_SAMPLE:
        raise CharacterisationError(f"{run.folder}: transient ends before the sample at {CM_SAMPLE:g} s")
    error = float(np.interp(CM_SAMPLE, time, common)) - VCM

    # settle into the band, judged up to the tenth cycle
    window = time <= CM_SAMPLE
    try:
        settle = measure.settling_time(time[window], common[window], VCM, CM_BAND, RELEASE)
    except measure.MeasureError:
        settle = float("nan")
    return {"cm_error_mv": error * 1e3, "cm_settle_ns": settle * 1e9,
            "stage1_cm_v": float(np.interp(CM_SAMPLE, time, stage1))}


def characterise(corner_list, workdir=WORKDIR, netlist=NETLIST, workers=None, probes=True):
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    jobs = []
    for corner in corner_list:
        jobs += jobs_for(corner, workdir, netlist, probes)
    runs = spice.run_many(jobs, workers=workers)

    results = {}
    for index, corner in enumerate(corner_list):
        ac, from_vdd, from_vss, memory = runs[BENCHES_PER_CORNER * index:BENCHES_PER_CORNER * (index + 1)]
        row = ac_figures(ac, probes)
        row.update(memory_figures(memory))
        for label, run in (("vdd", from_vdd), ("vss", from_vss)):
            for key, value in cm_figures(run).items():
                row[f"{key}_{label}"] = value
        results[corner.name] = row
    return results


def misses(results, probes=True):
    """Budget misses as (name, text), one per figure, each with its worst corner."""
    found = []

    def note(name, sense, values, limit, unit):
        where, value = measure.worst(values, sense)
        verdict = measure.check(name, value, **{("minimum" if sense == "min" else "maximum"): limit})
        if not verdict.passed:
            found.append((name, f"worst {value:.3g} {unit} at {where} against {limit:g} {unit}"))

    if "tt" in results:
        note("ota_gain_tt", "min", {"tt": results["tt"]["gain_db"]}, GAIN_TT_DB, "dB")
    note("ota_gain_corners", "min", {c: r["gain_db"] for c, r in results.items()}, GAIN_DB, "dB")
    note("ota_phase_margin", "min", {c: r["phase_margin_deg"] for c, r in results.items()},
         PHASE_MARGIN_DEG, "deg")
    if probes:
        margins = {c: r["saturation_margin_v"] for c, r in results.items()}
        where, value = measure.worst(margins, "min")
        if not measure.check("saturation", value, minimum=SATURATION_MARGIN_V).passed:
            device = results[where]["saturation_device"]
            found.append(("ota_saturation_margin",
                          f"worst {value * 1e3:.0f} mV on {device.upper()} at {where} against 50 mV"))
    for label in ("vdd", "vss"):
        for corner, row in results.items():
            settled = np.isfinite(row[f"cm_settle_ns_{label}"])
            inside = measure.check("cm", row[f"cm_error_mv_{label}"], -CM_BAND * 1e3, CM_BAND * 1e3).passed
            if not (settled and inside):
                found.append((f"ota_cm_step_{corner}_{label}",
                              f"common mode {row[f'cm_error_mv_{label}']:.1f} mV from VCM after ten cycles"))
    return found


def saturation_text(row):
    if not np.isfinite(row["saturation_margin_v"]):
        return "not probed"
    return f"{row['saturation_margin_v'] * 1e3:.0f} ({row['saturation_device'].upper()})"


def table(results):
    lines = [
        "| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) "
        "| Phase margin at β = 0.23 (°) | Supply (mA) | Least saturation margin (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, row in results.items():
        lines.append(
            f"| {corner} | {row['gain_db']:.1f} | {row['ugf_hz'] / 1e6:.0f} | {row['loop_crossing_hz'] / 1e6:.0f} "
            f"| {row['phase_margin_deg']:.0f} "
            f"| {row['idd_ma']:.2f} | {saturation_text(row)} |")
    lines += [
        "",
        "| Corner | CM step from VDD: settle (ns), error (mV) | CM step from VSS: settle (ns), error (mV) "
        "| First-stage differential after P1 (mV) | Output after the next P2 (mV) |",
        "|---|---|---|---|---|",
    ]
    for corner, row in results.items():
        cm = []
        for label in ("vdd", "vss"):
            settle = row[f"cm_settle_ns_{label}"]
            settle_text = f"{settle:.1f}" if np.isfinite(settle) else "not settled"
            cm.append(f"{settle_text}, {row[f'cm_error_mv_{label}']:+.1f}")
        lines.append(f"| {corner} | {cm[0]} | {cm[1]} | {row['stage1_after_p1_mv']:+.2f} "
                     f"| {row['memory_mv']:+.2f} |")
    return "\n".join(lines)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        # only the inputs of the run count, so rewriting the document is no change
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "design", "jinsettle", "benches"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head + (" with uncommitted changes" if dirty else "")


def write_doc(path, results, found, command, view="schematic"):
    path = Path(path)
    text = path.read_text()
    start, end = MARKERS[view]
    if start not in text or end not in text:
        raise CharacterisationError(f"{path}: table markers {start} and {end} missing")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    block = [start,
             f"Written by `{command}` at commit {commit()}.",
             "",
             table(results),
             ""]
    if found:
        block.append("Budget misses of this run:")
        block.append("")
        block += [f"- `jinsettle:miss:{name}`: {text}" for name, text in found]
    elif view == "schematic":
        block.append("Every budget of the plan's OTA table holds in this run.")
    else:
        block.append("Every budget that this run measures holds. Saturation margins are not probed here.")
    block.append(end)
    path.write_text(head + "\n".join(block) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jinsettle.ota",
                                     description="characterise mdac_ota at the schematic corners")
    parser.add_argument("--corner", action="append", help="corner name (default: all six)")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--extracted", action="store_true",
                        help="the netlist is extracted from the layout, so devices are not probed")
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--doc", help="rewrite the results table in this document")
    args = parser.parse_args(argv)

    corner_list = ([corners.by_name(name) for name in args.corner] if args.corner
                   else corners.schematic())
    view = "extracted" if args.extracted else "schematic"
    results = characterise(corner_list, args.workdir, args.netlist, args.workers, probes=not args.extracted)
    print(table(results))
    found = misses(results, probes=not args.extracted)
    for name, text in found:
        print(f"miss jinsettle:miss:{name}: {text}")
    if args.doc:
        command = "python3 -m jinsettle.ota " + " ".join(argv if argv is not None else sys.argv[1:])
        write_doc(args.doc, results, found, command, view)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
