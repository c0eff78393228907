#!/usr/bin/env python3
"""Self-checking sequencer bench around the regulator model in Verilator, and the sequencer's reset test in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from model import MODEL, TOP, ModelError, corner_supply, measure_parameters  # noqa: E402
from modelblocks import BlockError  # noqa: E402
from trim import TrimError, check_cells, signoff_paths, top_subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET_TEST = ROOT / "benches" / "sequencer_reset.sv"

# the bench's randomised start values come from one fixed seed
SEED = 7

# a hung build or run is a failure
TIME_LIMIT = 900


class SequencerError(Exception):
    pass


def execute(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise SequencerError(f"{command[0]} ran past {TIME_LIMIT} s") from None
    except FileNotFoundError:
        raise SequencerError(f"{command[0]} is not installed") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SequencerError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


# output of the benches

def count(text, name):
    """The one line 'name = N' with N a whole number."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
    if len(found) != 1:
        raise SequencerError(f"{name} printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise SequencerError(f"{name}: garbled value {value!r}")
    return int(value)


def listed(text, name, word):
    """The count printed as name, which must equal the lines that begin with word."""
    value = count(text, name)
    lines = len(re.findall(rf"(?m)^{word}\b", text))
    if lines != value:
        raise SequencerError(f"{name} is {value} but {lines} lines begin with '{word}'")
    return value


def failures(text):
    return listed(text, "failures", "failure")


def reset_unknowns(text):
    return listed(text, "reset_unknowns", "unknown")


# runs

def zero_delay_options(version):
    """Verilator 5.046 gives #0 its standard meaning and warns of every delay that it cannot show to be
    non-zero. The bench's delays are never zero, so the older scheduling is asked for from that version on."""
    found = re.match(r"Verilator (\d+)\.(\d+)", version)
    if not found:
        raise SequencerError(f"cannot read the version of verilator from {version.strip()!r}")
    return ["--no-sched-zero-delay"] if (int(found[1]), int(found[2])) >= (5, 46) else []


def run_bench(folder, vdd, rtl=RTL):
    """Builds the Verilator bench in folder, which holds model_params.txt, and returns its output."""
    build = folder / "verilator"
    options = zero_delay_options(execute(["verilator", "--version"], folder, "verilator_version.log"))
    execute(["verilator", "--binary", "--timing", *options, "-j", "1", "--Mdir", str(build),
             "--top-module", "sequencer_tb", "-o", "sequencer_tb", str(rtl), str(MODEL), str(BENCH)],
            folder, "verilator.log")
    return execute([str(build / "sequencer_tb"), "+model_params=model_params.txt", f"+vdd={vdd}",
                    f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"], folder, "sequencer_tb.log")


def run_reset_test(folder, rtl=RTL):
    execute(["iverilog", "-g2012", "-s", "sequencer_reset", "-o", "sequencer_reset.vvp", str(rtl), str(RESET_TEST)],
            folder, "iverilog.log")
    return execute(["vvp", "-n", "sequencer_reset.vvp"], folder, "sequencer_reset.log")


def run():
    header, netlist, folder = signoff_paths(SequencerError)
    vdd = corner_supply()
    check_cells(netlist.read_text(), top_subcircuit(TOP.read_text()))
    folder.mkdir(parents=True, exist_ok=True)

    measure_parameters(header, netlist, folder, vdd)
    bench = run_bench(folder, vdd)
    reset = run_reset_test(folder)
    return bench, reset


def main():
    try:
        bench, reset = run()
        figures = {"failures": failures(bench), "reset_unknowns": reset_unknowns(reset)}
    except (SequencerError, ModelError, BlockError, MeasureError, TrimError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for line in (bench + reset).splitlines():
        if line.startswith(("failure ", "unknown ", "ready ", "vout ")):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
