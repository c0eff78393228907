#!/usr/bin/env python3
"""Netlist of a drawn block for simulation: Magic's extraction with the parallel fingers of each device merged.

ngspice finds no operating point for the regulator once the amplifier's and controller's mirror fingers are
separate devices (gmin and source stepping both fail, and the transient fallback ends unsettled), so fingers that
share every terminal become one device of ng fingers, as the schematic writes them, with their junction areas
and perimeters summed. A merged device that answers to exactly one schematic device, by model, size and nets,
takes that device's name, so that benches can probe it (@n.xdut.xbias.xout.nsg13_hv_nmos[ids]). Wiring
capacitances and every other device are kept as Magic gives them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o {spice}
quit -noprompt
"""

SIZE = re.compile(r"^([a-z]+)=([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractError(Exception):
    pass


def value(word):
    found = SIZE.match(word)
    if not found or found[3].lower() not in SCALE:
        raise ExtractError(f"unparsed size {word!r}")
    return found[1].lower(), float(found[2]) * SCALE[found[3].lower()]


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subcircuit(text, name):
    """Port list and body lines of one subcircuit."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return ports, lines[start + 1:end]
            raise ExtractError(f"the subcircuit {name} has no .ends")
    raise ExtractError(f"no subcircuit {name}")


def mos_words(line):
    words = line.split()
    if not words or words[0][0].lower() != "x" or len(words) < 6 or not words[5].lower().startswith("sg13_hv_"):
        return None
    return words


def signature(model, length, width, gate, body_net, drain, source):
    nets = (gate, body_net, frozenset((drain, source)))
    return (model.lower(), round(length * 1e9), round(width * 1e9), *(
        net.lower() if isinstance(net, str) else frozenset(name.lower() for name in net) for net in nets))


def schematic_names(body):
    """Names of the schematic's MOS devices by signature, for the signatures that exactly one device has."""
    names = {}
    for line in body:
        words = mos_words(line)
        if words is None:
            continue
        drain, gate, source, body_net, model = words[1:6]
        sizes = dict(value(word) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            continue
        key = signature(model, sizes["l"], sizes["w"], gate, body_net, drain, source)
        names[key] = None if key in names else words[0]
    return {key: name for key, name in names.items() if name}


def merge_fingers(body, names=None):
    """Body lines with the MOS fingers that share model, length, finger width and all terminals merged."""
    names = names or {}
    groups, order, kept = {}, [], []
    for line in body:
        if not line.split() or line.split()[0].startswith("*"):
            continue
        words = mos_words(line)
        if words is None:
            kept.append(line)
            continue
        drain, gate, source, body_net, model = words[1:6]
        sizes = dict(value(word) for word in words[6:] if not word.lower().startswith("pre_layout"))
        for name in ("w", "l"):
            if name not in sizes:
                raise ExtractError(f"{words[0]} has no {name}")
        if len({drain, gate, source, body_net}) == 1:
            continue  # a dummy with every terminal on one net carries nothing
        key = (model, sizes["l"], sizes["w"], gate, body_net, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        flipped = drain != group["drain"]
        for side, other in (("d", "s"), ("s", "d")):
            here = other if flipped else side
            group[f"a{here}"] += sizes.get(f"a{side}", 0.0)
            group[f"p{here}"] += sizes.get(f"p{side}", 0.0)

    signed = []
    for key in order:
        model, length, width, gate, body_net, _ = key
        group = groups[key]
        signed.append(signature(model, length, width * group["fingers"], gate, body_net, group["drain"], group["source"]))
    named = [names.get(key) if signed.count(key) == 1 else None for key in signed]

    # ngspice reads names without case, so a number is never one that a schematic name or a kept device holds
    taken = {line.split()[0].lower() for line in kept}
    if clash := [name for name in named if name and name.lower() in taken]:
        raise ExtractError(f"schematic names {', '.join(clash)} are held by devices that are kept as extracted")
    taken |= {name.lower() for name in named if name}
    devices = []
    for index, (key, name) in enumerate(zip(order, named)):
        model, length, width, gate, body_net, _ = key
        group = groups[key]
        if name is None:
            name = f"XM{index}" if f"xm{index}" not in taken else f"XM{index}_"
        devices.append(
            f"{name} {group['drain']} {gate} {group['source']} {body_net} {model} "
            f"w={width * group['fingers'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={group['fingers']} "
            f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
            f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u")
    return devices + kept


def simulation_netlist(extracted, schematic, cell):
    """The extracted subcircuit with merged fingers and the schematic's port order."""
    schematic_ports, schematic_body = subcircuit(schematic, cell)
    ports, body = subcircuit(extracted, cell)
    if missing := [port for port in schematic_ports if port.lower() not in {name.lower() for name in ports}]:
        raise ExtractError(f"the layout has no port {', '.join(missing)}")
    if extra := [port for port in ports if port.lower() not in {name.lower() for name in schematic_ports}]:
        raise ExtractError(f"the layout has ports that the schematic lacks: {', '.join(extra)}")
    # magic names an unlabelled net after a corner of it, with a '#' that is no spice name
    body = [re.sub(r"(?<![\w#])a_(\w+)#", r"a_\1", line) for line in body]
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged by layout/extract.py",
             f".subckt {cell} {' '.join(schematic_ports)}", *merge_fingers(body, schematic_names(schematic_body)),
             f".ends {cell}"]
    return "\n".join(lines) + "\n"


def extract(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    folder = ROOT / "build" / "pex" / cell
    if not gds.is_file():
        raise ExtractError(f"{gds} is missing")
    if not MAGICRC.is_file():
        raise ExtractError(f"{MAGICRC} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{cell}_flat.spice"
    raw.unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=gds, cell=cell, spice=raw.name))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode or not raw.is_file():
        raise ExtractError(f"Magic failed; see {folder / 'extract.log'}")
    text = raw.read_text().replace(f".subckt {cell}_flat", f".subckt {cell}").replace(f".ends {cell}_flat", f".ends {cell}")
    netlist = simulation_netlist(text, (ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    (ROOT / "build" / "pex" / f"{cell}.spice").write_text(netlist)


def main():
    if len(sys.argv) != 2:
        print("usage: extract.py CELL", file=sys.stderr)
        return 2
    try:
        extract(sys.argv[1])
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
