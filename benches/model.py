#!/usr/bin/env python3
"""Regulator model against the transistors on the load step, with the model's parameters from block runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, step_response, step_table  # noqa: E402
from modelblocks import BlockError, parameters, run_blocks, write_parameters  # noqa: E402
from trim import TrimError, check_cells, signoff_paths, top_subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "paurex.spice"
MODEL = ROOT / "rtl" / "paurex_model.sv"
STEP_BENCH = ROOT / "benches" / "model_step.sv"

# the bench's output capacitor and code, and the ESR of the second comparison, a ceramic capacitor
BENCH = {"cout": 1e-6, "esr": 0.3}
CODE = 8
CERAMIC_ESR = 0.01

# two load steps with 100 ns edges, 0.1 to 10 mA and 1 to 10 mA, one after the other
EDGE = 100e-9
LOAD = [(0.0, 0.1e-3), (50e-6, 0.1e-3), (50e-6 + EDGE, 10e-3), (100e-6, 10e-3), (100e-6 + EDGE, 0.1e-3),
        (150e-6, 0.1e-3), (150e-6 + EDGE, 1e-3), (200e-6, 1e-3), (200e-6 + EDGE, 10e-3), (250e-6, 10e-3),
        (250e-6 + EDGE, 1e-3), (300e-6, 1e-3)]
CASES = {"": (0.0, 150e-6), "_1ma": (160e-6, 300e-6)}

# the model has no operating point of its own, so it wakes and settles before the list starts; at 0.1 mA
# xmz charges xcz from below at no more than its saturation current, about 1 nA, and would take
# milliseconds, so the model wakes at 10 mA and ramps down to the first load slowly enough that the
# node does not overshoot, which leaves the far plate a few mV above vdd, from where it settles fast
SETTLE = 600e-6
WAKE_LOAD = 10e-3
WAKE_TIME = 150e-6
WAKE_RAMP = 100e-6


class ModelError(Exception):
    pass


def transistor_deck(header, netlist, top, vdd, esr=BENCH["esr"], table="transistor.txt"):
    load = " ".join(f"{moment:.9g} {current:.9g}" for moment, current in LOAD)
    lines = ["* transistor step for the model's comparison", header.rstrip(), f".include {netlist}", top, "",
             "xregulator vdd dvdd 0 vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3 paurex",
             "vsupply vdd 0 {vdd}", "vlogic dvdd 0 {dvdd}",
             "vreference source 0 0.6", "rreference source vref 5k", "creference vref 0 10p",
             "renable_bias dvdd en_bias 1k", "renable_amp dvdd en_amp 1k", "renable_ctl dvdd en_ctl 1k"]
    for bit in range(4):
        level = "{dvdd}" if CODE >> bit & 1 else "0"
        lines += [f"vtrim{bit} trimsource{bit} 0 {level}", f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    lines += [f"cload vout esr {BENCH['cout']:g}", f"resr esr 0 {esr:g}",
              "vload vout load 0", f"iload load 0 pwl({load})", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(vout) i(vload)", f"tran 5n {LOAD[-1][0]:.9g} 0 20n", f"wrdata {table} v(vout) i(vload)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(folder, vdd, params="model_params.txt", trace="model.txt", log="model.log"):
    wake = [(-SETTLE, WAKE_LOAD), (WAKE_TIME - SETTLE, WAKE_LOAD), (WAKE_TIME + WAKE_RAMP - SETTLE, LOAD[0][1])]
    (folder / "load.txt").write_text("".join(f"{moment:.9g} {current:.9g}\n" for moment, current in wake + LOAD))
    build = subprocess.run(["iverilog", "-g2012", "-o", "model_step.vvp", str(MODEL), str(STEP_BENCH)],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise ModelError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", "model_step.vvp", f"+model_params={params}", "+load=load.txt",
                           f"+trace={trace}", f"+vdd={vdd}", f"+settle={SETTLE:g}", f"+trim={CODE}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?i)fatal|error", done.stdout + done.stderr):
        raise ModelError(f"the model's run failed; see {folder / log}")


def with_esr(text, esr):
    """A parameter file with its ESR replaced."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["esr"]]
    if len(found) != 1:
        raise ModelError(f"the parameter file holds {len(found)} esr lines")
    lines[found[0]] = f"esr {esr:.9g}"
    return "\n".join(lines) + "\n"


def run_transistors(folder, header, netlist, top, vdd, esr, name):
    (folder / f"{name}.sp").write_text(transistor_deck(header.read_text(), netlist, top, vdd, esr, f"{name}.txt"))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the transistor step failed; see {folder / (name + '.log')}")


def window(columns, start, stop):
    time = columns[0]
    keep = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(keep) < 100:
        raise ModelError(f"too few samples between {start:g} and {stop:g} s")
    return [[column[index] for index in keep] for column in columns]


def responses(path):
    columns = step_table(path)
    figures = {}
    for case, (start, stop) in CASES.items():
        undershoot, overshoot, _ = step_response(*window(columns, start, stop))
        figures[f"undershoot{case}_mv"], figures[f"overshoot{case}_mv"] = undershoot, overshoot
    return figures


def error_pct(model, transistor):
    if transistor <= 0:
        raise ModelError(f"the transistors' figure is {transistor:g}, so no relative error exists")
    return 100 * abs(model - transistor) / transistor


def compare(model, transistor, names=("undershoot", "overshoot", "undershoot_1ma", "overshoot_1ma"), suffix=""):
    figures = {}
    for name in names:
        figure = name.replace("shoot", f"shoot{suffix}", 1)
        figures[f"{figure}_error_pct"] = error_pct(model[f"{name}_mv"], transistor[f"{name}_mv"])
        figures[f"{figure}_mv"] = transistor[f"{name}_mv"]
        figures[f"model_{figure}_mv"] = model[f"{name}_mv"]
    return figures


# parameters printed as rows, in the units of their rows
PRINTED = {"gm_us": ("gm", 1e6), "ro_mohm": ("ro", 1e-6), "cnode_ff": ("cnode", 1e15),
           "mirror_tau_ns": ("mirror_tau", 1e9), "offset_mv": ("offset", 1e3), "isink_ua": ("isink", 1e6),
           "isource_ua": ("isource", 1e6), "driver_up_ua": ("driver_up", 1e6),
           "driver_ceiling_ua": ("driver_ceiling", 1e6), "cgate_pf": ("cgate", 1e12), "arc_ratio": ("arc_ratio", 1),
           "load_term_mohm": ("load_term", 1e3), "bias_tau_us": ("bias_tau", 1e6),
           "zero_capacitance_pf": ("zero_capacitance", 1e12), "zero_plate_ff": ("zero_plate", 1e15), "zero_conductance_100ua_us": ("zero_conductance_100ua", 1e6),
           "zero_conductance_1ma_us": ("zero_conductance_1ma", 1e6),
           "zero_conductance_10ma_us": ("zero_conductance_10ma", 1e6), "zero_slope": ("zero_slope", 1),
           "zero_threshold_ma": ("zero_threshold", 1e3),
           "pushpull_trip_down_mv": ("pushpull_trip_down", 1e3), "pushpull_trip_up_mv": ("pushpull_trip_up", 1e3),
           "pushpull_trip_down_load_mohm": ("pushpull_trip_down_load", 1e3),
           "pushpull_trip_up_load_mohm": ("pushpull_trip_up_load", 1e3),
           "pushpull_down_current_ua": ("pushpull_down_swing_current", 1e6),
           "pushpull_up_current_ua": ("pushpull_up_swing_current", 1e6),
           "pushpull_down_on_us": ("pushpull_down_on", 1e6), "pushpull_down_off_us": ("pushpull_down_off", 1e6),
           "pushpull_up_on_us": ("pushpull_up_on", 1e6), "pushpull_up_off_us": ("pushpull_up_off", 1e6),
           "pushpull_down_rate": ("pushpull_down_rate", 1e-9), "pushpull_up_rate": ("pushpull_up_rate", 1e-9),
           "pushpull_down_knee": ("pushpull_down_knee", 1), "pushpull_up_knee": ("pushpull_up_knee", 1),
           "pushpull_permit_0v0_ma": ("pushpull_permit_0v0", 1e3),
           "pushpull_permit_1v2_ma": ("pushpull_permit_1v2", 1e3)}


def measure_parameters(header, netlist, folder, vdd):
    """Runs the block benches and writes model_params.txt in folder; returns the parameters."""
    logs = run_blocks(folder, header, netlist)
    values, tables = parameters(folder, logs, vdd, BENCH)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    write_parameters(folder / "model_params.txt", values, tables,
                     f"paurex model parameters at {corner} ({vdd} V), from the block runs in this folder")
    return values


def corner_supply():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number") from None
    if not vdd > 0:
        raise ModelError(f"SIGNOFF_VDD is {vdd:g}")
    return vdd


def run():
    header, netlist, folder = signoff_paths(ModelError)
    vdd = corner_supply()
    top = top_subcircuit(TOP.read_text())
    check_cells(netlist.read_text(), top)
    folder.mkdir(parents=True, exist_ok=True)

    values = measure_parameters(header, netlist, folder, vdd)
    run_model(folder, vdd)
    (folder / "model_params_ceramic.txt").write_text(with_esr((folder / "model_params.txt").read_text(), CERAMIC_ESR))
    run_model(folder, vdd, "model_params_ceramic.txt", "model_ceramic.txt", "model_ceramic.log")

    run_transistors(folder, header, netlist, top, vdd, BENCH["esr"], "transistor")
    run_transistors(folder, header, netlist, top, vdd, CERAMIC_ESR, "transistor_ceramic")

    figures = compare(responses(folder / "model.txt"), responses(folder / "transistor.txt"))
    figures.update(compare(responses(folder / "model_ceramic.txt"), responses(folder / "transistor_ceramic.txt"),
                           ("undershoot", "overshoot"), "_ceramic"))
    figures.update({name: values[key] * scale for name, (key, scale) in PRINTED.items()})
    return figures


def main():
    try:
        figures = run()
    except (ModelError, BlockError, MeasureError, TrimError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
