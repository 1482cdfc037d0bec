#!/usr/bin/env python3
"""Figures of a three-state cell against the kit: Z capacitance, enable and disable tables."""
import argparse
import csv
import json
import re
import statistics
import sys

MATCH = 1e-4  # relative difference under which two input transitions are the same index


class ReportError(Exception):
    pass


# KIT LIBERTY
def group_body(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[text.index("{", start) + 1:position]
    raise ReportError("unbalanced braces")


def numbers(body, name):
    found = re.search(name + r'\s*\(\s*((?:"[^"]*"\s*,?\s*\\?\s*)+)\)', body)
    if not found:
        raise ReportError(f"table has no {name}")
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found.group(1))]
    if not rows or not all(rows):
        raise ReportError(f"table {name} is empty")
    return rows


def read_kit_cell(path, cell, pin):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ReportError(f"{path}: no cell {cell}")
    body = group_body(text, start)
    pin_start = body.find(f'pin ("{pin}")')
    if pin_start < 0:
        raise ReportError(f"{path}: {cell} has no pin {pin}")
    pin_body = group_body(body, pin_start)
    capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
    if not capacitance:
        raise ReportError(f"{path}: pin {pin} of {cell} has no capacitance")
    disable = {}
    for found in re.finditer(r"timing\s*\(\s*\)", pin_body):
        timing = group_body(pin_body, found.start())
        if not re.search(r'timing_type\s*:\s*"?three_state_disable"?', timing):
            continue
        for table in ("cell_rise", "cell_fall"):
            table_start = re.search(table + r'\s*\("[^"]*"\)', timing)
            if not table_start:
                continue
            table_body = group_body(timing, table_start.start())
            disable[table] = {"index_1": numbers(table_body, "index_1")[0], "index_2": numbers(table_body, "index_2")[0],
                              "values": numbers(table_body, "values")}
    if not disable:
        raise ReportError(f"{path}: {cell} has no three_state_disable table")
    return float(capacitance.group(1)), disable


# OWN TABLES
def read_nldm(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")


def own_disable_rows(nldm, pin, table):
    """Row value of the unconditional disable table at each input transition; every row holds one value."""
    for group in nldm.get("arcs", []):
        if group.get("pin") == pin and group.get("timing_type") == "three_state_disable" and group.get("when") is None:
            if table not in group:
                break
            rows = {}
            for slew, row in zip(group[table]["index_1"], group[table]["values"]):
                if max(row) - min(row) > 1e-12:
                    raise ReportError(f"disable {table} row at {slew} ns changes with load")
                rows[slew] = row[0]
            return rows
    raise ReportError(f"nldm.json has no unconditional disable {table} of {pin}")


def disable_errors(own_rows, kit_table):
    """Errors in percent of the own table at the kit's entries, matched on input transition."""
    errors = []
    for slew, kit_row in zip(kit_table["index_1"], kit_table["values"]):
        own = [value for own_slew, value in own_rows.items() if abs(own_slew - slew) <= MATCH * slew]
        if len(own) != 1:
            raise ReportError(f"own table has no row at the kit's input transition {slew} ns")
        for kit in kit_row:
            if kit == 0:
                raise ReportError("kit value is zero")
            errors.append((own[0] - kit) / abs(kit) * 100.0)
    return errors


def reference_medians(path, cell):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    tables = {}
    for number, row in enumerate(rows, start=2):
        if row.get("cell") != cell:
            continue
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            key = (row["arc"], row["timing_type"], row["table"])
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{path}:{number}: unreadable row")
        if kit == 0:
            raise ReportError(f"{path}:{number}: kit value is zero")
        tables.setdefault(key, []).append((own - kit) / abs(kit) * 100.0)
    if not tables:
        raise ReportError(f"{path}: no rows of {cell}")
    return tables


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nldm", required=True)
    parser.add_argument("--kit-lib", required=True)
    parser.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--pin", default="Z")
    args = parser.parse_args(argv)
    try:
        nldm = read_nldm(args.nldm)
        cell = nldm.get("cell")
        try:
            own_capacitance = float(nldm["pins"][args.pin]["capacitance"])
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{args.nldm}: pin {args.pin} has no capacitance")
        kit_capacitance, kit_disable = read_kit_cell(args.kit_lib, cell, args.pin)
        tables = reference_medians(args.reference, cell)
        disable = {table: disable_errors(own_disable_rows(nldm, args.pin, table), kit_disable[table])
                   for table in sorted(kit_disable)}
    except ReportError as error:
        print(f"three_state_report: {error}", file=sys.stderr)
        return 2

    print(f"{cell} {args.pin} capacitance: {own_capacitance * 1e3:.2f} fF, kit {kit_capacitance * 1e3:.2f} fF", file=out)
    print("\n| arc | timing type | table | entries | median abs error (%) | entries over 10% |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    everything = []
    for (arc, timing_type, table), errors in sorted(tables.items()):
        everything += errors
        over = sum(1 for error in errors if abs(error) > 10)
        print(f"| {arc} | {timing_type} | {table} | {len(errors)} | {statistics.median(map(abs, errors)):.2f} | {over} |",
              file=out)
    timed = list(everything)
    for table, errors in disable.items():
        everything += errors
        over = sum(1 for error in errors if abs(error) > 10)
        print(f"| TE_B-{args.pin} | three_state_disable | {table} | {len(errors)} | "
              f"{statistics.median(map(abs, errors)):.2f} | {over} |", file=out)
    print(f"\nmedian abs error: {statistics.median(map(abs, timed)):.2f}% over the {len(timed)} entries signoff compares, "
          f"{statistics.median(map(abs, everything)):.2f}% with the disable tables ({len(everything)} entries)", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
