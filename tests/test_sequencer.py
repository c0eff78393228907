import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("sequencer", ROOT / "benches" / "sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)

BENCH = """vout peak while rst_n was low: 0.000 mV
ready at 201.500 us: vout 1.19972 V
failure at 2836.500 us: en_bias: fall 1204.500 us, rise 2706.500 us, expected fall 1205.500 us, rise 2706.500 us (power-down)
ready at 2834.500 us: vout 1.19972 V
failure at 2969.500 us: ready: none, expected fall 2836.600 us, rise 2967.500 us (pulse of 300 ns between edges)
vout rise after en fell: at most 0.000 mV
failures = 2
- sequencer_tb.sv:371: Verilog $finish
"""

RESET = """unknown en_ctl with en low, first at 1.201 us
unknown en_ctl with en high, first at 1.201 us
unknown ready with en rising after the release, first at 1.201 us
reset_unknowns = 3
sequencer_reset.sv:89: $finish called at 156000000 (1ps)
"""


# known output

def test_known_output_gives_its_counts():
    assert sequencer.failures(BENCH) == 2
    assert sequencer.reset_unknowns(RESET) == 3


def test_clean_output_gives_zero():
    assert sequencer.failures("ready at 201.500 us: vout 1.19972 V\nfailures = 0\n") == 0
    assert sequencer.reset_unknowns("reset_unknowns = 0\n") == 0


# missing, garbled and repeated lines

@pytest.mark.parametrize("text", [
    BENCH.replace("failures = 2\n", ""),
    BENCH.replace("failures = 2", "failures = two"),
    BENCH.replace("failures = 2", "failures = 2.0"),
    BENCH.replace("failures = 2", "failures = -2"),
    BENCH.replace("failures = 2", "failures ="),
    BENCH + "failures = 2\n",
    BENCH.replace("failures = 2", "failures = 1"),
    BENCH.replace("failures = 2", "failures = 3"),
    "",
])
def test_bad_bench_output_fails(text):
    with pytest.raises(sequencer.SequencerError):
        sequencer.failures(text)


@pytest.mark.parametrize("text", [
    RESET.replace("reset_unknowns = 3\n", ""),
    RESET.replace("reset_unknowns = 3", "reset_unknowns = x"),
    RESET + "reset_unknowns = 3\n",
    RESET.replace("reset_unknowns = 3", "reset_unknowns = 0"),
    "reset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_bad_reset_output_fails(text):
    with pytest.raises(sequencer.SequencerError):
        sequencer.reset_unknowns(text)


def test_main_fails_on_a_missing_line(monkeypatch, capsys):
    monkeypatch.setattr(sequencer, "run", lambda: (BENCH.replace("failures = 2\n", ""), RESET))
    assert sequencer.main() != 0
    assert "failures = " not in capsys.readouterr().out


def test_main_prints_both_counts(monkeypatch, capsys):
    monkeypatch.setattr(sequencer, "run", lambda: (BENCH, RESET))
    assert sequencer.main() == 0
    out = capsys.readouterr().out
    assert "failures = 2\n" in out and "reset_unknowns = 3\n" in out


def test_failed_or_missing_tool_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="exited"):
        sequencer.execute(["false"], tmp_path, "false.log")
    with pytest.raises(sequencer.SequencerError, match="not installed"):
        sequencer.execute(["no-such-simulator"], tmp_path, "missing.log")


# the reset test in Icarus, on the product and on a copy whose reset misses en_ctl

def test_reset_test_passes_the_sequencer(tmp_path):
    assert sequencer.reset_unknowns(sequencer.run_reset_test(tmp_path)) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    text = sequencer.RTL.read_text()
    reset = "            en_amp  <= 1'b0;\n            en_ctl  <= 1'b0;\n"
    assert reset in text
    planted = tmp_path / "sequencer.sv"
    planted.write_text(text.replace(reset, "            en_amp  <= 1'b0;\n"))
    output = sequencer.run_reset_test(tmp_path, planted)
    assert sequencer.reset_unknowns(output) == 3
    assert "unknown en_ctl with en low" in output


# verilator's options

@pytest.mark.parametrize("version, options", [
    ("Verilator 5.046 2026-02-28 rev conda-forge build 0\n", ["--no-sched-zero-delay"]),
    ("Verilator 5.100 2030-01-01\n", ["--no-sched-zero-delay"]),
    ("Verilator 5.032 2025-01-01 rev v5.032\n", []),
    ("Verilator 4.228 2022-10-01\n", []),
])
def test_zero_delay_option_follows_the_version(version, options):
    assert sequencer.zero_delay_options(version) == options


def test_unreadable_version_fails():
    with pytest.raises(sequencer.SequencerError):
        sequencer.zero_delay_options("command not found\n")
