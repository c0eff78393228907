"""Writes the datasheet's electrical characteristics and trim tables from one signoff run of the regulator."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from crossings.table import TableError, list_table, load_config, read_values  # noqa: E402
from datasheet.project import ProjectError, netlist_text, transistors_text  # noqa: E402

CONFIG = "signoff/paurex.toml"
LIMITS = "signoff/paurex.limits.toml"

# rows of the project's own that the datasheet gives beside every locked row
OWN_ROWS = ["ready_error", "ready_error_light", "load_regulation_supply", "quiescent_corners", "power_down_corners",
            "settling_1mv", "limit_onset", "wake_inrush", "limit_phase_margin", "ea_headroom", "ea_gain",
            "no_dvdd_output", "refpin_samples", "model_agreement_1ma", "model_overshoot_agreement",
            "dc_sweep_regulation", "dropout_supply", "dropout", "phase_margin_light_any_capacitor",
            "phase_margin_heavy_any_capacitor", "undershoot_ceramic", "overshoot_ceramic",
            "phase_margin_without_load_term", "phase_margin_double_load_term", "noise_density_light",
            "noise_density_heavy", "noise_rms_light", "noise_rms_heavy", "pushpull_rest", "pushpull_off_small_signal",
            "pushpull_pulldown", "pushpull_pullup", "pushpull_release_down", "pushpull_release_up", "pushpull_trip_down",
            "pushpull_trip_up", "undershoot_both_against_none"]

# conditions of a figure that the wording of its rows leaves out, by figure
TAKEN = {"idle.ioff_ua": "averaged 280 to 300 us after power-down with the output still charged, rising as the "
                         "output discharges"}

# what each bench's figures are computed from, other than transistors
SOURCES = {"sequencer": "RTL with the model", "flow": "routed sequencer"}

# the sign-off files these rows under tt, but no process corner of the regulator bears on them
WHERE = {"sequencer": "model at tt", "flow": "slow and fast Liberty"}

# the techniques bench's cases and the figures of each, by row
TECHNIQUE_CASES = {"both": "both", "controller": "controller only", "pushpull": "push-pull only", "none": "neither"}
TECHNIQUE_FIGURES = ["undershoot", "overshoot", "settling_1mv", "load_regulation"]
TECHNIQUES_BENCH = "techniques"

SAMPLE = re.compile(r"^tt sample (\d+)$")
CODE = re.compile(r"(?m)^code = (\d+)\s*$")


def rows_of(config):
    rows = {row["name"]: row for row in load_config(config)[1]}
    if not rows:
        raise TableError(f"{config}: no rows")
    return rows


def spread(values, row):
    """(least, value at tt or None, greatest, where of the worst) of one row's values."""
    if not values:
        raise TableError(f"row {row['name']} has no value in the run")
    numbers = [line["value"] for line in values]
    typical = [line["value"] for line in values if line["where"] == "tt"]
    if "max" in row and "min" not in row:
        worst = max(values, key=lambda line: line["value"])
    elif "min" in row and "max" not in row:
        worst = min(values, key=lambda line: line["value"])
    else:
        worst = max(values, key=lambda line: abs(line["value"]))
    return min(numbers), typical[0] if len(typical) == 1 else None, max(numbers), worst["where"]


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    text = ", ".join(part for part in parts if part)
    if not text:
        return "reported"
    return text + " (aim)" if row.get("stretch") else text


def parameter(row):
    """The row's words, with the conditions that they leave out of its figure."""
    about = row.get("about", row["name"])
    return f"{about}, {TAKEN[row['figure']]}" if row["figure"] in TAKEN else about


def characteristics(config, values, locked):
    rows = rows_of(config)
    names = [name for name in rows if name in locked] + [name for name in OWN_ROWS if name not in locked]
    if missing := [name for name in names if name not in rows]:
        raise TableError(f"rows not in {config}: {', '.join(missing)}")
    transistors = transistors_text(config)
    sources = dict(SOURCES, model=f"model and {transistors}")
    lines = []
    for name in names:
        row = rows[name]
        found = [line for line in values if line["row"] == name]
        bench = row["figure"].split(".")[0]
        least, typical, greatest, worst = spread(found, row)
        lines.append([parameter(row), number(least), number(typical), number(greatest), row.get("unit", ""),
                      limit_text(row), WHERE.get(bench, worst), sources.get(bench, transistors)])
    return lines


def trim_samples(values, folder):
    """Per mismatch sample at tt: the code chosen and the worst error before and after trim."""
    samples = {}
    for line in values:
        found = SAMPLE.match(line["where"])
        if found and line["row"] in ("trimmed_error", "untrimmed_error"):
            samples.setdefault(int(found[1]), {})[line["row"]] = line["value"]
    if not samples:
        raise TableError("the run holds no trim sample")
    lines = []
    for sample in sorted(samples):
        figures = samples[sample]
        if set(figures) != {"trimmed_error", "untrimmed_error"}:
            raise TableError(f"sample {sample} lacks a trim figure")
        log = folder / "spec" / "trim" / f"tt_sample_{sample}" / "command.log"
        if not log.is_file():
            raise TableError(f"{log}: missing")
        codes = CODE.findall(log.read_text())
        if len(codes) != 1:
            raise TableError(f"{log}: {len(codes)} codes printed")
        lines.append([str(sample), codes[0], f"{figures['untrimmed_error']:.2f}", f"{figures['trimmed_error']:.2f}"])
    return lines


def corner_and_esr(where):
    """Corner and ESR of one place of the techniques bench, such as 'tt esr=0.3'."""
    words = where.split()
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not words or set(settings) != {"esr"} or len(words) != 2:
        raise TableError(f"techniques value at {where!r} names no single ESR")
    try:
        return words[0], float(settings["esr"])
    except ValueError:
        raise TableError(f"techniques value at {where!r} has no number for its ESR") from None


def techniques(config, values):
    """Lines of the comparison by corner, ESR and case, and of the undershoot taken off by both, in the
    order of the configuration's corners and from the highest ESR down."""
    corners, _ = load_config(config)
    order = [corner["name"] for corner in corners]
    found = {}
    for line in values:
        if line["row"].startswith("techniques_"):
            found[(line["row"], *corner_and_esr(line["where"]))] = line["value"]
    if not found:
        raise TableError("the run holds no figure of the techniques bench")
    places = {(corner, esr) for _, corner, esr in found}
    if unknown := sorted(corner for corner, _ in places if corner not in order):
        raise TableError(f"techniques values at corners that {config} lacks: {', '.join(unknown)}")
    places = sorted(places, key=lambda place: (order.index(place[0]), -place[1]))

    def value(row, corner, esr):
        if (row, corner, esr) not in found:
            raise TableError(f"row {row} has no value at {corner} with {esr:g} ohm")
        return number(found[(row, corner, esr)])

    cases, reductions = [], []
    for corner, esr in places:
        for case, text in TECHNIQUE_CASES.items():
            cases.append([corner, f"{esr:g}", text,
                          *(value(f"techniques_{figure}_{case}", corner, esr) for figure in TECHNIQUE_FIGURES)])
        reductions.append([corner, f"{esr:g}", value("techniques_undershoot_gain", corner, esr),
                           value("techniques_undershoot_reduction", corner, esr)])
    return cases, reductions


def techniques_page(config, values, source):
    cases, reductions = techniques(config, values)
    return [source + " Each case runs the 0.1 to 10 mA step with 100 ns edges and back. A block that is off "
            "is enabled for the operating point and taken low through its level shifter 1 us into the run. "
            "The load regulation is the output's drop over the load change, between the settled output before "
            "each edge.", "",
            *list_table(["Corner", "ESR (ohm)", "On", "Undershoot (mV)", "Overshoot (mV)", "Settling to 1 mV (us)",
                         "Load regulation (mV/mA)"], cases, [14, 8, 16, 12, 12, 12, 14]),
            "The undershoot that both techniques take off, against the case with neither:", "",
            *list_table(["Corner", "ESR (ohm)", "Undershoot taken off (mV)", "Share (%)"], reductions,
                        [20, 14, 30, 20])]


def bench_command(values):
    """The signoff sim command that ran the techniques bench alone at the corners and ESR values of the run."""
    corners, _ = load_config(CONFIG)
    places = {corner_and_esr(line["where"]) for line in values if line["row"].startswith("techniques_")}
    if not places:
        raise TableError("the run holds no figure of the techniques bench")
    names = [corner["name"] for corner in corners if corner["name"] in {corner for corner, _ in places}]
    esr = ",".join(f"{value:g}" for value in sorted({esr for _, esr in places}, reverse=True))
    return f"signoff sim {CONFIG} {TECHNIQUES_BENCH} --corner {','.join(names)} --at esr={esr}"


def page(note, body):
    """A fragment without a title, which the datasheet includes."""
    return "\n".join([f".. generated by datasheet/characteristics.py {note}; rerun it rather than edit this page", "",
                      *body]) + "\n"


def main(argv):
    # a run of the techniques bench alone writes its own page and no other
    alone = argv[1:2] == ["--techniques"]
    if alone:
        argv = argv[1:]
    if len(argv) != 4:
        print("usage: characteristics.py [--techniques] RUN_FOLDER COMMIT OUT_FOLDER", file=sys.stderr)
        return 2
    folder, commit, out = Path(argv[1]), argv[2], Path(argv[3])
    try:
        values = read_values(folder / "spec" / "values.csv")
        if alone:
            command = bench_command(values)
            source = f"The figures come from ``{command}`` at commit {commit}, a run of this bench alone, with " \
                     f"{netlist_text(CONFIG)}."
            out.mkdir(parents=True, exist_ok=True)
            (out / "techniques.rst").write_text(page(f"--techniques from the run of {command} at commit {commit}",
                                                     techniques_page(CONFIG, values, source)))
            return 0
        locked = rows_of(LIMITS)
        shown = Path(*folder.resolve().parts[-3:])
        note = f"from the run in {shown} of signoff run {CONFIG} at commit {commit}"
        source = f"The figures come from ``signoff run {CONFIG}`` at commit {commit}, with {netlist_text(CONFIG)}."
        table = list_table(["Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Worst at", "From"],
                           characteristics(CONFIG, values, locked), [34, 8, 8, 8, 6, 14, 12, 10])
        out.mkdir(parents=True, exist_ok=True)
        (out / "characteristics.rst").write_text(page(
            note,
            [source + " Min and Max span the corners, supply ends and mismatch samples at which each row runs, "
             "and Typ is the value at tt where the row runs there alone. Limits marked aim gate nothing.", "", *table]))
        samples = list_table(["Sample", "Code", "Error before trim (mV)", "Error after trim (mV)"],
                             trim_samples(values, folder), [10, 10, 20, 20])
        (out / "trim.rst").write_text(page(
            note,
            [source + " Each error is the largest distance from 1.2 V over 2.7 and 3.6 V, -40, 27 and 85 C and "
             "0.1 and 10 mA, before trim at code 8 and after trim at the code chosen.", "", *samples]))
        (out / "techniques.rst").write_text(page(note, techniques_page(CONFIG, values, source)))
    except (TableError, ProjectError, OSError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
