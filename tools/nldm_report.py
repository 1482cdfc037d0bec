#!/usr/bin/env python3
"""Error histograms of the NLDM library from signoff's report folder."""
import argparse
import csv
import json
import statistics
import sys

BINS = [-20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20]


class ReportError(Exception):
    pass


# READERS
def read_reference(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    if not rows:
        raise ReportError(f"{path}: no rows")
    errors = {}
    for number, row in enumerate(rows, start=2):
        try:
            own = float(row["own_ps"])
            kit = float(row["kit_ps"])
            cell = row["cell"]
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}:{number}: unreadable row")
        if kit == 0:
            raise ReportError(f"{path}:{number}: kit value is zero")
        errors.setdefault(cell, []).append((own - kit) / abs(kit) * 100.0)
    return errors


def read_direct_runs(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no arcs check items")
    errors = []
    for item in items:
        if "table_ps" not in item:
            continue
        runs = item.get("ngspice_ps")
        if not runs:
            raise ReportError(f"{path}: item {item.get('name')} has a table value and no ngspice value")
        simulated = max(runs, key=abs)
        errors.append((item["name"], (item["table_ps"] - simulated) / abs(simulated) * 100.0))
    if not errors:
        raise ReportError(f"{path}: the arcs check compared no table value")
    return errors


# FIGURES
def median_abs(values):
    return statistics.median(abs(value) for value in values)


def histogram(values):
    edges = [float("-inf")] + BINS + [float("inf")]
    counts = [0] * (len(edges) - 1)
    for value in values:
        for k in range(len(counts)):
            if edges[k] <= value < edges[k + 1]:
                counts[k] += 1
                break
    return edges, counts


def print_histogram(title, values, out):
    edges, counts = histogram(values)
    width = max(counts) or 1
    print(title, file=out)
    for k, count in enumerate(counts):
        low = "" if edges[k] == float("-inf") else f"{edges[k]:g}"
        high = "" if edges[k + 1] == float("inf") else f"{edges[k + 1]:g}"
        bar = "#" * round(40 * count / width)
        print(f"  {low:>4} .. {high:<4} % {count:6d} {bar}", file=out)


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", required=True, help="models/reference.CORNER.csv")
    parser.add_argument("--report", required=True, help="report.json of signoff run")
    args = parser.parse_args(argv)
    try:
        reference = read_reference(args.reference)
        direct = read_direct_runs(args.report)
    except ReportError as error:
        print(f"nldm_report: {error}", file=sys.stderr)
        return 2

    every = [value for values in reference.values() for value in values]
    print("| cell | points | median error against the kit (%) |", file=out)
    print("|---|---|---|", file=out)
    for cell in sorted(reference):
        print(f"| {cell} | {len(reference[cell])} | {median_abs(reference[cell]):.2f} |", file=out)
    print(f"| library | {len(every)} | {median_abs(every):.2f} |", file=out)
    print(file=out)
    print_histogram("Table against the kit's table, (own - kit) / kit:", every, out)
    print(file=out)
    print_histogram("Table against signoff's direct ngspice runs, (table - ngspice) / ngspice:",
                    [error for _, error in direct], out)
    worst = max(direct, key=lambda entry: abs(entry[1]))
    print(f"  worst direct-run error {worst[1]:+.2f}% at {worst[0]} over {len(direct)} items", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
