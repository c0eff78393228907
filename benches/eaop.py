#!/usr/bin/env python3
"""Amplifier operating point: Vds - Vdsat of every active device of ea at 10 and 0.1 mA.

The devices are found in the simulated netlist by their model and terminal nets, because an extracted
block renumbers its devices and splits each finger into a device of its own.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, headroom, read_table  # noqa: E402
from trim import TrimError, check_cells, check_log, signoff_paths, top_subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ea.spice"
TOP = ROOT / "cells" / "paurex.spice"
BENCHES = ROOT / "benches"

# active devices of the signal path and its bias; switches and the limit, which idle in regulation, are left out
DEVICES = ["xmb0", "xmbta", "xmbtb", "xmbn", "xmbc", "xmbd", "xmnd", "xmnsa", "xmnsb", "xmnc", "xmcs", "xmcp1",
           "xmcp2", "xm1a", "xm5a", "xm2a", "xm1b", "xm5b", "xm2b", "xm3", "xm3a", "xm3c", "xm4", "xm4a", "xm6", "xmd"]

LOADS = {"heavy": 10e-3, "light": 0.1e-3}


class OperatingPointError(Exception):
    pass


# netlists

def subcircuit_devices(text, name):
    """The MOS devices of one subcircuit as {instance: (model, drain, gate, source, body)}, lower case."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not found:
        raise OperatingPointError(f"the netlist holds no subcircuit {name}")
    devices = {}
    for line in found[1].splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].lower() != "x" or len(words) != 6:
            continue
        instance, drain, gate, source, body, model = (word.lower() for word in words)
        if model.startswith("sg13_hv_"):
            if instance in devices:
                raise OperatingPointError(f"{instance} appears twice in {name}")
            devices[instance] = (model, drain, gate, source, body)
    if not devices:
        raise OperatingPointError(f"the subcircuit {name} holds no MOS device")
    return devices


def signature(device):
    model, drain, gate, source, body = device
    return model, frozenset((drain, source)), gate, body


def match_devices(schematic, netlist, names):
    """For each named schematic device, the netlist devices (fingers) with its model and terminal nets."""
    keys = {}
    for name in names:
        if name not in schematic:
            raise OperatingPointError(f"the schematic has no device {name}")
        key = signature(schematic[name])
        twins = [other for other, device in schematic.items() if other != name and signature(device) == key]
        if twins:
            raise OperatingPointError(f"{name} has the same terminals as {', '.join(twins)}, so its fingers cannot be told apart")
        keys[name] = key
    found = {}
    for name, key in keys.items():
        fingers = sorted(instance for instance, device in netlist.items() if signature(device) == key)
        if not fingers:
            raise OperatingPointError(f"no device of the netlist has the model and nets of {name}")
        found[name] = fingers
    return found


# deck

def control(found, models):
    lines = [".control", "set num_threads=1", "set wr_vecnames"]
    for index, (name, load) in enumerate(LOADS.items()):
        if index:
            lines += [f"alterparam iload={load:g}", "reset"]
        lines.append("op")
        columns = []
        for device, fingers in found.items():
            for finger_index, finger in enumerate(fingers):
                model = "n" + models[device]
                label = f"{device}__{finger_index}"
                lines += [f"let vds_{label} = @n.xdut.xea.{finger}.{model}[vds]",
                          f"let vdss_{label} = @n.xdut.xea.{finger}.{model}[vdss]"]
                columns += [f"vds_{label}", f"vdss_{label}"]
        lines.append(f"wrdata eaop_{name}.txt {' '.join(columns)}")
    return lines + [".endc"]


def make_deck(header, netlist, top, found, models):
    lines = ["* amplifier operating point", header.rstrip(), f".include {netlist}", top, "",
             f".include {BENCHES / 'supplies.inc'}", f".include {BENCHES / 'enabled.inc'}",
             f".param iload={LOADS['heavy']:g}",
             "xdut vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex",
             "* a sink that needs some output voltage: with an ideal one, which has a second operating point with",
             "* vout below ground, the operating point at 10 mA failed at ss_cold and 3.6 V once the push-pull driver was in",
             "bload vout 0 i={iload*tanh(v(vout)/0.05)}", "",
             ".nodeset v(vout)=1.2", ""]
    return "\n".join(lines + control(found, models) + [".end"]) + "\n"


def figures(folder):
    result, worst = {}, {}
    for name in LOADS:
        margin, finger = headroom(read_table(folder / f"eaop_{name}.txt"))
        result[f"headroom_{name}_mv"] = margin
        worst[name] = finger.split("__")[0]
    result["headroom_mv"] = min(result.values())
    return result, worst


def run():
    header, netlist, folder = signoff_paths(OperatingPointError)

    netlist_text = netlist.read_text()
    top = top_subcircuit(TOP.read_text())
    check_cells(netlist_text, top)
    schematic = subcircuit_devices(SCHEMATIC.read_text(), "ea")
    found = match_devices(schematic, subcircuit_devices(netlist_text, "ea"), DEVICES)
    models = {name: schematic[name][0] for name in found}

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "eaop.sp").write_text(make_deck(header.read_text(), netlist, top, found, models))
    (folder / "eaop_devices.txt").write_text("".join(f"{name} {' '.join(fingers)}\n" for name, fingers in found.items()))
    done = subprocess.run(["ngspice", "-b", "eaop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "eaop.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise OperatingPointError(f"ngspice exited with {done.returncode}; see {folder / 'eaop.log'}")
    check_log(done.stdout + "\n" + done.stderr)
    return figures(folder)


def main():
    try:
        result, worst = run()
    except (OperatingPointError, TrimError, MeasureError, OSError) as error:
        print(f"eaop: {error}", file=sys.stderr)
        return 1
    for name, device in worst.items():
        print(f"least headroom at {name} load: {device}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
