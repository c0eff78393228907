#!/usr/bin/env python3
"""Output spread at tt by device group: mismatch on in one group at a time over fixed seeds."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ea", "refctl", "pass", "divider", "bias", "lvlshift", "pushpull"]
SEEDS = range(1, 21)
VDD, TEMP, LOAD, CODE = 3.3, 27, 1e-3, 8
SOURCE_OHMS = 5e3

# kit devices that carry a mismatch model
KIT_DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos", "rppd")

# every named device must exist; "rest" takes all that no group names
GROUPS = {
    "controller": {"refctl": "* -xrf"},
    "mirrors": {"ea": "xm2a xm2b xm3 xm3a xm3c xm4 xm4a xm6"},
    "followers": {"ea": "xm1a xm1b xm5a xm5b xmb0 xmbta xmbtb xmbn xmbc xmnd xmnsa xmnsb xmnc"},
    "divider": {"divider": "*"},
    "resistors": {"ea": "xrd", "refctl": "xrf"},
}
REST = "rest"
ALL = "all"

VALUE_LINE = re.compile(r"(vout|iref)\s*=\s*(\S+)\s*")


class SpreadError(Exception):
    pass


# netlist

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_devices(text):
    """Names of the instances of kit devices in one cell, in file order."""
    names = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if line[:1].lower() == "x" and words[-1].lower() in KIT_DEVICES:
            names.append(words[0].lower())
    return names


def expand(pattern, devices, cell):
    """Devices named by a group's pattern: names, * for all, -name to leave one out."""
    chosen = []
    for word in pattern.split():
        if word == "*":
            chosen += devices
        elif word.startswith("-"):
            if word[1:] not in chosen:
                raise SpreadError(f"{cell} has no device {word[1:]} to leave out")
            chosen.remove(word[1:])
        elif word in devices:
            chosen.append(word)
        else:
            raise SpreadError(f"{cell} has no device {word}")
    return chosen


def group_members(cells):
    """{group: {(cell, device)}} for every group and the rest; a device may sit in one group only."""
    members, owner = {}, {}
    for group, patterns in GROUPS.items():
        members[group] = set()
        for cell, pattern in patterns.items():
            if cell not in cells:
                raise SpreadError(f"no cell {cell}")
            for device in expand(pattern, kit_devices(cells[cell]), cell):
                if (cell, device) in owner:
                    raise SpreadError(f"{cell}.{device} is in {owner[cell, device]} and {group}")
                owner[cell, device] = group
                members[group].add((cell, device))
    members[REST] = {(cell, device) for cell, text in cells.items() for device in kit_devices(text)} - set(owner)
    return members


def switch_off(cells, keep):
    """The cells with mm_ok=0 on every kit device that is not in keep."""
    changed = {}
    for cell, text in cells.items():
        lines = []
        for line in logical_lines(text):
            words = [word for word in line.split() if "=" not in word]
            if line[:1].lower() == "x" and words[-1].lower() in KIT_DEVICES and (cell, words[0].lower()) not in keep:
                if re.search(r"(?i)\bmm_ok\s*=", line):
                    raise SpreadError(f"{cell}.{words[0]} sets mm_ok itself")
                line += " mm_ok=0"
            lines.append(line)
        changed[cell] = "\n".join(lines) + "\n"
    return changed


# deck

def header(seed, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_tt_mismatch",
        f".lib {models / 'cornerMOShv.lib'} mos_tt_mismatch",
        f".lib {models / 'cornerRES.lib'} res_typ_mismatch",
        f".lib {models / 'cornerCAP.lib'} cap_typ_mismatch",
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={seed} method=gear reltol=1e-4 itl1=500",
    ])


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def make_deck(seed, group, netlist, top, pdk_root):
    lines = [f"* spread {group} seed {seed}", trim.filter_header(header(seed, pdk_root)),
             f".temp {TEMP}", f".param vdd={VDD} dvdd={trim.DVDD}", f".include {netlist}", top, "",
             "xregulator vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex",
             "vsupply vdd 0 {vdd}", "vlogic dvdd 0 {dvdd}",
             "vreference source 0 0.6", f"rreference source vref {SOURCE_OHMS:g}", "creference vref 0 10p",
             "renable_bias dvdd en_bias 1k", "renable_amp dvdd en_amp 1k", "renable_ctl dvdd en_ctl 1k"]
    for bit in range(4):
        level = trim.DVDD if CODE >> bit & 1 else 0
        lines += [f"vtrim{bit} trimsource{bit} 0 {level}", f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    lines += [f"iload vout 0 {LOAD:g}", "cload vout esr 1u", "resr esr 0 0.3", "",
              f".nodeset v(vout)={trim.TARGET}", "",
              ".control", "set num_threads=1", "set numdgt=12", "op",
              "let vout = v(vout)", f"let iref = (v(vref) - v(source)) / {SOURCE_OHMS:g}",
              "print vout iref", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_values(text):
    """vout and iref (the current that the reference pin delivers into the source) of one run."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("vout", "iref")):
            continue
        found = VALUE_LINE.fullmatch(line)
        if not found:
            raise SpreadError(f"garbled line: {line!r}")
        try:
            number = float(found[2])
        except ValueError:
            raise SpreadError(f"garbled value: {line!r}") from None
        if not math.isfinite(number):
            raise SpreadError(f"no finite value: {line!r}")
        if found[1] in values:
            raise SpreadError(f"{found[1]} printed twice")
        values[found[1]] = number
    if missing := {"vout", "iref"} - set(values):
        raise SpreadError(f"missing {', '.join(sorted(missing))}")
    return values["vout"], values["iref"]


# statistics

def statistics(values):
    """(mean, sample sigma, least, greatest) of two or more values."""
    if len(values) < 2:
        raise SpreadError("a spread needs two or more samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def summary(results):
    """Rows of the table from {group: {seed: (vout, iref)}}, groups in the given order."""
    rows = []
    for group, samples in results.items():
        vout = statistics([value[0] for value in samples.values()])
        iref = statistics([value[1] for value in samples.values()])
        rows.append({"group": group, "samples": len(samples),
                     "vout_mean_v": vout[0], "vout_sigma_mv": vout[1] * 1e3,
                     "vout_worst_mv": max(abs(vout[2] - trim.TARGET), abs(vout[3] - trim.TARGET)) * 1e3,
                     "iref_mean_na": iref[0] * 1e9, "iref_sigma_na": iref[1] * 1e9,
                     "iref_min_na": iref[2] * 1e9, "iref_max_na": iref[3] * 1e9})
    return rows


def format_table(rows):
    lines = ["| group | samples | vout mean (V) | vout sigma (mV) | worst error (mV) | iref mean (nA) "
             "| iref sigma (nA) | iref least (nA) | iref greatest (nA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['group']} | {row['samples']} | {row['vout_mean_v']:.5f} | {row['vout_sigma_mv']:.2f} "
                     f"| {row['vout_worst_mv']:.2f} | {row['iref_mean_na']:.0f} | {row['iref_sigma_na']:.0f} "
                     f"| {row['iref_min_na']:.0f} | {row['iref_max_na']:.0f} |")
    return "\n".join(lines) + "\n"


# run

def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpreadError(f"ngspice exited with {done.returncode} on {name}")
    try:
        trim.check_log(done.stdout + "\n" + done.stderr)
        return parse_values(done.stdout)
    except (trim.TrimError, SpreadError) as error:
        raise SpreadError(f"{name}: {error}") from None


def run(folder, seeds, jobs, only=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpreadError("PDK_ROOT is not set")
    cells = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS}
    top = trim.top_subcircuit((ROOT / "cells" / "paurex.spice").read_text())
    members = group_members(cells)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))

    cases = {ALL: set().union(*members.values())}
    cases.update((group, members[group]) for group in [*GROUPS, REST])
    if only:
        if unknown := set(only) - set(cases):
            raise SpreadError(f"no group {', '.join(sorted(unknown))}")
        cases = {group: keep for group, keep in cases.items() if group in only}
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for group, keep in cases.items():
            netlist = folder / f"{group}.spice"
            netlist.write_text("".join(switch_off(cells, keep).values()))
            trim.check_cells(netlist.read_text(), top)
            for seed in seeds:
                deck = make_deck(seed, group, netlist.resolve(), top, pdk_root)
                tasks[group, seed] = pool.submit(simulate, folder, f"{group}_{seed}", deck)
    results = {group: {seed: tasks[group, seed].result() for seed in seeds} for group in cases}

    rows = ["group,seed,vout,iref"]
    rows += [f"{group},{seed},{vout:.9f},{iref:.6e}" for group, samples in results.items()
             for seed, (vout, iref) in samples.items()]
    (folder / "spread.csv").write_text("\n".join(rows) + "\n")
    return summary(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "spread")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="+", metavar="GROUP", help="these groups alone, while designing")
    options = parser.parse_args(argv)
    try:
        rows = run(options.out, range(1, options.seeds + 1), options.jobs, options.only)
    except (SpreadError, trim.TrimError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    table = format_table(rows)
    (options.out / "spread.md").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
