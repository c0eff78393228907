import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from crossings.table import TableError  # noqa: E402
from datasheet import characteristics  # noqa: E402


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
