#!/usr/bin/env python3
"""read_liberty.py LIBRARY QUERY...: entries of a Liberty file read with liberty-parser, one line a query.

  table CELL PIN RELATED TABLE I J
  group OWNER CELL PIN RELATED TIMING_TYPE TIMING_SENSE WHEN TABLE I J
    (OWNER is timing or internal_power, and "-" stands for an absent attribute)
  pin CELL PIN ATTRIBUTE
  cell CELL ATTRIBUTE
  leakage CELL WHEN
"""
import sys

from liberty.parser import parse_liberty
from liberty.types import EscapedString

POWER_TABLES = {"rise_power", "fall_power"}


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def only(items, what):
    if len(items) != 1:
        raise LookupError(f"{len(items)} matches for {what}")
    return items[0]


def cell_group(library, name):
    return only([g for g in library.get_groups("cell") if text(g.args[0]) == name], f"cell {name}")


def pin_group(cell, name):
    return only([g for g in cell.get_groups("pin") if text(g.args[0]) == name], f"pin {name}")


def number(value, what):
    try:
        return float(text(value))
    except (TypeError, ValueError):
        raise LookupError(f"{what} is '{value}', not a number")


def table_entry(library, cell, pin, related, table, i, j):
    owner = "internal_power" if table in POWER_TABLES else "timing"
    groups = [g for g in pin_group(cell_group(library, cell), pin).get_groups(owner)
              if text(g["related_pin"]) == related]
    group = only(groups, f"{owner} of {cell} {pin} from {related}")
    values = only(group.get_groups(table), f"{table} of {cell} {pin} from {related}").get_array("values")
    return float(values[int(i)][int(j)])


def attribute_text(group, name):
    return text(group[name]) if name in group else "-"


def group_entry(library, owner, cell, pin, related, timing_type, timing_sense, when, table, i, j):
    key = (related, timing_type, timing_sense, when)
    groups = [g for g in pin_group(cell_group(library, cell), pin).get_groups(owner)
              if tuple(attribute_text(g, name) for name in ("related_pin", "timing_type", "timing_sense", "when")) == key]
    what = f"{owner} of {cell} {pin} from {related} ({timing_type}, {timing_sense}, when {when})"
    values = only(only(groups, what).get_groups(table), f"{table} of {what}").get_array("values")
    return float(values[int(i)][int(j)])


def query(library, words):
    kind, arguments = words[0], words[1:]
    if kind == "table" and len(arguments) == 6:
        return table_entry(library, *arguments)
    if kind == "group" and len(arguments) == 10:
        return group_entry(library, *arguments)
    if kind == "pin" and len(arguments) == 3:
        cell, pin, attribute = arguments
        group = pin_group(cell_group(library, cell), pin)
        if attribute not in group:
            raise LookupError(f"{cell} pin {pin} has no {attribute}")
        return number(group[attribute], attribute)
    if kind == "cell" and len(arguments) == 2:
        cell, attribute = arguments
        group = cell_group(library, cell)
        if attribute not in group:
            raise LookupError(f"{cell} has no {attribute}")
        return number(group[attribute], attribute)
    if kind == "leakage" and len(arguments) == 2:
        cell, when = arguments
        groups = [g for g in cell_group(library, cell).get_groups("leakage_power")
                  if text(g["when"]) == when]
        return number(only(groups, f"leakage of {cell} when {when}")["value"], "value")
    raise LookupError(f"unknown query: {' '.join(words)}")


def split_queries(words):
    sizes = {"table": 7, "group": 11, "pin": 4, "cell": 3, "leakage": 3}
    queries = []
    while words:
        size = sizes.get(words[0])
        if size is None or len(words) < size:
            raise LookupError(f"cannot read the query at: {' '.join(words)}")
        queries.append(words[:size])
        words = words[size:]
    return queries


def main(argv):
    if len(argv) < 2:
        print("usage: read_liberty.py LIBRARY QUERY...", file=sys.stderr)
        return 1
    try:
        with open(argv[1]) as handle:
            data = handle.read()
        library = parse_liberty(data)
        results = [query(library, words) for words in split_queries(argv[2:])]
    except Exception as error:
        print(f"read_liberty: {argv[1]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(repr(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
