"""Writes doc/crossings.rst from one signoff sim run of the crossings configuration."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def read_configs(path, seen=()):
    """A configuration and everything it includes, the included ones first."""
    path = Path(path)
    if path in seen:
        raise TableError(f"{path}: included twice")
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    included = data.get("include", [])
    datas = []
    for name in [included] if isinstance(included, str) else included:
        datas += read_configs(name, seen + (path,))
    return datas + [data]


def load_config(path):
    """Corners and rows of a configuration with everything it includes."""
    datas = read_configs(path)
    return ([corner for data in datas for corner in data.get("corner", [])],
            [row for data in datas for row in data.get("spec", [])])


def extracted_cells(path):
    """Cells of a configuration, with everything it includes, that are simulated from their extraction."""
    return {cell["name"]: cell["extracted"] for data in read_configs(path) for cell in data.get("cell", [])
            if cell.get("extracted")}


def schematic_cells(path):
    """Cells of a configuration's library, with everything it includes, that have no extraction."""
    listed = [name for data in read_configs(path) for name in data.get("library", {}).get("cells", [])]
    extracted = extracted_cells(path)
    return [name for name in dict.fromkeys(listed) if name not in extracted]


def read_values(path):
    if not path.is_file():
        raise TableError(f"{path}: missing, so the run made no table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        values = []
        for line in reader:
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            values.append(line)
    return values


def read_status(path):
    """Status of each row in signoff's table, keyed by the row's description."""
    if not path.is_file():
        raise TableError(f"{path}: missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unread line {line!r}")
        status[cells[0]] = cells[7]
    if not status:
        raise TableError(f"{path}: no rows")
    return status


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def judge(row, value):
    if "min" not in row and "max" not in row:
        return "reported"
    met = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
    verdict = "met" if met else "missed"
    if row.get("stretch"):
        verdict += " (stretch)"
    if "corners" in row:
        verdict += f" (a row of {', '.join(row['corners'])} only)"
    return verdict


def bench_of(row):
    return row["figure"].split(".")[0]


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def number(value):
    return f"{value:.4g}"


def build(config, folder):
    corners, rows = load_config(config)
    by_name = {row["name"]: row for row in rows}
    by_about = {row.get("about", row["name"]): row for row in rows}
    values = read_values(folder / "spec" / "values.csv")
    status = read_status(folder / "spec" / "table.md")
    run = {line["where"].split()[0] for line in values}
    order = [corner["name"] for corner in corners if corner["name"] in run]
    if not values or set(order) != run:
        raise TableError(f"values.csv names no corner, or one that the configuration lacks: {sorted(run)}")
    netlists = {line["netlist"] for line in values}
    if len(netlists) != 1:
        raise TableError(f"the run mixes netlists: {sorted(netlists)}")
    netlist = netlists.pop()

    lines, missed = [], []
    for line in values:
        if line["row"] not in by_name:
            raise TableError(f"values.csv names a row {line['row']} that the configuration lacks")
    for row in rows:
        found = [line for line in values if line["row"] == row["name"]]
        found.sort(key=lambda line: (order.index(line["where"].split()[0]), line["where"]))
        for line in found:
            verdict = judge(row, line["value"])
            lines.append([row["name"], limit_text(row), bench_of(row), line["where"], line["netlist"],
                          number(line["value"]), line["unit"] or "", verdict])
            if verdict.startswith("missed"):
                missed.append(f"{row['name']} at {line['where']} ({bench_of(row)}): {number(line['value'])} "
                              f"{line['unit']}, {limit_text(row)}".replace(" ,", ","))
        about = row.get("about", row["name"])
        if about in status:
            said = not status[about].startswith(("met", "measured"))
            if not found:
                lines.append([row["name"], limit_text(row), bench_of(row), "", netlist, "none", row.get("unit", ""),
                              status[about]])
                missed.append(f"{row['name']} ({bench_of(row)}): no figure, {status[about]}")
            elif said != any(line[-1].startswith("missed") for line in lines if line[0] == row["name"]):
                raise TableError(f"row {row['name']}: signoff says {status[about]!r}, the values say otherwise")
    unknown = set(status) - set(by_about)
    if unknown:
        raise TableError(f"table.md has rows that the configuration lacks: {sorted(unknown)}")

    return corners, order, lines, missed


def render(config, folder, corners, order, lines, missed):
    title = "Crossings of the specified ranges"
    text = [title, "=" * len(title), "",
            f"This page is generated by ``crossings/table.py`` from the run in ``{folder}`` "
            f"(``make crossings``, configuration ``{config}``). Edit the script or rerun it, not this page.", "",
            "The short bench of each block is run once at the crossings of the supply and temperature ranges "
            "with the process corners of the devices and passives, outside the sign-off. "
            "Every figure names its run by bench, corner and netlist.", ""]
    cells = extracted_cells(config)
    if cells:
        names = sorted(cells)
        listed = ", ".join(f"{name} from ``{cells[name]}``" for name in names)
        if schematic_cells(config):
            text += [f"The netlist column is the sign-off's word, which stays 'schematic' while any block has no "
                     f"layout. In this run {listed} were simulated from their extracted layout, and every other "
                     f"block from the schematic.", ""]
        else:
            text += [f"The netlist column is the sign-off's word, 'configured' where every block has a layout. "
                     f"In this run every block was simulated from its extracted layout: {listed}.", ""]
    text += [
            f"Benches with figures in this run: {', '.join(sorted({line[2] for line in lines if line[5] != 'none'}))}.", ""]

    heading = "Corners"
    text += [heading, "-" * len(heading), ""]
    table = []
    for name in order:
        corner = next(corner for corner in corners if corner["name"] == name)
        passives = "/".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        dvdd = corner.get("params", {}).get("dvdd")
        table.append([name, corner.get("process", ""), passives, f"{corner['vdd']:g} V",
                      f"{dvdd:g} V" if dvdd is not None else "", f"{corner['temp']:g} C"])
    text += list_table(["Corner", "Devices", "Resistors/capacitors/HBT", "vdd", "dvdd", "Temperature"],
                       table, [20, 10, 22, 10, 10, 14])

    heading = "Rows missed at a crossing"
    text += [heading, "-" * len(heading), ""]
    text += [f"- {item}" for item in missed] if missed else ["No row is missed at these corners."]
    text += [""]

    heading = "Rows"
    text += [heading, "-" * len(heading), ""]
    text += list_table(["Row", "Limit", "Bench", "Corner", "Netlist", "Value", "Unit", "Status"],
                       lines, [18, 16, 8, 18, 10, 10, 7, 13])

    return "\n".join(text).rstrip() + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: table.py CONFIG RUN_FOLDER OUTPUT", file=sys.stderr)
        return 2
    config, folder, output = argv[1], Path(argv[2]), Path(argv[3])
    try:
        page = render(config, folder, *build(config, folder))
    except TableError as error:
        print(f"error: crossings table: {error}", file=sys.stderr)
        return 1
    output.write_text(page)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
