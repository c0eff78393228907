"""Writes doc/esr.rst from one signoff sim run of the loop bench over the output capacitor's ESR."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from project import ProjectError, corners, netlist_text, source_commit
from crossings.table import list_table

LIMIT_DEG = 45
NOMINAL_OHM = 0.3
COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOADS = {"phase_margin_light": "light", "phase_margin_heavy": "heavy"}
LOAD_TEXT = {"light": "0.1 mA", "heavy": "10 mA"}


class EsrError(Exception):
    pass


@dataclass
class Edge:
    esr: float
    worst: tuple
    beyond: float = None
    beyond_worst: tuple = None


def read_margins(path, capacitor=None):
    """Phase margins in degrees keyed by (corner, ESR), each a dict of light and heavy, for one output capacitor.

    capacitor is the cout value as the run names it (1u), or None for a run without one."""
    path = Path(path)
    if not path.is_file():
        raise EsrError(f"{path}: missing, so the run made no table")
    margins = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise EsrError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            if None in line or None in line.values():
                raise EsrError(f"{path}: line {reader.line_num} has {'more' if None in line else 'fewer'} "
                               f"fields than the header")
            if line["row"] not in LOADS:
                continue
            words = line["where"].split()
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not words or len(settings) != len(words) - 1 or "esr" not in settings or set(settings) - {"esr", "cout"}:
                raise EsrError(f"{path}: line {reader.line_num} names no corner and ESR: {line['where']!r}")
            try:
                esr, value = float(settings["esr"]), float(line["value"])
            except ValueError:
                raise EsrError(f"{path}: line {reader.line_num} has no number: {line['where']!r}, "
                               f"{line['value']!r}") from None
            if not (math.isfinite(esr) and math.isfinite(value)) or line["unit"] != "deg":
                raise EsrError(f"{path}: line {reader.line_num} is not a finite margin in degrees")
            if settings.get("cout") != capacitor:
                continue
            point = margins.setdefault((words[0], esr), {})
            load = LOADS[line["row"]]
            if load in point:
                raise EsrError(f"{path}: {line['row']} at {line['where']} twice")
            point[load] = value
    return margins


def capacitors(path):
    """The cout values that a run names, None for a line without one."""
    with Path(path).open(newline="") as handle:
        found = set()
        for line in csv.DictReader(handle):
            if line.get("row") in LOADS:
                words = (line.get("where") or "").split()
                found.add(dict(word.split("=", 1) for word in words[1:] if "=" in word).get("cout"))
    return found


def check_points(margins, corner_names, esrs):
    """Points that gave no value, as (corner, ESR); a corner with none at all, or an unasked point, is an error."""
    for corner in corner_names:
        if not any(key[0] == corner for key in margins):
            raise EsrError(f"no margin at corner {corner}")
    unasked = sorted(key for key in margins if key[0] not in corner_names or key[1] not in esrs)
    if unasked:
        raise EsrError(f"the run holds points that were not asked for: {unasked}")
    return [(corner, esr) for esr in sorted(esrs) for corner in corner_names
            if set(margins.get((corner, esr), {})) != set(LOADS.values())]


def worst(margins, corner_names, esr):
    """(margin, corner, load) of the least margin at one ESR, or None when a point there gave no value."""
    found = []
    for corner in corner_names:
        point = margins.get((corner, esr), {})
        for load in LOADS.values():
            if load not in point:
                return None
            found.append((point[load], corner, load))
    return min(found)


def find_range(margins, corner_names, esrs, nominal=NOMINAL_OHM, limit=LIMIT_DEG):
    """The run's ESR points around the nominal one at which both loads hold the limit at every corner.

    A point that failed to run ends the range, because nothing is known there."""
    check_points(margins, corner_names, esrs)
    esrs = sorted(esrs)
    if nominal not in esrs:
        raise EsrError(f"the run has no point at the nominal {nominal:g} ohm")

    def holds(esr):
        least = worst(margins, corner_names, esr)
        return least is not None and least[0] >= limit

    start = esrs.index(nominal)
    if not holds(nominal):
        raise EsrError(f"the loop does not hold {limit:g} deg everywhere at the nominal {nominal:g} ohm")
    low = high = start
    while low > 0 and holds(esrs[low - 1]):
        low -= 1
    while high < len(esrs) - 1 and holds(esrs[high + 1]):
        high += 1

    def edge(index, step):
        edge = Edge(esrs[index], worst(margins, corner_names, esrs[index]))
        if 0 <= index + step < len(esrs):
            edge.beyond = esrs[index + step]
            edge.beyond_worst = worst(margins, corner_names, edge.beyond)
        return edge

    return edge(low, -1), edge(high, 1)


def where_text(least):
    margin, corner, load = least
    return f"{margin:.2f} degrees ({corner}, {LOAD_TEXT[load]})"


def edge_text(name, edge):
    text = f"At the {name} edge, {edge.esr:g} ohm, the least margin is {where_text(edge.worst)}."
    if edge.beyond is None:
        return text + f" No point beyond {edge.esr:g} ohm was run, so the range may reach further."
    if edge.beyond_worst is None:
        return text + f" The run at {edge.beyond:g} ohm failed, so the range is not claimed beyond {edge.esr:g} ohm."
    return text + f" At {edge.beyond:g} ohm the least margin is {where_text(edge.beyond_worst)}."


def capacitor_text(capacitor):
    if capacitor is None:
        return "the 1 uF capacitor"
    prefix = capacitor[-1] if capacitor[-1].isalpha() else ""
    return f"{capacitor[:len(capacitor) - len(prefix)]} {prefix}F"


def lower_first(text):
    return text[0].lower() + text[1:]


def render(config, folder, esrs, capacitor_values, commit):
    corner_names = corners(config)
    path = Path(folder) / "spec" / "values.csv"
    tables = {capacitor: read_margins(path, capacitor) for capacitor in capacitor_values}
    unasked = capacitors(path) - set(capacitor_values)
    if unasked:
        raise EsrError(f"the run holds capacitors that were not asked for: {sorted(map(str, unasked))}")
    failed, ranges = [], {}
    for capacitor, margins in tables.items():
        failed += [(corner, value, capacitor) for corner, value in check_points(margins, corner_names, esrs)]
        ranges[capacitor] = find_range(margins, corner_names, esrs)
    command = (f"signoff sim {config} loop --corner {','.join(corner_names)} "
               f"--at esr={','.join(f'{esr:g}' for esr in esrs)}"
               + ("" if capacitor_values == [None] else f" --at cout={','.join(capacitor_values)}")
               + f" -j 3 --out {folder}")

    title = "Output capacitor ESR"
    held = " and ".join(f"from {low.esr:g} to {high.esr:g} ohm with {capacitor_text(capacitor)}"
                        for capacitor, (low, high) in ranges.items())
    text = [f".. generated by make esr (datasheet/esr.py) from the run in {folder} at commit {commit}; "
            "rerun it rather than edit this page", "",
            title, "=" * len(title), "",
            f"The amplifier's node carries a zero that follows the pass device's transconductance, so the loop does "
            f"not rest on the zero of the output capacitor and its ESR (design note \"Compensation for any output "
            f"capacitor\"). Both loads keep at least {LIMIT_DEG} degrees at every corner for an ESR {held}. "
            f"The specified {NOMINAL_OHM:g} ohm lies inside every range.", ""]
    for capacitor, (low, high) in ranges.items():
        text += [f"With {capacitor_text(capacitor)}, " + lower_first(edge_text("low", low)), "",
                 f"With {capacitor_text(capacitor)}, " + lower_first(edge_text("high", high)), ""]
    if failed:
        text += [f"{len(failed)} points failed to run and are marked in the table: "
                 + ", ".join(f"{corner} at {value:g} ohm" + ("" if capacitor is None else f" with {capacitor_text(capacitor)}")
                             for corner, value, capacitor in failed) + ".", ""]
    text += [f"The margins come from the loop bench (Tian's method at the pass gate, controller active) at every corner "
             f"of ``{config}``, with {netlist_text(config)}. The run was made by ``{command}``.", ""]

    for capacitor, margins in tables.items():
        heading = "Phase margin" + ("" if capacitor is None else f", {capacitor_text(capacitor)}")
        text += [heading, "-" * len(heading), "",
                 "Each cell gives the margin in degrees at 0.1 mA and at 10 mA.", ""]
        lines = []
        for value in sorted(esrs):
            cells = [f"{value:g}"]
            for corner in corner_names:
                point = margins.get((corner, value), {})
                cells.append(f"{point['light']:.2f} / {point['heavy']:.2f}" if len(point) == len(LOADS) else "failed")
            least = worst(margins, corner_names, value)
            cells.append("failed" if least is None else "yes" if least[0] >= LIMIT_DEG else "no")
            lines.append(cells)
        text += list_table(["ESR (ohm)"] + corner_names + [f"{LIMIT_DEG} degrees held"], lines,
                           [10] + [14] * len(corner_names) + [10])
        text.append("")
    return "\n".join(text).rstrip() + "\n", failed


def main(argv):
    if len(argv) != 6:
        print("usage: esr.py CONFIG RUN_FOLDER ESR_VALUES COUT_VALUES OUTPUT", file=sys.stderr)
        return 2
    config, folder, output = argv[1], argv[2], Path(argv[5])
    try:
        esrs = [float(word) for word in argv[3].split(",")]
    except ValueError:
        print(f"error: esr: unread ESR values {argv[3]!r}", file=sys.stderr)
        return 2
    capacitor_values = [word for word in argv[4].split(",") if word]
    if not capacitor_values:
        print(f"error: esr: no output capacitor in {argv[4]!r}", file=sys.stderr)
        return 2
    try:
        page, failed = render(config, folder, esrs, capacitor_values, source_commit())
    except (EsrError, ProjectError) as error:
        print(f"error: esr: {error}", file=sys.stderr)
        return 1
    output.write_text(page)
    print(f"wrote {output}")
    if failed:
        print(f"error: esr: {len(failed)} points failed to run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
