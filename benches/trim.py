#!/usr/bin/env python3
"""Production trim search on DC operating points of the whole regulator, one mismatch sample a run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 1.2
DEFAULT_CODE = 8
CODES = range(16)
DVDD = 1.2
TRIM_POINT = (3.3, 27, 1e-3)
CHECK_POINTS = [(vdd, temp, load) for vdd in (2.7, 3.6) for temp in (-40, 27, 85) for load in (0.1e-3, 10e-3)]

# the trim point is solved twice, and both answers must agree this closely
REPEAT_TOLERANCE = 10e-6

# steps of the load sweep from 0.1 to 10 mA at each supply and temperature
LOAD_STEPS = 10

# a sample whose operating points fail is run again, each point then reached by continuation from a
# neighbour 1 mV above or below its supply, because Newton from scratch fails at isolated points of a few samples
ATTEMPTS = (0, 1e-3, -1e-3)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "paurex.spice"

POINT_LINE = re.compile(r"(vout_\w+|chosen_code)\s*=\s*(\S*)\s*")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|source stepping failed|"
    r"transient op started|no such vector|is not a valid|unknown subckt|could not find|cannot open|"
    r"^too (few|many) parameters|undefined parameter",
    re.IGNORECASE | re.MULTILINE,
)


class TrimError(Exception):
    pass


# deck

def filter_header(text):
    """The corner header without its temperature and supplies, which every point sets itself."""
    kept = []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".temp":
            continue
        if word in (".param", ".option", ".options"):
            line = re.sub(r"(?i)(?<![\w.])(d?vdd|temp)\s*=\s*\S+", "", line).rstrip()
            if word == ".param" and "=" not in line:
                continue
        kept.append(line)
    if not any(line.lower().startswith((".lib", ".include")) for line in kept):
        raise TrimError("the header loads no device models")
    return "\n".join(kept)


def top_subcircuit(text):
    """The paurex subcircuit alone, so that only the given netlist supplies its cells."""
    found = re.search(r"(?ims)^\.subckt\s+paurex\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise TrimError("the top file holds no subcircuit paurex")
    return found[0]


def check_cells(netlist, top):
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist + "\n" + top)}
    used = set()
    for line in re.sub(r"\n\+", " ", top).splitlines():
        if line[:1].lower() == "x":
            words = [word for word in line.split() if "=" not in word]
            used.add(words[-1].lower())
    # kit devices come from the model libraries
    if missing := sorted(name for name in used - defined if not name.startswith("sg13")):
        raise TrimError(f"the netlist lacks {', '.join(missing)}")


def _conditions(vdd, temp, load):
    return [f"option temp={temp}", f"alter vsupply dc={vdd}", f"alter iload dc={load:g}"]


def _fixed_code(code):
    return [f"alter vtrim{bit} dc={DVDD if code >> bit & 1 else 0}" for bit in range(4)]


def _solve(name, vdd, approach):
    # the plot goes after each point, so a failed op leaves its value missing instead of stale
    if not approach:
        return ["op", f"let {name} = v(vout)", f"print {name}", "destroy all"]
    return [f"dc vsupply {vdd + approach:.4f} {vdd:.4f} {-approach:g}",
            f"let {name} = v(vout)[length(v(vout)) - 1]", f"print {name}", "destroy all"]


def _solve_loads(names, vdd, loads, approach):
    """Both loads of one supply and temperature; the heavier is reached from the lighter by continuation."""
    if approach:
        return [line for name, load in zip(names, loads)
                for line in [f"alter iload dc={load:g}"] + _solve(name, vdd, approach)]
    # steps of about 1 mA converge in a few iterations each, while one step to 10 mA fails and
    # falls back to a new operating point
    light, heavy = loads
    return [f"dc iload {light:g} {heavy:g} {(heavy - light) / LOAD_STEPS:g}",
            f"if length(v(vout)) <> {LOAD_STEPS + 1}", 'echo "error: the load sweep has the wrong number of points"', "end",
            f"let {names[0]} = v(vout)[0]", f"let {names[1]} = v(vout)[{LOAD_STEPS}]",
            f"print {names[0]} {names[1]}", "destroy all"]


def _checks(phase, approach):
    lines = []
    for index in range(0, len(CHECK_POINTS), 2):
        (vdd, temp, light), (_, _, heavy) = CHECK_POINTS[index:index + 2]
        names = [f"vout_{phase}_{index}", f"vout_{phase}_{index + 1}"]
        lines += _conditions(vdd, temp, light) + _solve_loads(names, vdd, (light, heavy), approach)
    return lines


def _code_from_vector():
    lines = []
    for bit in range(4):
        lines += [f"let level = (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})) * {DVDD}",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


def _search_point(approach):
    """The output at the code held in the vector code, once for each code."""
    lines = ["if searched[code] = 0", 'set codename = "$&code"', *_code_from_vector()]
    lines += _solve("vout_search_$codename", TRIM_POINT[0], approach)[:-1]
    lines += ["let searchvolts[code] = vout_search_$codename", "let searched[code] = 1", "destroy all", "end"]
    return lines


def control(approach=0):
    lines = [".control", "set num_threads=1", "set numdgt=12"]

    # the output rises with the code, so a bisection finds the first code at or above the target;
    # the code chosen is then the closest of those solved, which include both its neighbours
    lines += ["", "* code search at the trim point", *_conditions(*TRIM_POINT),
              f"let searched = vector({len(CODES)}) * 0", f"let searchvolts = vector({len(CODES)}) * 0",
              "let low = 0", f"let high = {len(CODES)}",
              "dowhile low < high", "let code = floor((low + high) / 2)", *_search_point(approach),
              f"if searchvolts[code] < {TARGET}", "let low = code + 1", "else", "let high = code", "end", "end"]
    lines += ["", "* the closer of the two codes about the target, and its neighbours",
              f"let best = low", f"if best > {CODES[-1]}", f"let best = {CODES[-1]}", "end"]
    for offset in (-1, 0):
        lines += [f"let code = best + {offset}", "if code >= 0", *_search_point(approach), "end"]
    lines += ["if best > 0",
              f"if abs(searchvolts[best - 1] - {TARGET}) <= abs(searchvolts[best] - {TARGET})", "let best = best - 1", "end",
              "end"]
    # the closest solved code, the lower on a tie, until both its neighbours are solved as well
    lines += ["let chosen = -1", "dowhile chosen <> best", "let chosen = best"]
    for offset in (-1, 1):
        lines += [f"let code = chosen + {offset}", f"if code >= 0 & code <= {CODES[-1]}", *_search_point(approach), "end"]
    lines += ["let besterror = 1e30", f"let code = {CODES[-1]}", "dowhile code >= 0",
              f"if searched[code] = 1 & abs(searchvolts[code] - {TARGET}) <= besterror",
              f"let besterror = abs(searchvolts[code] - {TARGET})", "let best = code", "end",
              "let code = code - 1", "end", "end"]
    lines += ['set bestcode = "$&chosen"', 'echo "chosen_code = $bestcode"']

    lines += ["", "* chosen code over supply, temperature and load", "let code = chosen", *_code_from_vector()]
    lines += _checks("trimmed", approach)
    lines += _conditions(*TRIM_POINT) + _solve("vout_repeat", TRIM_POINT[0], approach)

    lines += ["", "* default code", *_fixed_code(DEFAULT_CODE)]
    lines += _checks("untrimmed", approach)
    return lines + [".endc"]


def make_deck(header, netlist, top, title="trim search", approach=0):
    vdd, temp, load = TRIM_POINT
    lines = [f"* {title}", filter_header(header), f".temp {temp}", f".param vdd={vdd} dvdd={DVDD}",
             f".include {netlist}", top_subcircuit(top), "",
             "xregulator vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex",
             "vsupply vdd 0 {vdd}", "vlogic dvdd 0 {dvdd}",
             "vreference source 0 0.6", "rreference source vref 5k", "creference vref 0 10p",
             "renable_bias dvdd en_bias 1k", "renable_amp dvdd en_amp 1k", "renable_ctl dvdd en_ctl 1k"]
    for bit in range(4):
        lines += [f"vtrim{bit} trimsource{bit} 0 0", f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    lines += [f"iload vout 0 {load:g}", "cload vout esr 1u", "resr esr 0 0.3", ""]

    # vout starts near its target, because from zero both gmin and source stepping failed at 3.6 V and -40 C
    lines += [f".nodeset v(vout)={TARGET}", ""]
    return "\n".join(lines + control(approach) + [".end"]) + "\n"


# measurement

def check_log(text):
    if found := FAILURE.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
        raise TrimError(f"ngspice failed: {line}")


def parse_points(text):
    """Each printed vout_NAME and the code that the deck applied, as ({name: volts}, code)."""
    values, chosen = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("vout_", "chosen_code")):
            continue
        found = POINT_LINE.fullmatch(line)
        if not found:
            raise TrimError(f"garbled line: {line!r}")
        name, word = found[1], found[2]
        try:
            number = float(word)
        except ValueError:
            raise TrimError(f"garbled value: {line!r}") from None
        if not math.isfinite(number):
            raise TrimError(f"no finite value: {line!r}")
        if name in values or name == "chosen_code" and chosen is not None:
            raise TrimError(f"{name} printed twice")
        if name == "chosen_code":
            if number != int(number) or int(number) not in CODES:
                raise TrimError(f"no such code: {line!r}")
            chosen = int(number)
        else:
            values[name] = number
    if chosen is None:
        raise TrimError("the deck printed no chosen code")
    return values, chosen


def _take(values, names):
    if missing := [name for name in names if name not in values]:
        raise TrimError(f"missing points: {', '.join(missing)}")
    return [values[name] for name in names]


def choose_code(search):
    """The code whose output lies closest to the target; the lower code on a tie."""
    if not search:
        raise TrimError("the search solved no code")
    return min(search, key=lambda code: (abs(search[code] - TARGET), code))


def check_search(search, chosen):
    """The codes that the deck solved must show the output rising with the code and hold both neighbours of
    the code chosen, because only then is the closest of them the closest of all codes."""
    codes = sorted(search)
    if any(search[lower] > search[upper] for lower, upper in zip(codes, codes[1:])):
        raise TrimError("the output does not rise with the code")
    if missing := [code for code in (chosen - 1, chosen, chosen + 1) if code in CODES and code not in search]:
        raise TrimError(f"the search lacks codes {missing} beside code {chosen}")


def worst_error_mv(volts):
    if not volts:
        raise TrimError("no points")
    return max(abs(value - TARGET) for value in volts) * 1e3


def evaluate(values, chosen):
    search = {code: values[f"vout_search_{code}"] for code in CODES if f"vout_search_{code}" in values}
    check_search(search, chosen)
    code = choose_code(search)
    if code != chosen:
        raise TrimError(f"the deck applied code {chosen}, but the search table gives code {code}")

    # same conditions and code as the search point, so any change means the mismatch sample was drawn again
    repeat, = _take(values, ["vout_repeat"])
    if abs(repeat - search[code]) > REPEAT_TOLERANCE:
        raise TrimError(f"the trim point moved from {search[code]:.6f} V to {repeat:.6f} V")

    trimmed = _take(values, [f"vout_trimmed_{index}" for index in range(len(CHECK_POINTS))])
    untrimmed = _take(values, [f"vout_untrimmed_{index}" for index in range(len(CHECK_POINTS))])
    return {"trimmed_error_mv": worst_error_mv(trimmed), "untrimmed_error_mv": worst_error_mv(untrimmed), "code": code}


def point_table(values):
    rows = ["point,vdd,temp,load_ma,vout"]
    rows += [f"search_{code},{TRIM_POINT[0]},{TRIM_POINT[1]},{TRIM_POINT[2] * 1e3:g},{values[f'vout_search_{code}']:.9f}"
             for code in CODES if f"vout_search_{code}" in values]
    for phase in ("trimmed", "untrimmed"):
        rows += [f"{phase}_{index},{vdd},{temp},{load * 1e3:g},{values[f'vout_{phase}_{index}']:.9f}"
                 for index, (vdd, temp, load) in enumerate(CHECK_POINTS)]
    return "\n".join(rows) + "\n"


# run

def signoff_paths(error=TrimError):
    """Header, netlist and run folder that the sign-off gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as name:
        raise error(f"{name.args[0]} is not set") from None


def run(top=TOP):
    header, netlist, folder = signoff_paths()
    title = " ".join(["trim search", os.environ.get("SIGNOFF_CORNER", ""), f"seed {os.environ.get('SIGNOFF_SEED', '')}"])

    top_text = top_subcircuit(Path(top).read_text())
    check_cells(netlist.read_text(), top_text)
    folder.mkdir(parents=True, exist_ok=True)
    for attempt, approach in enumerate(ATTEMPTS, 1):
        (folder / "trim.sp").write_text(make_deck(header.read_text(), netlist, top_text, title, approach))
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"trim.{attempt}.log").write_text(done.stdout)
        (folder / f"trim.{attempt}.err").write_text(done.stderr)
        try:
            if done.returncode:
                raise TrimError(f"ngspice exited with {done.returncode}; see {folder / f'trim.{attempt}.err'}")
            check_log(done.stdout + "\n" + done.stderr)
            break
        except TrimError as error:
            print(f"trim: attempt {attempt} ({f'from {approach * 1e3:+g} mV' if approach else 'operating points'}): {error}", file=sys.stderr)
            if attempt == len(ATTEMPTS):
                raise

    values, chosen = parse_points(done.stdout)
    figures = evaluate(values, chosen)
    (folder / "trim_points.csv").write_text(point_table(values))
    return figures


def main():
    try:
        figures = run()
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
