# OTA characterisation over the schematic corners

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import benches, cells, corners, measure, paths, spice
from .errors import Error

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
STEP_BUDGET_NS = 6.5
SUPPLY_BUDGET_MA = 1.8
SUPPLY_VDD = 1.2
# The next P2 must read zero within the 1 mV settling band of the step testbench.
MEMORY_LIMIT_MV = 1.0

# Step testbench: each run gives a P1 to P2 step of sign * 0.5 V * scale
# after the opposite residue, then a DAC step of twice that back. The times
# follow the clock of benches/ota_step.sp.
STEP_LEVEL = 0.5
STEP_BAND = 1e-3
STEP_SIGNS = (1, -1)
STEP_SCALES = (1.0, 0.01)
STEP_RESET = 309.5e-9
STEP_P2 = 310.025e-9
STEP_P2_END = 369.9e-9
STEP_DAC = 370.0e-9
STEP_DAC_END = 429.9e-9
STEP_CASES = ("to_plus", "to_minus", "dac_up", "dac_down")
# Devices whose least drain current the 1 V step runs print, so a cut-off shows
STEP_PROBED = {"M4": ("m4a", "m4b"), "M5": ("m5a", "m5b"), "M7": ("m7a", "m7b")}

# Devices held to the saturation budget. MB8 sits in triode at the foot of
# the PMOS cascode bias stack, M15 is a resistor in triode, and the switches
# and the clock buffers are meant to be in triode or off.
SATURATED = ("mb1 mb2 mb7 mb11 m3a1 m3a2 m3b1 m3b2 m4a m4b m7a m7b m9a m9b m12 m13a m13b "
             "mb3 mb9 mb10 m0 m1a m1b m5a m5b m6a m6b m8a m8b m10 m11 m14a m14b").split()

MEMORY_FIGURES = ("residue", "stage1_after_p1", "memory")

# Booster step of benches/ota_boost.sp: a 1 mV step in series with each
# booster's gate at 20 ns, judged at 40 ns. The folding node must follow by
# 80 % of the step or more, a booster loop gain of 4 or more, and an overshoot
# of 25 % stands for about 45 degrees of phase margin in the booster's loop.
BOOSTERS = {"m13a": "FA", "m13b": "FB"}
BOOST_STEP = 1e-3
BOOST_BEFORE = 19.9e-9
BOOST_EDGE = 20e-9
BOOST_END = 39.9e-9
BOOST_BAND = 0.01
BOOST_OVERSHOOT = 0.25
BOOST_FOLLOW = 0.8

MARKERS = {"schematic": ("<!-- ota table start -->", "<!-- ota table end -->"),
           "extracted": ("<!-- ota extracted table start -->", "<!-- ota extracted table end -->")}


class CharacterisationError(Error, RuntimeError):
    pass


def step_label(sign, scale):
    return ("p" if sign > 0 else "n") + ("" if scale == 1 else "_small")


def jobs_for(corner, workdir, netlist=NETLIST, probes=True):
    """Testbench jobs of one corner, keyed by what they measure."""
    workdir = Path(workdir)
    figures = ["idd"]
    if probes:
        figures += [f"{kind}_{device}" for device in SATURATED for kind in ("vds", "vdsat")]
    jobs = {}
    text = benches.prepare("ota_ac.sp", corner, netlist, {"probes": int(probes)})
    jobs["ac"] = spice.Job(f"{corner.name} ac", text, workdir / f"{corner.name}_ac", figures)

    # supply at 1.2 V, the budget's condition
    nominal = corner._replace(vdd=SUPPLY_VDD)
    text = benches.prepare("ota_ac.sp", nominal, netlist, {"probes": 0})
    jobs["supply"] = spice.Job(f"{corner.name} supply at {SUPPLY_VDD:g} V", text,
                               workdir / f"{corner.name}_supply", ["idd"])

    for rail, label in ((1, "vdd"), (0, "vss")):
        text = benches.prepare("ota_cm.sp", corner, netlist, {"rail": rail})
        jobs[f"cm_{label}"] = spice.Job(f"{corner.name} cm from {label}", text,
                                        workdir / f"{corner.name}_cm_{label}")
    jobs["memory"] = spice.Job(f"{corner.name} memory", benches.prepare("ota_memory.sp", corner, netlist),
                               workdir / f"{corner.name}_memory", MEMORY_FIGURES)
    if probes:
        jobs["boost"] = spice.Job(f"{corner.name} booster step",
                                  benches.prepare("ota_boost.sp", corner, boost_netlist(netlist, workdir)),
                                  workdir / f"{corner.name}_boost")
    for sign in STEP_SIGNS:
        for scale in STEP_SCALES:
            label = step_label(sign, scale)
            probed = probes and scale == 1
            text = benches.prepare("ota_step.sp", corner, netlist,
                                   {"sign": sign, "scale": scale, "probes": int(probed)})
            least = [f"least_{device}" for pair in STEP_PROBED.values() for device in pair] if probed else []
            jobs[f"step_{label}"] = spice.Job(f"{corner.name} step {label}", text,
                                              workdir / f"{corner.name}_step_{label}", least)
    return jobs


def step_cases(sign, scale):
    """(case, before, edge, end, intended step) of one step run."""
    level = STEP_LEVEL * scale
    suffix = "" if scale == 1 else "_small"
    return (
        (("to_plus" if sign > 0 else "to_minus") + suffix, STEP_RESET, STEP_P2, STEP_P2_END, sign * level),
        (("dac_down" if sign > 0 else "dac_up") + suffix, STEP_P2_END, STEP_DAC, STEP_DAC_END, -2 * sign * level),
    )


def step_figures(run, corner, sign, scale):
    """Settling and tail of both cases of one step run, raising with the corner and run folder."""
    try:
        time, (out,) = spice.read_wrdata(run.folder / "ota_step.dat")
    except spice.SpiceError as error:
        raise CharacterisationError(f"{corner}: {error}") from None
    found = {}
    for case, before, edge, end, intended in step_cases(sign, scale):
        try:
            response = measure.step_response(time, out, before, edge, end, intended, STEP_BAND * scale)
        except measure.MeasureError as error:
            raise CharacterisationError(f"{corner} {case}: {error} (run folder {run.folder})") from None
        found[f"settle_ns_{case}"] = response.settle * 1e9
        found[f"tail_ns_{case}"] = response.tail * 1e9
    return found


def boost_netlist(netlist, workdir):
    """A copy of the netlist with the step source in series with each booster's gate."""
    path = Path(workdir) / "mdac_ota_boost.spice"
    text = Path(netlist).read_text()
    step = f"pulse(0 {BOOST_STEP:g} {BOOST_EDGE:g} 10p 10p 1 2)"
    for device in BOOSTERS:
        text = cells.series_source(text, device, step)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def boost_figures(run, corner):
    """Settling to 1 % of the step and overshoot of each folding node, raising with the corner and run folder."""
    try:
        time, nodes = spice.read_wrdata(run.folder / "ota_boost.dat", vectors=len(BOOSTERS))
    except spice.SpiceError as error:
        raise CharacterisationError(f"{corner}: {error}") from None
    found = {}
    for device, node in zip(BOOSTERS, nodes):
        try:
            moved = float(np.interp(BOOST_END, time, node) - np.interp(BOOST_BEFORE, time, node))
            if not BOOST_FOLLOW * BOOST_STEP <= -moved <= BOOST_STEP * (1 + measure.STEP_TOLERANCE):
                raise measure.MeasureError(f"the folding node moves by {moved * 1e3:+.3f} mV for a "
                                           f"{BOOST_STEP * 1e3:g} mV step at the booster's gate")
            response = measure.step_response(time, node, BOOST_BEFORE, BOOST_EDGE, BOOST_END, moved,
                                             BOOST_BAND * abs(moved))
            peak = measure.overshoot(time, node, BOOST_BEFORE, BOOST_EDGE, BOOST_END)
        except measure.MeasureError as error:
            raise CharacterisationError(f"{corner} {device.upper()}: {error} (run folder {run.folder})") from None
        found[device] = (response.settle * 1e9, peak)
    return {"boost_settle_ns": max(settle for settle, _ in found.values()),
            "boost_overshoot": max(peak for _, peak in found.values())}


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
    keyed = [(corner, key, job) for corner in corner_list for key, job in jobs_for(corner, workdir, netlist, probes).items()]
    runs = dict(zip(((corner.name, key) for corner, key, _ in keyed),
                    spice.run_many([job for _, _, job in keyed], workers=workers)))

    results = {}
    for corner in corner_list:
        def run(key):
            return runs[(corner.name, key)]

        row = ac_figures(run("ac"), probes)
        row["idd_nominal_ma"] = -run("supply").figures["idd"] * 1e3
        row.update(memory_figures(run("memory")))
        if probes:
            row.update(boost_figures(run("boost"), corner.name))
        else:
            row["boost_settle_ns"] = row["boost_overshoot"] = math.nan
        for label in ("vdd", "vss"):
            for key, value in cm_figures(run(f"cm_{label}")).items():
                row[f"{key}_{label}"] = value

        # least currents of the probed devices over both 1 V runs, a reversed one negative
        for group, devices in STEP_PROBED.items():
            if probes:
                least = {device: run(f"step_{step_label(sign, 1.0)}").figures[f"least_{device}"]
                         for sign in STEP_SIGNS for device in devices}
                device, value = measure.worst(least, "min")
                row[f"least_{group}_ua"], row[f"least_{group}_device"] = value * 1e6, device.upper()
            else:
                row[f"least_{group}_ua"], row[f"least_{group}_device"] = math.nan, ""

        # a step that misses its size gives no figure and is listed
        row["step_errors"] = []
        for sign in STEP_SIGNS:
            for scale in STEP_SCALES:
                try:
                    row.update(step_figures(run(f"step_{step_label(sign, scale)}"), corner.name, sign, scale))
                except CharacterisationError as error:
                    print(f"no step figure: {error}", flush=True)
                    row["step_errors"].append(str(error))
                    for case, *_ in step_cases(sign, scale):
                        row[f"settle_ns_{case}"] = row[f"tail_ns_{case}"] = math.nan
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
    note("ota_supply", "max", {c: r["idd_nominal_ma"] for c, r in results.items()}, SUPPLY_BUDGET_MA, "mA")
    note("ota_residue_memory", "max", {c: abs(r["memory_mv"]) for c, r in results.items()}, MEMORY_LIMIT_MV, "mV")
    if probes:
        note("ota_booster_overshoot", "max", {c: r["boost_overshoot"] * 100 for c, r in results.items()},
             BOOST_OVERSHOOT * 100, "%")

    # every step case against the budget, an undecided one listed apart
    slowest = {}
    for corner, row in results.items():
        for error in row.get("step_errors", []):
            found.append((f"ota_step_{corner}", f"no figure: {error}"))
        settled = {case: row[f"settle_ns_{case}"] for case in step_case_names()
                   if math.isfinite(row[f"settle_ns_{case}"])}
        if settled:
            case, value = measure.worst(settled, "max")
            slowest[f"{corner} ({case_text(case)})"] = value
    if slowest:
        note("ota_step_settling", "max", slowest, STEP_BUDGET_NS, "ns")
    return found


def step_case_names():
    return [case + suffix for suffix in ("", "_small") for case in STEP_CASES]


def case_text(case):
    words = {"to_plus": "P1 to P2, to +0.5 V", "to_minus": "P1 to P2, to -0.5 V",
             "dac_up": "DAC step up", "dac_down": "DAC step down"}
    if case.endswith("_small"):
        return words[case[:-len("_small")]] + ", 10 mV copy"
    return words[case]


def number(value, digits=2):
    return f"{value:.{digits}f}" if math.isfinite(value) else "no figure"


def largest(values):
    """The largest of the step cases, or nan where any of them gave no figure."""
    return max(values) if all(map(math.isfinite, values)) else math.nan


def step_table(results):
    lines = [
        "| Corner | P1 to P2, to +0.5 V (ns) | P1 to P2, to −0.5 V (ns) | DAC step up (ns) | DAC step down (ns) "
        "| Slowest 10 mV copy (ns) | Largest tail time constant (ns) | 1/(2π f_c) (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, row in results.items():
        full = [row[f"settle_ns_{case}"] for case in STEP_CASES]
        small = [row[f"settle_ns_{case}_small"] for case in STEP_CASES]
        tails = [row[f"tail_ns_{case}"] for case in STEP_CASES]
        worst_small, worst_tail = largest(small), largest(tails)
        crossing = 1e9 / (2 * math.pi * row["loop_crossing_hz"])
        lines.append(f"| {corner} | " + " | ".join(number(value) for value in full)
                     + f" | {number(worst_small)} | {number(worst_tail)} | {number(crossing)} |")
    lines += ["", "| Corner | " + " | ".join(f"Least {group} current in the 1 V steps (µA)" for group in STEP_PROBED) + " |",
              "|---" * (len(STEP_PROBED) + 1) + "|"]
    for corner, row in results.items():
        least = [f"{row[f'least_{group}_ua']:.0f} ({row[f'least_{group}_device']})"
                 if math.isfinite(row.get(f"least_{group}_ua", math.nan)) else "not probed" for group in STEP_PROBED]
        lines.append(f"| {corner} | " + " | ".join(least) + " |")
    return "\n".join(lines)


def shown(row):
    """Figures of one corner as the tables print them after extraction, as (label, value, decimals)."""
    small = [row[f"settle_ns_{case}_small"] for case in STEP_CASES]
    tails = [row[f"tail_ns_{case}"] for case in STEP_CASES]
    figures = [
        ("DC gain (dB)", row["gain_db"], 1),
        ("Unity-gain frequency (MHz)", row["ugf_hz"] / 1e6, 0),
        ("Loop crossing at β = 0.23 (MHz)", row["loop_crossing_hz"] / 1e6, 0),
        ("Phase margin at β = 0.23 (°)", row["phase_margin_deg"], 0),
        ("Supply at 1.2 V (mA)", row["idd_nominal_ma"], 3),
    ]
    for label, words in (("vdd", "VDD"), ("vss", "VSS")):
        figures += [(f"CM step from {words}: settle (ns)", row[f"cm_settle_ns_{label}"], 1),
                    (f"CM step from {words}: error (mV)", row[f"cm_error_mv_{label}"], 1)]
    figures += [("First-stage differential after P1 (mV)", row["stage1_after_p1_mv"], 2),
                ("Output after the next P2 (mV)", row["memory_mv"], 2)]
    figures += [(f"{case_text(case).replace('-0.5', '−0.5')} (ns)", row[f"settle_ns_{case}"], 2)
                for case in STEP_CASES]
    figures += [("Slowest 10 mV copy (ns)", largest(small), 2),
                ("Largest tail time constant (ns)", largest(tails), 2),
                ("1/(2π f_c) (ns)", 1e9 / (2 * math.pi * row["loop_crossing_hz"]), 2)]
    return figures


def saturation_text(row):
    if not np.isfinite(row["saturation_margin_v"]):
        return "not probed"
    return f"{row['saturation_margin_v'] * 1e3:.0f} ({row['saturation_device'].upper()})"


def table(results):
    lines = [
        "| Corner | DC gain (dB) | Unity-gain frequency (MHz) | Loop crossing at β = 0.23 (MHz) "
        "| Phase margin at β = 0.23 (°) | Supply at 1.2 V (mA) | Least saturation margin (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, row in results.items():
        lines.append(
            f"| {corner} | {row['gain_db']:.1f} | {row['ugf_hz'] / 1e6:.0f} | {row['loop_crossing_hz'] / 1e6:.0f} "
            f"| {row['phase_margin_deg']:.0f} "
            f"| {row['idd_nominal_ma']:.3f} | {saturation_text(row)} |")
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
    return "\n".join(lines + ["", step_table(results), "", boost_table(results)])


def boost_table(results):
    lines = ["| Corner | Booster step, settled to 1 % (ns) | Booster step, overshoot (%) |", "|---|---|---|"]
    for corner, row in results.items():
        if math.isfinite(row["boost_settle_ns"]):
            lines.append(f"| {corner} | {row['boost_settle_ns']:.2f} | {row['boost_overshoot'] * 100:.1f} |")
        else:
            lines.append(f"| {corner} | not run | not run |")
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
    parser = argparse.ArgumentParser(prog="jinsettle ota", description="characterise mdac_ota at the schematic corners")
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

    # check every path before the first run
    paths.readable(args.netlist, "netlist")
    if args.doc:
        paths.document(args.doc, *MARKERS[view])
    paths.folder(args.workdir, "work folder")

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
    from .cli import command
    raise SystemExit(command("ota"))
