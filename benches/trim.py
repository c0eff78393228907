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


def control(approach=0):
    lines = [".control", "set num_threads=1", "set numdgt=12", "set bestcode = -1", "set besterror = 1e30"]

    lines += ["", "* code search at the trim point", *_conditions(*TRIM_POINT)]
    for code in CODES:
        lines += _fixed_code(code) + _solve(f"vout_search_{code}", TRIM_POINT[0], approach)[:-1]
        lines += [f"let error = abs(vout_search_{code} - {TARGET}) * 1e6",
                  "if error < $besterror", 'set besterror = "$&error"', f"set bestcode = {code}", "end",
                  "destroy all"]
    lines += ['echo "chosen_code = $bestcode"']

    lines += ["", "* chosen code over supply, temperature and load", "let code = $bestcode"]
    for bit in range(4):
        lines += [f"let level = (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})) * {DVDD}",
                  f"alter vtrim{bit} dc = $&level"]
    for index, point in enumerate(CHECK_POINTS):
        lines += _conditions(*point) + _solve(f"vout_trimmed_{index}", point[0], approach)
    lines += _conditions(*TRIM_POINT) + _solve("vout_repeat", TRIM_POINT[0], approach)

    lines += ["", "* default code", *_fixed_code(DEFAULT_CODE)]
    for index, point in enumerate(CHECK_POINTS):
        lines += _conditions(*point) + _solve(f"vout_untrimmed_{index}", point[0], approach)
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
    if missing := [code for code in CODES if code not in search]:
        raise TrimError(f"the search lacks codes {missing}")
    return min(CODES, key=lambda code: (abs(search[code] - TARGET), code))


def worst_error_mv(volts):
    if not volts:
        raise TrimError("no points")
    return max(abs(value - TARGET) for value in volts) * 1e3


def evaluate(values, chosen):
    search = dict(zip(CODES, _take(values, [f"vout_search_{code}" for code in CODES])))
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
             for code in CODES]
    for phase in ("trimmed", "untrimmed"):
        rows += [f"{phase}_{index},{vdd},{temp},{load * 1e3:g},{values[f'vout_{phase}_{index}']:.9f}"
                 for index, (vdd, temp, load) in enumerate(CHECK_POINTS)]
    return "\n".join(rows) + "\n"


# run

def run(top=TOP):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as name:
        raise TrimError(f"{name.args[0]} is not set") from None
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
