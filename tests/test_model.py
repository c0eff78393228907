import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modelblocks  # noqa: E402

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

REFERENCE = modelblocks.REFERENCE


def write_table(path, columns):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, rows = [], []
    for name, values in columns.items():
        if any(isinstance(value, complex) for value in values):
            names += [name, name]
        else:
            names.append(name)
    for index in range(len(next(iter(columns.values())))):
        row = []
        for values in columns.values():
            value = values[index]
            row += [value.real, value.imag] if any(isinstance(v, complex) for v in values) else [value]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def clip(value, low, high):
    return min(max(value, low), high)


# amplifier

AMPLIFIER = {"gm": 80e-6, "gain": 300.0, "pole": 300e3, "mirror_pole": 6e6, "offset": 3e-3, "isink": 10e-6,
             "isource": 11e-6, "driver_up": 4e-6, "driver_ceiling": 10.5e-6, "driver_gm": 75e-6,
             "driver_shift": 0.6, "cgate": 2.5e-12}
NOMINAL = {"fb": REFERENCE - AMPLIFIER["offset"], "node": 2.0, "gate": 2.6}


def amplifier_folder(folder, **change):
    values = dict(AMPLIFIER, **change)
    fb = [index * 1e-3 for index in range(1201)]
    sink = [clip(values["gm"] * (REFERENCE - f - values["offset"]), -values["isource"], values["isink"]) for f in fb]
    write_table(folder / "amp_current.txt", {"v-sweep": fb, "i(vnode)": [-value for value in sink]})

    frequency = [10 ** (3 + index / 20) for index in range(121)]
    response = [values["gain"] / (1 + 1j * f / values["pole"]) / (1 + 1j * f / values["mirror_pole"]) for f in frequency]
    write_table(folder / "amp_node.txt", {"frequency": frequency, "v(xea.eo)": response})

    node = [index * 5e-3 for index in range(661)]
    current = [values["driver_up"] - clip(values["driver_up"] + values["driver_gm"] * (NOMINAL["gate"] - n - values["driver_shift"]),
                                          0.0, values["driver_ceiling"]) for n in node]
    write_table(folder / "amp_driver.txt", {"v-sweep": node, "i(vgate)": current})

    admittance = complex(79e-6, 2 * math.pi * modelblocks.GATE_FREQUENCY * values["cgate"])
    write_table(folder / "amp_gate.txt", {"frequency": [modelblocks.GATE_FREQUENCY], "i(vgate)": [admittance]})
    return "\n".join(f"{name}_nominal = {value:.9e}" for name, value in NOMINAL.items()) + "\n"


def test_amplifier_known_answer(tmp_path):
    log = amplifier_folder(tmp_path)
    found = modelblocks.amplifier_parameters(tmp_path, log)
    assert found["gm"] == pytest.approx(80e-6, rel=1e-6)
    assert found["offset"] == pytest.approx(3e-3, rel=1e-6)
    assert found["ro"] == pytest.approx(300 / 80e-6, rel=1e-3)
    assert found["cnode"] == pytest.approx(1 / (2 * math.pi * 300e3 * 300 / 80e-6), rel=0.02)
    assert found["mirror_tau"] == pytest.approx(1 / (2 * math.pi * 6e6), rel=0.05)
    assert found["isink"] == pytest.approx(10e-6, rel=1e-6)
    assert found["isource"] == pytest.approx(11e-6, rel=1e-6)
    assert found["driver_up"] == pytest.approx(4e-6, rel=1e-6)
    assert found["driver_ceiling"] == pytest.approx(10.5e-6, rel=1e-6)
    assert found["driver_gm"] == pytest.approx(75e-6, rel=1e-3)
    assert found["driver_shift"] == pytest.approx(0.6, abs=1e-4)
    assert found["cgate"] == pytest.approx(2.5e-12, rel=1e-6)
    assert found["node_nominal"] == pytest.approx(2.0)


@pytest.mark.parametrize("sink, source", [(10e-6, 13e-6), (13e-6, 10e-6)])
def test_amplifier_limits_in_both_orders(tmp_path, sink, source):
    found = modelblocks.amplifier_parameters(tmp_path, amplifier_folder(tmp_path, isink=sink, isource=source))
    assert (found["isink"], found["isource"]) == pytest.approx((sink, source), rel=1e-6)


def test_amplifier_sign_is_checked(tmp_path):
    log = amplifier_folder(tmp_path, gm=-80e-6)
    with pytest.raises(modelblocks.BlockError, match="sign"):
        modelblocks.amplifier_parameters(tmp_path, log)


def test_amplifier_missing_table_fails(tmp_path):
    log = amplifier_folder(tmp_path)
    (tmp_path / "amp_node.txt").unlink()
    with pytest.raises(model.MeasureError, match="missing"):
        modelblocks.amplifier_parameters(tmp_path, log)


@pytest.mark.parametrize("log", ["fb_nominal = 0.597\nnode_nominal = 2.0\n",
                                 "fb_nominal = 0.597\nnode_nominal = 2.0\ngate_nominal = nan\n",
                                 "fb_nominal = 0.597\nnode_nominal = 2.0\ngate_nominal = 2.6\ngate_nominal = 2.6\n",
                                 "fb_nominal = 0.597\nnode_nominal = 2.0\ngate_nominal = 2.6x\n"])
def test_amplifier_garbled_log_fails(tmp_path, log):
    amplifier_folder(tmp_path)
    with pytest.raises(modelblocks.BlockError):
        modelblocks.amplifier_parameters(tmp_path, log)


# bias, controller, divider, pass device and limit

def test_bias_time_constant(tmp_path):
    time = [index * 10e-9 for index in range(2101)]
    current = [0.0 if t <= 1e-6 else -2e-6 * (1 - math.exp(-(t - 1e-6) / 0.4e-6)) for t in time]
    write_table(tmp_path / "bias.txt", {"time": time, "i(vbias)": current})
    found = modelblocks.bias_parameters(tmp_path)
    assert found["bias_tau"] == pytest.approx(0.4e-6, rel=0.01)
    assert found["bias_current"] == pytest.approx(2e-6, rel=1e-6)


def test_bias_without_current_fails(tmp_path):
    time = [index * 10e-9 for index in range(100)]
    write_table(tmp_path / "bias.txt", {"time": time, "i(vbias)": [0.0] * 100})
    with pytest.raises(modelblocks.BlockError, match="no current"):
        modelblocks.bias_parameters(tmp_path)


def controller_folder(folder, ratio=0.4, load_term=0.04, offset=0.3e-3):
    def vrefp(fb, current):
        return (REFERENCE - ratio * fb + load_term * current + offset) / (1 - ratio)
    fb = [REFERENCE - 0.02 + index * 1e-3 for index in range(41)]
    write_table(folder / "ctl_error.txt", {"v-sweep": fb, "v(vrefp)": [vrefp(f, 1e-3) for f in fb],
                                           "v(vref0)": [REFERENCE] * 41, "v(fbforced)": fb})
    current = [0.1e-3 + index * 0.1e-3 for index in range(100)]
    write_table(folder / "ctl_load.txt", {"v-sweep": current, "v(vrefp)": [vrefp(REFERENCE, i) for i in current],
                                          "v(vref0)": [REFERENCE] * 100, "i(vout)": current})


def test_controller_known_answer(tmp_path):
    controller_folder(tmp_path)
    found = modelblocks.controller_parameters(tmp_path)
    assert found["arc_ratio"] == pytest.approx(0.4, rel=1e-6)
    assert found["load_term"] == pytest.approx(0.04, rel=1e-6)
    assert found["ctl_offset"] == pytest.approx(0.3e-3, rel=1e-6)


def test_controller_load_term_sign(tmp_path):
    controller_folder(tmp_path, load_term=-0.04)
    assert modelblocks.controller_parameters(tmp_path)["load_term"] == pytest.approx(-0.04, rel=1e-6)


def divider_log(ratios):
    return "".join(f"fb_{code} = {ratio * 1.2:.9e}\ncurrent_{code} = 5e-6\n" for code, ratio in enumerate(ratios))


def test_divider_known_answer():
    ratios = [0.6 / (1.1625 + 0.005 * code) for code in range(16)]
    found, resistance = modelblocks.divider_parameters(divider_log(ratios))
    assert found == pytest.approx(ratios, rel=1e-8)
    assert resistance == pytest.approx(240e3, rel=1e-9)


def test_divider_wrong_direction_fails():
    ratios = [0.6 / (1.2375 - 0.005 * code) for code in range(16)]
    with pytest.raises(modelblocks.BlockError, match="does not fall"):
        modelblocks.divider_parameters(divider_log(ratios))


def test_divider_missing_code_fails():
    ratios = [0.6 / (1.1625 + 0.005 * code) for code in range(16)]
    with pytest.raises(modelblocks.BlockError, match="fb_15"):
        modelblocks.divider_parameters(divider_log(ratios[:15]))


def pass_folder(folder, supply=3.3, falling=False):
    gate = [index * modelblocks.GATE_STEP for index in range(round(supply / modelblocks.GATE_STEP) + 1)]
    for output in modelblocks.PASS_OUTPUTS:
        current = [0.01 * max(supply - g - 0.6, 0.0) ** 2 * (1 + 0.05 * (supply - output)) for g in gate]
        if falling:
            current[10] = current[12]
        write_table(folder / f"pass_{modelblocks._label(output)}.txt", {"v-sweep": gate, "i(vout)": current})


def test_pass_table(tmp_path):
    pass_folder(tmp_path)
    grid, table = modelblocks.pass_parameters(tmp_path, 3.3)
    assert grid["pass_points"] == 331 and grid["pass_outputs"] == 3
    # row: source-gate voltage in steps; column: output in steps
    assert table[160][2] == pytest.approx(0.01 * 1.0 ** 2 * (1 + 0.05 * 2.1), rel=1e-6)
    assert table[160][0] > table[160][2]
    assert table[50][1] == 0.0


def test_pass_table_must_rise(tmp_path):
    pass_folder(tmp_path, falling=True)
    with pytest.raises(modelblocks.BlockError, match="falls"):
        modelblocks.pass_parameters(tmp_path, 3.3)


def test_limit_table(tmp_path):
    for output in modelblocks.LIMIT_OUTPUTS:
        gate = [3.3 - index * 5e-3 for index in range(661)]
        current = [0.02 * max(3.3 - g - 0.6, 0.0) ** 2 for g in gate]
        onset = 20e-3 + 10e-3 * output
        lift = [4e-6 + 4e-4 * max(i - onset, 0.0) for i in current]
        write_table(tmp_path / f"amp_limit_{modelblocks._label(output)}.txt", {"v-sweep": gate, "i(vgate)": lift,
                                                                               "i(vout)": current})
    grid, table = modelblocks.limit_parameters(tmp_path, 4e-6)
    assert grid["limit_points"] == 81 and grid["limit_outputs"] == 5
    assert table[30][0] == pytest.approx(4e-4 * 10e-3, rel=1e-3)
    assert table[30][4] == pytest.approx(0.0, abs=1e-12)
    assert table[50][4] == pytest.approx(4e-4 * 18e-3, rel=1e-3)


def test_limit_short_sweep_fails(tmp_path):
    for output in modelblocks.LIMIT_OUTPUTS:
        gate = [3.3 - index * 5e-3 for index in range(200)]
        current = [0.02 * max(3.3 - g - 0.6, 0.0) ** 2 for g in gate]
        write_table(tmp_path / f"amp_limit_{modelblocks._label(output)}.txt",
                    {"v-sweep": gate, "i(vgate)": [4e-6] * 200, "i(vout)": current})
    with pytest.raises(modelblocks.BlockError, match="reaches only"):
        modelblocks.limit_parameters(tmp_path, 4e-6)


# comparison

@pytest.mark.parametrize("model_value, transistor_value", [(4.2, 4.5), (4.8, 4.5)])
def test_error_in_both_directions(model_value, transistor_value):
    assert model.error_pct(model_value, transistor_value) == pytest.approx(100 * 0.3 / 4.5)


def test_error_needs_a_transistor_figure():
    with pytest.raises(model.ModelError):
        model.error_pct(4.2, 0.0)


def step_trace(path, dips):
    """The load list of the bench, with the output dipping by dips[case] volts on each rising edge."""
    time = [index * 20e-9 for index in range(round(model.LOAD[-1][0] / 20e-9))]
    load = [modelblocks.interpolate([t for t, _ in model.LOAD], [i for _, i in model.LOAD], t) for t in time]
    vout = []
    for t, current in zip(time, load):
        value = 1.2 - 0.15 * current
        for rise, dip in ((50e-6, dips[0]), (200e-6, dips[1])):
            if rise <= t:
                value -= dip * math.exp(-(t - rise) / 1e-6) * min((t - rise) / 0.2e-6, 1.0)
        vout.append(value)
    write_table(path, {"time": time, "v(vout)": vout, "i(vload)": load})


def test_cases_are_not_swapped(tmp_path):
    step_trace(tmp_path / "trace.txt", (4e-3, 2e-3))
    figures = model.responses(tmp_path / "trace.txt")
    assert figures["undershoot_mv"] == pytest.approx(4 * math.exp(-0.2) + 0.15 * 9.9, rel=0.02)
    assert figures["undershoot_1ma_mv"] == pytest.approx(2 * math.exp(-0.2) + 0.15 * 9.0, rel=0.02)


def test_trace_without_load_fails(tmp_path):
    write_table(tmp_path / "trace.txt", {"time": [0.0, 1e-6], "v(vout)": [1.2, 1.2]})
    with pytest.raises(model.MeasureError, match="no column"):
        model.responses(tmp_path / "trace.txt")


# the model itself

def params_text(tmp_path):
    """A small parameter set: square-law pass device, no limit, code-independent ratio 0.5."""
    values = {"cout": 1e-6, "esr": 0.3, "pass_gate_step": 0.1, "pass_output_step": 1.2, "pass_points": 34,
              "pass_outputs": 2, "gm": 80e-6, "ro": 4e6, "cnode": 120e-15, "mirror_tau": 30e-9, "offset": 3e-3,
              "node_zero": 1.3, "isink": 10e-6, "isource": 11e-6, "driver_up": 4e-6, "driver_ceiling": 10.5e-6,
              "driver_gm": 75e-6, "driver_shift": 0.6, "cgate": 2.5e-12, "limit_current_step": 1e-3,
              "limit_output_step": 1.2, "limit_points": 81, "limit_outputs": 2, "bias_tau": 0.5e-6,
              "arc_ratio": 0.4, "load_term": 0.04, "ctl_offset": 0.3e-3, "divider_res": 240e3}
    tables = {"pass_current": [[0.02 * max(0.1 * row - 0.6, 0.0) ** 2] * 2 for row in range(34)],
              "limit_lift": [[0.0, 0.0] for _ in range(81)], "divider_ratio": [[0.5] for _ in range(16)]}
    return values, tables


def expected_output(values, tables, vdd, load):
    """The model's steady state, solved from its equations by bisection on the output."""
    def pass_current(source_gate):
        x = source_gate / values["pass_gate_step"]
        row = min(int(x), values["pass_points"] - 2)
        low, high = tables["pass_current"][row][0], tables["pass_current"][row + 1][0]
        return low + (high - low) * (x - row)

    def mismatch(vout):
        current = load + vout / values["divider_res"]
        fb = 0.5 * vout
        vrefp = (0.6 - values["arc_ratio"] * fb + values["load_term"] * current + values["ctl_offset"]) / (1 - values["arc_ratio"])
        node = vdd - values["node_zero"] - values["ro"] * values["gm"] * (vrefp - fb - values["offset"])
        return pass_current(vdd - node - values["driver_shift"]) - current

    low, high = 1.0, 1.4
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if mismatch(middle) > 0 else (low, middle)
    return (low + high) / 2


@pytest.fixture(scope="module")
def model_build(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), str(model.MODEL), str(model.STEP_BENCH)],
                   check=True)
    return folder


def run_model(folder, params, load):
    Path(folder / "load.txt").write_text("".join(f"{t:.9g} {i:.9g}\n" for t, i in load))
    return subprocess.run(["vvp", "-n", "model.vvp", f"+model_params={params}", "+load=load.txt", "+trace=trace.txt",
                           "+vdd=3.3", "+settle=300e-6", "+trim=8"], cwd=folder, capture_output=True, text=True)


def test_model_steady_state_and_step(model_build):
    values, tables = params_text(model_build)
    modelblocks.write_parameters(model_build / "params.txt", values, tables, "test parameters")
    done = run_model(model_build, "params.txt", [(0.0, 1e-3), (100e-6, 1e-3), (100.1e-6, 10e-3), (200e-6, 10e-3)])
    assert done.returncode == 0, done.stdout + done.stderr
    trace = modelblocks.read_table(model_build / "trace.txt")
    time, vout = trace["time"], trace["v(vout)"]
    light = vout[time.index(min(time, key=lambda t: abs(t - 99e-6)))]
    heavy = vout[-1]
    assert light == pytest.approx(expected_output(values, tables, 3.3, 1e-3), abs=0.1e-3)
    assert heavy == pytest.approx(expected_output(values, tables, 3.3, 10e-3), abs=0.1e-3)
    # the dip holds at least the ESR's share of the step and recovers upward
    dip = light - min(vout)
    assert 0.3 * 9e-3 * 0.9 < dip < 40e-3
    assert min(vout) < heavy


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown"])
def test_model_refuses_bad_parameters(model_build, edit):
    values, tables = params_text(model_build)
    modelblocks.write_parameters(model_build / "good.txt", values, tables, "test parameters")
    lines = (model_build / "good.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("gm "))
    if edit == "drop":
        del lines[index]
    elif edit == "garble":
        lines[index] = "gm eighty"
    else:
        lines[index] = "gain 80e-6"
    (model_build / "bad.txt").write_text("\n".join(lines) + "\n")
    done = run_model(model_build, "bad.txt", [(0.0, 1e-3), (10e-6, 1e-3)])
    assert done.returncode != 0
    assert "paurex_model" in done.stdout + done.stderr


def test_model_missing_file_fails(model_build):
    done = run_model(model_build, "absent.txt", [(0.0, 1e-3), (10e-6, 1e-3)])
    assert done.returncode != 0
