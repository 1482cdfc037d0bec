#!/usr/bin/env python3
"""Figures of the three-state cells of a set against the kit: output capacitance, enable and disable tables."""
import argparse
import csv
import json
import re
import statistics
import sys

MATCH = 1e-4  # relative difference under which two input transitions are the same index
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")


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


def read_kit(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def kit_pin(text, cell, pin, related_pins):
    """Capacitance of the pin and its disable tables, by related pin and table name."""
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ReportError(f"no cell {cell}")
    body = group_body(text, start)
    pin_start = body.find(f'pin ("{pin}")')
    if pin_start < 0:
        raise ReportError(f"{cell} has no pin {pin}")
    pin_body = group_body(body, pin_start)
    capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
    if not capacitance:
        raise ReportError(f"pin {pin} of {cell} has no capacitance")

    disable = {}
    for found in re.finditer(r"timing\s*\(\s*\)", pin_body):
        timing = group_body(pin_body, found.start())
        if not re.search(r'timing_type\s*:\s*"?three_state_disable"?', timing):
            continue
        related = re.search(r'related_pin\s*:\s*"?([^";\s]+)"?\s*;', timing)
        if not related or related.group(1) not in related_pins:
            continue
        for table in ("cell_rise", "cell_fall"):
            table_start = re.search(table + r'\s*\("[^"]*"\)', timing)
            if not table_start:
                continue
            table_body = group_body(timing, table_start.start())
            disable.setdefault(related.group(1), {})[table] = {
                "index_1": numbers(table_body, "index_1")[0], "index_2": numbers(table_body, "index_2")[0],
                "values": numbers(table_body, "values")}
    for related in related_pins:
        if related not in disable:
            raise ReportError(f"{cell} has no three_state_disable table of {related} to {pin}")
    return float(capacitance.group(1)), disable


# ARCS AND OWN TABLES
def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")


def three_state_pins(arcs, path):
    """Related pins of the disable arcs of each three-state output of a cell."""
    try:
        outputs = [(output["pin"], output["three_state"]) for output in arcs["outputs"]]
        timings = [(arc["related_pin"], arc["pin"], arc["timing_type"]) for arc in arcs["arcs"]]
        if not all(isinstance(name, str) for entry in timings for name in entry) or \
                not all(isinstance(pin, str) for pin, _ in outputs):
            raise TypeError
    except (KeyError, TypeError):
        raise ReportError(f"{path}: not an arcs.json written by stackarc recognise")

    pins = {pin for pin, condition in outputs if condition is not None}
    pins |= {pin for _, pin, timing_type in timings if timing_type in THREE_STATE_TYPES}
    disable = {}
    for related, pin, timing_type in timings:
        if timing_type == "three_state_disable":
            disable.setdefault(pin, set()).add(related)
    for pin in pins:
        if pin not in disable:
            raise ReportError(f"{path}: three-state pin {pin} has no three_state_disable arc")
    return {pin: sorted(disable[pin]) for pin in sorted(pins)}


def own_disable_rows(nldm, path, related, pin, table):
    """Row value of the unconditional disable table at each input transition; every row holds one value."""
    try:
        for group in nldm["arcs"]:
            if group.get("related_pin") != related or group.get("pin") != pin or \
                    group.get("timing_type") != "three_state_disable" or group.get("when") is not None:
                continue
            if table not in group:
                break
            rows = {}
            for slew, row in zip(group[table]["index_1"], group[table]["values"]):
                if max(row) - min(row) > 1e-12:
                    raise ReportError(f"{path}: disable {table} row at {slew} ns changes with load")
                rows[float(slew)] = float(row[0])
            return rows
    except (AttributeError, KeyError, TypeError, ValueError):
        raise ReportError(f"{path}: unreadable disable {table} of {related} to {pin}")
    raise ReportError(f"{path}: no unconditional disable {table} of {related} to {pin}")


def disable_errors(own_rows, kit_table, nldm_path, kit_path):
    """Errors in percent of the own table at the kit's entries, matched on input transition."""
    errors = []
    for slew, kit_row in zip(kit_table["index_1"], kit_table["values"]):
        own = [value for own_slew, value in own_rows.items() if abs(own_slew - slew) <= MATCH * slew]
        if len(own) != 1:
            raise ReportError(f"{nldm_path}: own table has no row at the kit's input transition {slew} ns")
        for kit in kit_row:
            if kit == 0:
                raise ReportError(f"{kit_path}: kit value is zero")
            errors.append((own[0] - kit) / abs(kit) * 100.0)
    return errors


# REFERENCE
def read_reference(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")


def reference_medians(rows, path, cell):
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


# ONE CELL
def cell_figures(arcs_path, nldm_path, kit_text, kit_path, reference_rows, reference_path):
    """Name of one cell and its figures, which are None when it has no three-state output."""
    arcs = read_json(arcs_path)
    cell = arcs.get("cell") if isinstance(arcs, dict) else None
    if not isinstance(cell, str) or not cell:
        raise ReportError(f"{arcs_path}: not an arcs.json written by stackarc recognise")
    pins = three_state_pins(arcs, arcs_path)
    nldm = read_json(nldm_path)
    if not isinstance(nldm, dict) or nldm.get("cell") != cell:
        raise ReportError(f"{nldm_path}: is not the NLDM file of {cell} ({arcs_path})")
    if not pins:
        return cell, None

    figures = {"cell": cell, "capacitance": [], "disable": [], "tables": reference_medians(reference_rows, reference_path, cell)}
    for pin, related_pins in pins.items():
        try:
            own_capacitance = float(nldm["pins"][pin]["capacitance"])
        except (KeyError, TypeError, ValueError):
            raise ReportError(f"{nldm_path}: pin {pin} has no capacitance")
        try:
            kit_capacitance, kit_disable = kit_pin(kit_text, cell, pin, related_pins)
        except (ReportError, ValueError) as problem:
            raise ReportError(f"{kit_path}: {problem}")
        figures["capacitance"].append((pin, own_capacitance, kit_capacitance))
        for related in related_pins:
            for table in sorted(kit_disable[related]):
                own_rows = own_disable_rows(nldm, nldm_path, related, pin, table)
                errors = disable_errors(own_rows, kit_disable[related][table], nldm_path, kit_path)
                figures["disable"].append((f"{related}-{pin}", table, errors))
    return cell, figures


def print_cell(figures, out):
    for pin, own, kit in figures["capacitance"]:
        print(f"{figures['cell']} {pin} capacitance: {own * 1e3:.2f} fF, kit {kit * 1e3:.2f} fF", file=out)
    print("\n| arc | timing type | table | entries | median abs error (%) | entries over 10% |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    everything = []
    for (arc, timing_type, table), errors in sorted(figures["tables"].items()):
        everything += errors
        over = sum(1 for error in errors if abs(error) > 10)
        print(f"| {arc} | {timing_type} | {table} | {len(errors)} | {statistics.median(map(abs, errors)):.2f} | {over} |",
              file=out)
    timed = list(everything)
    for arc, table, errors in figures["disable"]:
        everything += errors
        over = sum(1 for error in errors if abs(error) > 10)
        print(f"| {arc} | three_state_disable | {table} | {len(errors)} | "
              f"{statistics.median(map(abs, errors)):.2f} | {over} |", file=out)
    print(f"\nmedian abs error: {statistics.median(map(abs, timed)):.2f}% over the {len(timed)} entries signoff compares, "
          f"{statistics.median(map(abs, everything)):.2f}% with the disable tables ({len(everything)} entries)", file=out)


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--arcs", action="append", required=True, help="arcs.json of a cell; repeated, one per cell")
    parser.add_argument("--nldm", action="append", required=True, help="nldm.json of a cell, in the order of --arcs")
    parser.add_argument("--kit-lib", required=True)
    parser.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    args = parser.parse_args(argv)
    try:
        if len(args.arcs) != len(args.nldm):
            raise ReportError(f"{count(len(args.arcs), '--arcs file')} but {count(len(args.nldm), '--nldm file')}, "
                              "and each arcs.json needs the nldm.json of its cell")
        kit_text = read_kit(args.kit_lib)
        reference_rows = read_reference(args.reference)
        found, seen = [], {}
        for arcs_path, nldm_path in zip(args.arcs, args.nldm):
            cell, figures = cell_figures(arcs_path, nldm_path, kit_text, args.kit_lib, reference_rows, args.reference)
            if cell in seen:
                raise ReportError(f"{arcs_path}: cell {cell} is given twice (first in {seen[cell]})")
            seen[cell] = arcs_path
            if figures is not None:
                found.append(figures)
    except ReportError as error:
        print(f"three_state_report: {error}", file=sys.stderr)
        return 2

    if not found:
        print(f"No three-state cell among the {count(len(args.arcs), 'cell')} read", file=out)
        return 0
    print(f"{count(len(found), 'three-state cell')} of the {count(len(args.arcs), 'cell')} read: "
          f"{', '.join(figures['cell'] for figures in found)}", file=out)
    for figures in found:
        print(file=out)
        print_cell(figures, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
