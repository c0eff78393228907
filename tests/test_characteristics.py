import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from crossings.table import TableError  # noqa: E402
from datasheet import characteristics, project  # noqa: E402


def line(row, where, value):
    return {"row": row, "where": where, "value": value, "unit": "mV", "netlist": "schematic"}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_in_both_orders(order):
    values = [line("undershoot", "tt", 4.5), line("undershoot", "ff_hot", 4.9), line("undershoot", "ss_cold", 4.2)][::order]
    assert characteristics.spread(values, {"name": "undershoot", "max": 40}) == (4.2, 4.5, 4.9, "ff_hot")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_in_both_orders(order):
    values = [line("pm", "tt", 58.2), line("pm", "ff_cold_slowrc", 55.0), line("pm", "ff_hot", 62.9)][::order]
    assert characteristics.spread(values, {"name": "pm", "min": 45}) == (55.0, 58.2, 62.9, "ff_cold_slowrc")


def test_worst_of_a_two_sided_row_is_the_largest_distance():
    values = [line("reg", "tt", -0.3), line("reg", "ss_cold", -1.6), line("reg", "ff_hot", 1.0)]
    assert characteristics.spread(values, {"name": "reg", "min": -10, "max": 10})[3] == "ss_cold"


def test_row_without_values_fails():
    with pytest.raises(TableError, match="no value"):
        characteristics.spread([], {"name": "undershoot", "max": 40})


def test_sample_rows_have_no_typical():
    values = [line("trimmed_error", f"tt sample {n}", n * 1.0) for n in (1, 2, 3)]
    assert characteristics.spread(values, {"name": "trimmed_error", "max": 10}) == (1.0, None, 3.0, "tt sample 3")


def trim_folder(folder, codes):
    values = []
    for sample, code in codes.items():
        values += [line("trimmed_error", f"tt sample {sample}", 2.0 + sample),
                   line("untrimmed_error", f"tt sample {sample}", 10.0 + sample)]
        log = folder / "spec" / "trim" / f"tt_sample_{sample}"
        log.mkdir(parents=True)
        if code is not None:
            (log / "command.log").write_text(f"trimmed_error_mv = 2\ncode = {code}\n")
    return values


def test_trim_samples_known_answer(tmp_path):
    values = trim_folder(tmp_path, {2: 9, 1: 7})
    assert characteristics.trim_samples(values, tmp_path) == [["1", "7", "11.00", "3.00"], ["2", "9", "12.00", "4.00"]]


def test_trim_sample_without_its_log_fails(tmp_path):
    values = trim_folder(tmp_path, {1: 7, 2: None})
    with pytest.raises(TableError, match="missing"):
        characteristics.trim_samples(values, tmp_path)


def test_trim_sample_lacking_a_figure_fails(tmp_path):
    values = trim_folder(tmp_path, {1: 7})[:1]
    with pytest.raises(TableError, match="lacks"):
        characteristics.trim_samples(values, tmp_path)


def technique_values(places):
    """Values of every techniques row at each (corner, esr), each number telling its row, case and place."""
    values = []
    for corner, esr, base in places:
        for figure_index, figure in enumerate(characteristics.TECHNIQUE_FIGURES):
            for case_index, case in enumerate(characteristics.TECHNIQUE_CASES):
                values.append(line(f"techniques_{figure}_{case}", f"{corner} esr={esr}",
                                   base + 10 * figure_index + case_index))
        values += [line("techniques_undershoot_gain", f"{corner} esr={esr}", base + 0.5),
                   line("techniques_undershoot_reduction", f"{corner} esr={esr}", base + 0.25)]
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_techniques_table_in_corner_and_esr_order(order):
    values = technique_values([("ss_cold", 0.01, 400), ("tt", 0.3, 100), ("ss_cold", 0.3, 300), ("tt", 0.01, 200)])
    cases, reductions = characteristics.techniques(characteristics.CONFIG, values[::order])
    assert [row[:3] for row in cases[:5]] == [["tt", "0.3", "both"], ["tt", "0.3", "controller only"],
                                              ["tt", "0.3", "push-pull only"], ["tt", "0.3", "neither"],
                                              ["tt", "0.01", "both"]]
    assert cases[2][3:] == ["102", "112", "122", "132"]
    assert cases[15][:4] == ["ss_cold", "0.01", "neither", "403"]
    assert reductions == [["tt", "0.3", "100.5", "100.2"], ["tt", "0.01", "200.5", "200.2"],
                          ["ss_cold", "0.3", "300.5", "300.2"], ["ss_cold", "0.01", "400.5", "400.2"]]


def test_techniques_table_with_a_missing_case_fails():
    values = [value for value in technique_values([("tt", 0.3, 100)]) if value["row"] != "techniques_overshoot_pushpull"]
    with pytest.raises(TableError, match="techniques_overshoot_pushpull"):
        characteristics.techniques(characteristics.CONFIG, values)


@pytest.mark.parametrize("where", ["nowhere esr=0.3", "tt", "tt esr=low", "tt esr=0.3 vdd=2.7"])
def test_techniques_table_refuses_an_unknown_place(where):
    values = technique_values([("tt", 0.3, 100)])
    values[0]["where"] = where
    with pytest.raises(TableError):
        characteristics.techniques(characteristics.CONFIG, values)


def test_techniques_table_without_the_bench_fails():
    with pytest.raises(TableError, match="no figure"):
        characteristics.techniques(characteristics.CONFIG, [line("undershoot", "tt", 4.5)])


def write_values(folder, values):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{v['row']},{v['where']},{v['value']},mV,schematic" for v in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_techniques_page_names_its_command_commit_and_netlists(tmp_path):
    write_values(tmp_path / "run", technique_values([("ff_hot", 0.01, 100), ("tt", 0.3, 200), ("tt", 0.01, 300)]))
    assert characteristics.main(["characteristics.py", "--techniques", str(tmp_path / "run"), "abc1234",
                                 str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "techniques.rst").read_text()
    command = "signoff sim signoff/paurex.toml techniques --corner tt,ff_hot --at esr=0.3,0.01"
    assert f"``{command}`` at commit abc1234" in text
    assert "every block simulated from its extraction (build/pex/bias.spice, build/pex/divider.spice, " in text
    assert "every other block from its schematic" not in text
    assert not (tmp_path / "out" / "characteristics.rst").exists()


def test_techniques_page_without_values_fails(tmp_path):
    assert characteristics.main(["characteristics.py", "--techniques", str(tmp_path), "abc1234", str(tmp_path)]) == 1
    assert not (tmp_path / "techniques.rst").exists()


def config_with_cells(folder, extracted):
    path = folder / "cells.toml"
    path.write_text('[library]\ncells = ["ea", "refctl", "pass"]\n'
                    + ''.join(f'\n[[cell]]\nname = "{name}"\nextracted = "build/pex/{name}.spice"\n'
                              for name in extracted))
    return path


@pytest.mark.parametrize("extracted, word", [
    ((), "schematic"),
    (("refctl", "ea"), "extracted core"),
    (("pass", "ea"), "extracted ea and pass"),
    (("pass", "refctl", "ea"), "extracted blocks"),
])
def test_transistor_figures_name_their_netlists(tmp_path, extracted, word):
    assert project.transistors_text(config_with_cells(tmp_path, extracted)) == word


def test_characteristics_name_the_extracted_blocks():
    locked = ["undershoot", "model_agreement"]
    values = [line(name, "tt", 1.0) for name in locked + characteristics.OWN_ROWS]
    lines = characteristics.characteristics(characteristics.CONFIG, values, locked)
    assert lines[0][-1] == "extracted blocks"
    assert lines[1][-1] == "model and extracted blocks"


def test_powered_down_rows_say_when_their_figure_is_taken():
    row = {"name": "power_down", "figure": "idle.ioff_ua", "about": "supply current powered down"}
    assert characteristics.parameter(row) == ("supply current powered down, averaged 280 to 300 us after power-down "
                                              "with the output still charged, rising as the output discharges")


@pytest.mark.parametrize("row, words", [
    ({"name": "quiescent", "figure": "idle.iq_ua", "about": "supply current with no load"},
     "supply current with no load"),
    ({"name": "wake", "figure": "wake.wake_us"}, "wake"),
])
def test_other_rows_keep_their_words(row, words):
    assert characteristics.parameter(row) == words


def test_committed_page_has_the_parameters_of_the_generator():
    rows = characteristics.rows_of(characteristics.CONFIG)
    locked = characteristics.rows_of(characteristics.LIMITS)
    lines = characteristics.characteristics(characteristics.CONFIG, [line(name, "tt", 1.0) for name in rows], locked)
    page = (ROOT / "doc" / "datasheet" / "characteristics.rst").read_text()
    shown = [cell for cell in re.findall(r"(?m)^   \* - (.*)$", page) if cell != "Parameter"]
    assert shown == [cells[0] for cells in lines]


def test_powered_down_window_is_the_idle_decks():
    deck = (ROOT / "benches" / "idle.sp").read_text()
    off = float(re.search(r"(?m)^venamp amps 0 pwl\(0 \{dvdd\} (\d+)u ", deck)[1])
    start, stop = map(float, re.search(r"(?m)^meas tran ioff avg i\(vvdd\) from=(\d+)u to=(\d+)u$", deck).groups())
    assert f"averaged {start - off:g} to {stop - off:g} us after power-down" in characteristics.TAKEN["idle.ioff_ua"]
