#!/usr/bin/env python3
"""Error histograms of the current-source models from their playback against the extracted netlist."""
import argparse
import csv
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from nldm_report import print_histogram  # noqa: E402

COLUMNS = ["model", "pending_key", "class", "timing_type", "shape", "load", "netlist_delay_ps", "model_delay_ps",
           "netlist_slew_ps", "model_slew_ps", "delay_error_pct", "delay_error_ps", "slew_error_pct",
           "slew_error_ps", "bound_pct", "bound_ps", "status", "reason"]
STATUSES = {"pass", "miss", "no_crossing", "not_settled"}
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
# A disable point holds its release time in the delay columns: its output is held at VDD/2, so it
# has no slew and one point a shape
DISABLE = "three_state_disable"
HELD_LOAD = "held_half_vdd"


class ReportError(Exception):
    pass


# READER
def number(text):
    return float(text) if text != "" else None


def read_playback(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise ReportError(f"{path}: empty file")
            if reader.fieldnames != COLUMNS:
                raise ReportError(f"{path}:1: header is not the playback header")
            rows = list(reader)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    if not rows:
        raise ReportError(f"{path}: no rows")
    points = []
    for line, row in enumerate(rows, start=2):
        try:
            if None in row or any(row[key] is None for key in COLUMNS):
                raise ValueError
            point = {key: row[key] for key in ("model", "pending_key", "class", "timing_type", "shape", "load", "status")}
            for key in ("netlist_delay_ps", "model_delay_ps", "netlist_slew_ps", "model_slew_ps"):
                point[key] = number(row[key])
            point["bound_pct"] = float(row["bound_pct"])
            point["bound_ps"] = float(row["bound_ps"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{line}: unreadable row")
        if point["status"] not in STATUSES or not point["model"] or point["timing_type"] not in TIMING_TYPES:
            raise ReportError(f"{path}:{line}: unreadable row")
        if not (0 < point["bound_pct"] < math.inf and 0 < point["bound_ps"] < math.inf):
            raise ReportError(f"{path}:{line}: bound is not a positive number")
        if point["timing_type"] == DISABLE and (point["load"] != HELD_LOAD or point["netlist_slew_ps"] is not None
                                                or point["model_slew_ps"] is not None):
            raise ReportError(f"{path}:{line}: a disable point has the load {HELD_LOAD} and no slew")
        points.append(point)
    return points


# FIGURES
def error(point, quantity):
    """Error of one quantity as (percent, ps), or None when either side has no value."""
    netlist, model = point[f"netlist_{quantity}_ps"], point[f"model_{quantity}_ps"]
    if netlist is None or model is None or netlist == 0:
        return None
    return (model - netlist) / abs(netlist) * 100.0, model - netlist


def bound(point, quantity):
    return max(point["bound_pct"] / 100.0 * abs(point[f"netlist_{quantity}_ps"]), point["bound_ps"])


def within_bound(point, quantity):
    netlist, model = point[f"netlist_{quantity}_ps"], point[f"model_{quantity}_ps"]
    if netlist is None or model is None:
        return False
    return abs(model - netlist) <= bound(point, quantity)


# Points are ranked by their error over their own bound, because a short delay or release can be
# far off in percent and still inside the 2 ps floor.
def worst(points, quantity):
    measured = [point for point in points if error(point, quantity) is not None]
    if not measured:
        return None
    return max(measured, key=lambda point: abs(error(point, quantity)[1]) / bound(point, quantity))


def worst_text(points, quantity):
    point = worst(points, quantity)
    if point is None:
        return "-"
    return f"{error(point, quantity)[0]:+.2f}"


def print_quantity(title, quantity, points, out, name=None):
    name = name or quantity
    errors = [error(point, quantity)[0] for point in points if error(point, quantity) is not None]
    print_histogram(title, errors, out)
    inside = sum(1 for point in points if within_bound(point, quantity))
    print(f"  {inside} of {len(points)} points within the bound, {len(points) - len(errors)} without a measure", file=out)
    point = worst(points, quantity)
    if point is None:
        print("  no point has a measure", file=out)
        return
    percent, ps = error(point, quantity)
    print(f"  worst {name} error {percent:+.2f}% ({ps:+.2f} ps) at {point['model']}, shape {point['shape']}, "
          f"load {point['load']}", file=out)


# FITS
def read_fits(path):
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")
    try:
        cell = document["cell"]
        stages = []
        for model in document["models"]:
            if model["status"] != "fitted":
                continue
            for stage in model["stages"]:
                # a chain stage has no network laws; its devices' laws are listed below
                if stage["form"] == "chain":
                    if not stage["devices"]:
                        raise KeyError("devices")
                    continue
                for network in ("pulldown", "pullup"):
                    stages.append((model["name"], stage["stage"], network, stage[network]["law"], stage[network]["fit"]))
        devices = [(cell, device["polarity"], device["gate"], device["position"], device["law"], device["fit"],
                    device["two_point_n"]) for device in document["device_laws"] if "law" in device]
        compounds = [(cell, item["switching_input"], item["network"], item["position"], item["depth"], item["law"],
                      item["fit"]) for item in document["compound"] if "law" in item]
        for law, fit in [(entry[3], entry[4]) for entry in stages] + [(entry[4], entry[5]) for entry in devices] + \
                [(entry[5], entry[6]) for entry in compounds]:
            for key in ("n", "id0", "vd0", "vth0", "lambda"):
                float(law[key])
            for key in ("rms_pct", "worst_pct"):
                float(fit[key])
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"{path}: not a csm.json written by stackarc fit")
    return stages, devices, compounds


def print_fits(paths, out):
    stages, devices, compounds = [], [], []
    for path in paths:
        more = read_fits(path)
        stages += more[0]
        devices += more[1]
        compounds += more[2]
    print("Single-source laws against their stage sweeps (worst over points above 30% of the peak current):", file=out)
    print("| model | stage | network | n | ID0 (uA) | rms (%) | worst (%) |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for model, stage, network, law, fit in stages:
        print(f"| {model} | {stage} | {network} | {law['n']:.2f} | {law['id0'] * 1e6:.1f} | {fit['rms_pct']:.2f} | "
              f"{fit['worst_pct']:+.2f} |", file=out)
    print(file=out)
    print("Device laws against their in-place sweeps, with the paper's two-point n from the same sweep; the chain "
          "models use these laws, and their subthreshold points are judged in decades:", file=out)
    print("| cell | device | gate | position | n | two-point n | ID0 (uA) | VTH0 (V) | gamma | n_s | rms (%) | worst (%) | "
          "subthreshold rms (decades) |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for cell, polarity, gate, position, law, fit, two_point in devices:
        print(f"| {cell} | {polarity} | {gate} | {position} | {law['n']:.2f} | {two_point:.2f} | {law['id0'] * 1e6:.1f} | "
              f"{law['vth0']:.3f} | {law['gamma']:.3f} | {law['n_s']:.2f} | {fit['rms_pct']:.2f} | {fit['worst_pct']:+.2f} | "
              f"{fit.get('log_rms_decades', 0):.2f} |", file=out)
    print(file=out)
    print("Compound law of each stacked position, bounded (VD0 <= VDD, lambda >= 0), ID0 held at the measured current:",
          file=out)
    print("| cell | input | network | position | depth | n | VD0 (V) | ID0 (uA) | lambda (1/V) | rms (%) | worst (%) |",
          file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for cell, switching, network, position, depth, law, fit in compounds:
        # a parameter that ended on its bound is no measurement, so it is marked
        def value(name, digits):
            text = f"{law[name]:.{digits}f}"
            return text + " (at bound)" if name in fit.get("at_bound", []) else text
        print(f"| {cell} | {switching} | {network} | {position} | {depth} | {value('n', 2)} | {value('vd0', 3)} | "
              f"{law['id0'] * 1e6:.1f} | {value('lambda', 3)} | {fit['rms_pct']:.2f} | {fit['worst_pct']:+.2f} |",
              file=out)
    print(file=out)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--playback", nargs="+", required=True, help="playback.csv files")
    parser.add_argument("--csm", nargs="+", default=[], help="csm.json files, for the fit tables")
    args = parser.parse_args(argv)
    try:
        points = [point for path in args.playback for point in read_playback(path)]
        if args.csm:
            print_fits(args.csm, out)
    except ReportError as problem:
        print(f"csm_report: {problem}", file=sys.stderr)
        return 2

    models = len({point["pending_key"] for point in points})
    edges = [point for point in points if point["timing_type"] != DISABLE]
    releases = [point for point in points if point["timing_type"] == DISABLE]
    print(f"Playback against the extracted netlist: {len(points)} points of {models} models "
          f"from {len(args.playback)} files, {len(edges)} of an output edge (every shape with every load) and "
          f"{len(releases)} of a disable edge (one a shape, the output held at VDD/2)", file=out)
    print(file=out)
    print_quantity("Delay, (model - netlist) / netlist, combinational and enable edges:", "delay", edges, out)
    print(file=out)
    print_quantity("Slew, (model - netlist) / netlist, combinational and enable edges:", "slew", edges, out)
    print(file=out)
    print_quantity("Release of a disable edge, 50% of the input to 10% of the output current, (model - netlist) / netlist:",
                   "delay", releases, out, name="release")
    print(file=out)
    print("| class | timing type | points | passed | worst delay or release error (%) | worst slew error (%) |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    for name, timing_type in sorted({(point["class"], TIMING_TYPES.index(point["timing_type"])) for point in points}):
        timing_type = TIMING_TYPES[timing_type]
        members = [point for point in points if point["class"] == name and point["timing_type"] == timing_type]
        passed = sum(1 for point in members if point["status"] == "pass")
        print(f"| {name} | {timing_type} | {len(members)} | {passed} | {worst_text(members, 'delay')} | "
              f"{worst_text(members, 'slew')} |", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
