import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

KNOWN = (CASES / "trim_known.log").read_text()
PDK_ROOT = os.environ.get("PDK_ROOT", "")
HEADER = (CASES / "trim_header.spice").read_text().replace("$PDK_ROOT", PDK_ROOT)
TOP = """* top
.subckt paurex vdd dvdd vss vref vout en_bias en_amp en_ctl trim0 trim1 trim2 trim3
xdivider vout fb vss t0 t0b t1 t1b t2 t2b t3 t3b divider
xpass vdd vss gate vout isen
+ ilim pass
.ends paurex
"""


def replace(text, name, value):
    changed = re.sub(rf"(?m)^{name} = .*$", f"{name} = {value}", text)
    assert changed != text
    return changed


def drop(text, name):
    changed = re.sub(rf"(?m)^{name} = .*\n", "", text)
    assert changed != text
    return changed


# known answer

def test_known_table():
    figures = trim.evaluate(*trim.parse_points(KNOWN))
    assert figures["code"] == 7
    assert figures["trimmed_error_mv"] == pytest.approx(4.3, abs=1e-6)
    assert figures["untrimmed_error_mv"] == pytest.approx(7.9, abs=1e-6)


def test_points_are_volts():
    values, chosen = trim.parse_points(KNOWN)
    assert chosen == 7
    assert len(values) == 16 + 2 * len(trim.CHECK_POINTS) + 1
    assert values["vout_search_8"] == pytest.approx(1.2034, abs=1e-12)


# worst and best in both orders

@pytest.mark.parametrize("volts, worst", [
    ([1.2030, 1.1955], 4.5),
    ([1.1955, 1.2030], 4.5),
    ([1.2071, 1.1985], 7.1),
    ([1.1985, 1.2071], 7.1),
])
def test_worst_takes_larger_magnitude(volts, worst):
    assert trim.worst_error_mv(volts) == pytest.approx(worst, abs=1e-9)


def table(offset):
    return {code: 1.2 + offset + 0.005 * (code - 5) for code in trim.CODES}


@pytest.mark.parametrize("offset, code", [(-0.0019, 5), (-0.0031, 6), (0.0019, 5), (0.0031, 4)])
def test_best_code_either_side(offset, code):
    assert trim.choose_code(table(offset)) == code


def test_best_code_falling_table():
    falling = {code: 1.2 - 0.0012 - 0.005 * (code - 9) for code in trim.CODES}
    assert trim.choose_code(falling) == 9
    falling[9] = 1.2 + 0.0041
    assert trim.choose_code(falling) == 8


# missing and garbled input

@pytest.mark.parametrize("name", ["vout_search_6", "vout_search_8", "vout_trimmed_0", "vout_untrimmed_11", "vout_repeat"])
def test_missing_point_fails(name):
    with pytest.raises(trim.TrimError, match="missing|lacks"):
        trim.evaluate(*trim.parse_points(drop(KNOWN, name)))


def test_search_without_far_codes_passes():
    log = KNOWN
    for code in (0, 1, 2, 3, 4, 5, 9, 10, 11, 12, 13, 14, 15):
        log = drop(log, f"vout_search_{code}")
    assert trim.evaluate(*trim.parse_points(log))["code"] == 7


@pytest.mark.parametrize("search, code", [
    ({5: 1.1935, 6: 1.1985, 7: 1.2030}, 6),
    ({5: 1.1970, 6: 1.2015, 7: 1.2065}, 6),
    ({6: 1.1960, 7: 1.2012, 8: 1.2061}, 7),
    ({6: 1.1940, 7: 1.1988, 8: 1.2039}, 7),
])
def test_partial_search_takes_the_closest_code(search, code):
    assert trim.choose_code(search) == code
    trim.check_search(search, code)


@pytest.mark.parametrize("search, code", [({0: 1.2010, 1: 1.2060}, 0), ({14: 1.1890, 15: 1.1940}, 15)])
def test_end_codes_need_one_neighbour(search, code):
    trim.check_search(search, code)
    with pytest.raises(trim.TrimError, match="lacks"):
        trim.check_search({code: search[code]}, code)


def test_output_falling_with_the_code_fails():
    with pytest.raises(trim.TrimError, match="rise"):
        trim.evaluate(*trim.parse_points(replace(KNOWN, "vout_search_12", "1.1")))


def test_missing_code_fails():
    with pytest.raises(trim.TrimError, match="no chosen code"):
        trim.parse_points(drop(KNOWN, "chosen_code"))


@pytest.mark.parametrize("value", ["", "nan", "inf", "1.2O0e+00", "1.2e+00 V", "*"])
def test_garbled_value_fails(value):
    with pytest.raises(trim.TrimError):
        trim.parse_points(replace(KNOWN, "vout_trimmed_4", value))


@pytest.mark.parametrize("value", ["7.5", "16", "-1", "seven"])
def test_garbled_code_fails(value):
    with pytest.raises(trim.TrimError):
        trim.parse_points(replace(KNOWN, "chosen_code", value))


def test_repeated_point_fails():
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_points(KNOWN + "vout_trimmed_4 = 1.2e+00\n")


def test_empty_log_fails():
    with pytest.raises(trim.TrimError):
        trim.evaluate(*trim.parse_points(""))


def test_other_code_applied_fails():
    with pytest.raises(trim.TrimError, match="applied code 8"):
        trim.evaluate(*trim.parse_points(replace(KNOWN, "chosen_code", "8")))


def test_moved_trim_point_fails():
    with pytest.raises(trim.TrimError, match="moved"):
        trim.evaluate(*trim.parse_points(replace(KNOWN, "vout_repeat", "1.1994")))


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: no such vector v(vout)",
    "doAnalyses: iteration limit reached\nop simulation(s) aborted",
    "Warning: source stepping failed",
])
def test_failed_simulation_fails(line):
    with pytest.raises(trim.TrimError, match="ngspice failed"):
        trim.check_log(KNOWN + line + "\n")


def test_clean_log_passes():
    trim.check_log(KNOWN + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


# deck

def test_header_loses_corner_conditions():
    assert PDK_ROOT, "PDK_ROOT is not set, so the corner header has no kit path"
    kept = trim.filter_header(HEADER)
    assert f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch" in kept
    assert "$" not in kept
    assert ".temp" not in kept
    assert not re.search(r"\bd?vdd\s*=", kept)
    assert ".option seed=7 method=gear reltol=1e-4" in kept
    assert "res_wcs_mismatch" in kept and "mos_ss_mismatch" in kept
    assert re.search(r"(?m)^\.param\s+skew=1$", kept)


def test_header_without_models_fails():
    with pytest.raises(trim.TrimError, match="models"):
        trim.filter_header(".option seed=3\n.temp 27\n")


def test_deck_sets_its_own_conditions():
    assert PDK_ROOT, "PDK_ROOT is not set, so the corner header has no kit path"
    deck = trim.make_deck(HEADER, "/cells.spice", TOP)
    assert re.findall(r"(?m)^\.temp .*$", deck) == [".temp 27"]
    assert ".param vdd=3.3 dvdd=1.2" in deck
    # five places in the search solve a code, then the trim point once more and each load pair once
    assert len(re.findall(r"(?m)^op$", deck)) == 5 + 1
    assert re.findall(r"(?m)^dc iload .*$", deck) == ["dc iload 0.0001 0.01 0.00099"] * len(trim.CHECK_POINTS)
    assert len(re.findall(r"(?m)^option temp=-40$", deck)) == 4
    assert ".include /cells.spice" in deck
    assert deck.index(".include /cells.spice") < deck.index(".subckt paurex")


def test_check_points_cover_the_range():
    assert sorted(trim.CHECK_POINTS) == sorted(
        (vdd, temp, load) for vdd in (2.7, 3.6) for temp in (-40, 27, 85) for load in (0.1e-3, 10e-3))


def test_unknown_cell_fails():
    with pytest.raises(trim.TrimError, match="pass"):
        trim.check_cells(".subckt divider vout fb vss t0 t0b t1 t1b t2 t2b t3 t3b\n.ends\n", TOP)
    trim.check_cells(".subckt divider a\n.ends\n.subckt pass b\n.ends\n", TOP)


def test_retries_reach_each_point_from_a_neighbour():
    assert PDK_ROOT, "PDK_ROOT is not set, so the corner header has no kit path"
    assert trim.ATTEMPTS[0] == 0 and sorted(trim.ATTEMPTS[1:]) == [-1e-3, 1e-3]
    for approach in (1e-3, -1e-3):
        deck = trim.make_deck(HEADER, "/cells.spice", TOP, approach=approach)
        assert not re.search(r"(?m)^op$", deck)
        sweeps = re.findall(r"(?m)^dc vsupply (\S+) (\S+) (\S+)$", deck)
        assert len(sweeps) == 5 + 2 * len(trim.CHECK_POINTS) + 1
        # each sweep starts beside its point and ends on it, stepping towards it
        ends = [float(end) for _, end, _ in sweeps]
        assert all(abs(float(start) - float(end) - approach) < 1e-9 and abs(float(step) + approach) < 1e-12
                   for start, end, step in sweeps)
        assert ends[5:17] == [vdd for vdd, _, _ in trim.CHECK_POINTS]
        assert ends[:5] == [3.3] * 5 and ends[17] == 3.3
        assert not re.search(r"(?m)^dc iload", deck)


# the deck's search on a stand-in for the regulator

def stand_in_deck(table, approach=0):
    """The trim deck's control section on an output set by the trim inputs alone, volts[code] at each code."""
    points = ", ".join(f"{code}, {volts}" for code, volts in sorted(table.items()))
    lines = ["* trim search stand-in", "vsupply vdd 0 3.3", "rsupply vdd 0 1k", "iload vout 0 1m"]
    for bit in range(4):
        lines += [f"vtrim{bit} trimsource{bit} 0 0", f"rtrim{bit} trimsource{bit} trim{bit} 1k", f"rinput{bit} trim{bit} 0 1meg"]
    code = " + ".join(f"{2 ** bit} * (v(trim{bit}) > {trim.DVDD / 2} ? 1 : 0)" for bit in range(4))
    lines += [f"bout vout 0 v = pwl({code}, {points})"]
    return "\n".join(lines + trim.control(approach) + [".end"]) + "\n"


def run_stand_in(tmp_path, table, approach=0):
    (tmp_path / "trim.sp").write_text(stand_in_deck(table, approach))
    done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    trim.check_log(done.stdout)
    return trim.parse_points(done.stdout)


def stand_in_table(offset, step=0.005):
    # rounded as the deck prints them, so both sides compare the same numbers
    return {code: round(trim.TARGET + offset + step * (code - 8), 9) for code in trim.CODES}


@pytest.mark.parametrize("offset", [-0.06, -0.0371, -0.0275, -0.0124, -0.0026, -0.0025, 0, 0.0013, 0.0025, 0.0149, 0.0351, 0.06])
def test_bisection_picks_the_code_of_the_whole_scan(tmp_path, offset):
    table = stand_in_table(offset)
    values, chosen = run_stand_in(tmp_path, table)
    assert chosen == trim.choose_code(table)
    assert trim.evaluate(values, chosen)["code"] == chosen
    assert len([name for name in values if name.startswith("vout_search_")]) <= 6


def test_bisection_takes_the_lower_code_on_a_tie(tmp_path):
    table = stand_in_table(0.001)
    table[7] = table[8] = round(trim.TARGET - 0.001, 9)
    table[9] = round(trim.TARGET + 0.001, 9)
    values, chosen = run_stand_in(tmp_path, table)
    assert chosen == trim.choose_code(table) == 7


def test_bisection_from_a_neighbouring_supply(tmp_path):
    table = stand_in_table(0.0013)
    values, chosen = run_stand_in(tmp_path, table, approach=1e-3)
    assert chosen == trim.choose_code(table) == 8
    assert values["vout_trimmed_11"] == pytest.approx(table[8], abs=1e-12)
    assert values["vout_untrimmed_0"] == pytest.approx(table[8], abs=1e-12)


def test_load_pairs_print_both_loads(tmp_path):
    values, chosen = run_stand_in(tmp_path, stand_in_table(-0.0124))
    assert chosen == 10
    assert all(values[f"vout_{phase}_{index}"] == pytest.approx(stand_in_table(-0.0124)[code], abs=1e-12)
               for phase, code in (("trimmed", 10), ("untrimmed", 8)) for index in range(len(trim.CHECK_POINTS)))
