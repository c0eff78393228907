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
    complex_columns = {name: any(isinstance(value, complex) for value in values) for name, values in columns.items()}
    for name in columns:
        names += [name, name] if complex_columns[name] else [name]
    for index in range(len(next(iter(columns.values())))):
        row = []
        for name, values in columns.items():
            value = values[index]
            row += [value.real, value.imag] if complex_columns[name] else [value]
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


# load-tracking zero

ZERO = {"slope": 1.5, "threshold": 24e-3, "capacitance": 7.35e-12, "supply": 3.3}


def zero_forward(source_gate, slope=ZERO["slope"]):
    """Forward current of a long PMOS with its source at its bulk, EKV form."""
    return 2e-7 * math.log(1 + math.exp((source_gate - 0.7) / (2 * slope * 0.026))) ** 2


def zero_forward_slope(source_gate, slope=ZERO["slope"]):
    u = (source_gate - 0.7) / (2 * slope * 0.026)
    return 2e-7 * 2 * math.log(1 + math.exp(u)) / (1 + math.exp(-u)) / (2 * slope * 0.026)


def zero_pass_current(source_gate):
    return 0.02 * max(source_gate - 0.4, 0.0) ** 2


def zero_folder(folder, conductance_scale=1.0, switch_threshold=ZERO["threshold"], slope=ZERO["slope"]):
    supply = ZERO["supply"]
    gate = [index * modelblocks.GATE_STEP for index in range(round(supply / modelblocks.GATE_STEP) + 1)]
    source_gate = [supply - g for g in gate]
    current = [zero_pass_current(x) for x in source_gate]

    def branch(x, plate):
        return zero_forward(x, slope) - zero_forward(x - slope * (supply - plate), slope)

    sweeps = {"zero_saturated": 0.0, "zero_below": supply - modelblocks.ZERO_SPAN,
              "zero_above": supply + modelblocks.ZERO_SPAN}
    for name, plate in sweeps.items():
        write_table(folder / f"{name}.txt", {"v-sweep": gate, "i(vzero)": [branch(x, plate) for x in source_gate],
                                            "i(vout)": current})
    passed = [1 / (1 + (i / switch_threshold) ** 20) for i in current]
    write_table(folder / "zero_switched.txt", {"v-sweep": gate, "i(vzero)": [branch(x, 0.0) * p for x, p in
                                                                             zip(source_gate, passed)],
                                               "i(vout)": current})

    log = ""
    omega = 2 * math.pi * modelblocks.ZERO_FREQUENCY
    for name, load in modelblocks.ZERO_LOADS.items():
        x = 0.4 + math.sqrt(load / 0.02)
        log += f"gate_{name} = {supply - x:.9e}\n"
        conductance = conductance_scale * slope * zero_forward_slope(x, slope)
        write_table(folder / f"zero_ac_{name}.txt", {
            "frequency": [modelblocks.ZERO_FREQUENCY],
            "i(vzero)": [-complex(conductance, omega * (ZERO["capacitance"] + 2e-15))],
            "i(vnode)": [complex(0.0, omega * ZERO["capacitance"])]})
    return log


def test_zero_known_answer(tmp_path):
    log = zero_folder(tmp_path)
    found, table = modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])
    assert found["zero_slope"] == pytest.approx(1.5, rel=0.01)
    assert found["zero_threshold"] == pytest.approx(24e-3, rel=0.02)
    assert found["zero_capacitance"] == pytest.approx(7.35e-12, rel=1e-6)
    assert found["zero_plate"] == pytest.approx(2e-15, rel=1e-3)
    assert found["zero_points"] == 331 and found["zero_gate_step"] == modelblocks.GATE_STEP
    # row: source-gate voltage in steps
    assert table[100] == pytest.approx(zero_forward(1.0), rel=1e-6)
    assert table[0] == pytest.approx(zero_forward(0.0), rel=1e-6)
    for name, load in modelblocks.ZERO_LOADS.items():
        x = 0.4 + math.sqrt(load / 0.02)
        assert found[f"zero_conductance_{name}"] == pytest.approx(1.5 * zero_forward_slope(x), rel=0.02)


def test_zero_slope_follows_the_device(tmp_path):
    found, _ = modelblocks.zero_parameters(tmp_path, zero_folder(tmp_path, slope=1.25), ZERO["supply"])
    assert found["zero_slope"] == pytest.approx(1.25, rel=0.01)


def test_zero_table_read_back():
    # an exponential is read back exactly between the points, and so is its conductance
    table = [1e-12 * math.exp(index * modelblocks.GATE_STEP / 0.039) for index in range(200)]
    for source_gate in (0.123, 0.5, 1.0049):
        forward = 1e-12 * math.exp(source_gate / 0.039)
        assert modelblocks.zero_forward(table, source_gate) == pytest.approx(forward, rel=1e-9)
        assert modelblocks.zero_conductance(table, 1.5, source_gate) == pytest.approx(1.5 * forward / 0.039, rel=1e-9)


def test_zero_conductance_against_ac(tmp_path):
    log = zero_folder(tmp_path, conductance_scale=2.0)
    with pytest.raises(modelblocks.BlockError, match="by AC"):
        modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])


def test_zero_swapped_sweeps_fail(tmp_path):
    log = zero_folder(tmp_path)
    below, above = (tmp_path / "zero_below.txt").read_text(), (tmp_path / "zero_above.txt").read_text()
    (tmp_path / "zero_below.txt").write_text(above)
    (tmp_path / "zero_above.txt").write_text(below)
    with pytest.raises(modelblocks.BlockError, match="slope factor"):
        modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])


@pytest.mark.parametrize("threshold, message", [(1.0, "never opens"), (5e-3, "at the heavy load")])
def test_zero_switch_must_open_above_the_load_range(tmp_path, threshold, message):
    log = zero_folder(tmp_path, switch_threshold=threshold)
    with pytest.raises(modelblocks.BlockError, match=message):
        modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])


def test_zero_missing_sweep_fails(tmp_path):
    log = zero_folder(tmp_path)
    (tmp_path / "zero_switched.txt").unlink()
    with pytest.raises(model.MeasureError, match="missing"):
        modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])


def test_zero_garbled_log_fails(tmp_path):
    log = zero_folder(tmp_path).replace("gate_1ma", "gate_1mA")
    with pytest.raises(modelblocks.BlockError, match="gate_1ma"):
        modelblocks.zero_parameters(tmp_path, log, ZERO["supply"])


# push-pull driver

PUSHPULL = {"offset": 3e-3, "trip_down": 5e-3, "trip_up": -4.8e-3, "down_load": 0.12, "up_load": 0.14,
            "down_rate": 1.9e8, "down_knee": 0.25, "up_rate": 1.2e8, "up_knee": 0.15, "down": 156e-6, "up": 169e-6,
            "supply": 3.3, "gate_1ma": 2.6}


def pushpull_pass(source_gate):
    return 0.02 * max(source_gate - 0.4, 0.0) ** 2


def pushpull_permit(current, output):
    """The share that permit passes, falling from 1 to 0 about 23 mA at 0 V and 33 mA at 1.2 V."""
    threshold = 23e-3 + 10e-3 * output / 1.2
    return 1 / (1 + math.exp((current - threshold) / 0.5e-3))


def pushpull_swing(start_level, overdrive, rate, knee, duration, step=5e-9):
    """The driver's current share along a hold, as the model integrates it."""
    level, shares = start_level, []
    for _ in range(round(duration / step)):
        level = clip(level + step * rate * overdrive, 0.0, 1.0)
        shares.append(clip((level - knee) / (1 - knee), 0.0, 1.0) ** 2)
    return shares, level


def pushpull_folder(folder, return_rate=1.0, **change):
    """Block runs of a driver whose nodes come back at return_rate times the rate at which they swing out."""
    values = dict(PUSHPULL, **change)
    supply, offset = values["supply"], values["offset"]

    def fb_trip(side, load):
        return REFERENCE - offset - values[f"trip_{side}"] - values[f"{side}_load"] * load

    def driver(fb, load):
        # a linear edge 0.2 mV wide at each trip, where the current passes the level that marks it
        level = modelblocks.PUSHPULL_ON
        down = clip((fb_trip("down", load) - fb) / 0.2e-3 + level / values["down"], 0.0, 1.0) * values["down"]
        up = clip((fb - fb_trip("up", load)) / 0.2e-3 + level / values["up"], 0.0, 1.0) * values["up"]
        return down - up

    fb = [REFERENCE - modelblocks.PUSHPULL_SPAN + index * modelblocks.PUSHPULL_SWEEP_STEP for index in range(801)]
    for name, load in modelblocks.ZERO_LOADS.items():
        write_table(folder / f"pushpull_trip_{name}.txt", {"v-sweep": fb, "i(vppgate)": [driver(f, load) for f in fb]})

    gate = [index * modelblocks.GATE_STEP for index in range(round(supply / modelblocks.GATE_STEP) + 1)]
    held = [2e-4 * (1 - math.exp(-g / 0.3)) for g in gate]
    write_table(folder / "pushpull_down.txt", {"v-sweep": gate, "i(vppgate)": held})
    write_table(folder / "pushpull_up.txt", {"v-sweep": gate,
                                            "i(vppgate)": [-3e-4 * (1 - math.exp(-(supply - g) / 0.3)) for g in gate]})
    for output in modelblocks.LIMIT_OUTPUTS:
        current = [pushpull_pass(supply - g) for g in gate]
        write_table(folder / f"pushpull_permit_{modelblocks._label(output)}.txt",
                    {"v-sweep": gate, "i(vppgate)": [h * pushpull_permit(i, output) for h, i in zip(held, current)],
                     "i(vout)": current})

    # swing: rest midway between the 1 mA trips, then 4 mV past each, and back
    down_fb, up_fb = fb_trip("down", 1e-3), fb_trip("up", 1e-3)
    rest = (down_fb + up_fb) / 2
    step, edge = 5e-9, modelblocks.PUSHPULL_EDGE
    time = [index * step for index in range(round(modelblocks.PUSHPULL_STOP / step) + 1)]
    fb_wave, current = [rest] * len(time), [0.0] * len(time)
    for side, (start, stop) in modelblocks.PUSHPULL_STEPS.items():
        trip, sign = (down_fb, 1) if side == "down" else (up_fb, -1)
        rate, knee = values[f"{side}_rate"], values[f"{side}_knee"]
        on, reached = pushpull_swing(0.0, 4e-3, rate, knee, stop - start, step)
        off, _ = pushpull_swing(reached, -abs(rest - trip), return_rate * rate, knee, 9e-6, step)
        first = round((start + edge / 2) / step)
        for index in range(round((start + edge) / step), round(stop / step) + 1):
            fb_wave[index] = trip - sign * 4e-3
        for index, share in enumerate(on[:round((stop - start) / step)] + off):
            current[first + index] = sign * values[side] * share
    write_table(folder / "pushpull_swing.txt", {"time": time, "v(fb)": fb_wave, "i(vppgate)": current})
    return f"gate_1ma = {values['gate_1ma']:.9e}\n"


def test_pushpull_known_answer(tmp_path):
    log = pushpull_folder(tmp_path)
    found, tables = modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])
    assert found["pushpull_trip_down"] == pytest.approx(5e-3, abs=0.02e-3)
    assert found["pushpull_trip_up"] == pytest.approx(-4.8e-3, abs=0.02e-3)
    assert found["pushpull_trip_down_load"] == pytest.approx(0.12, rel=0.02)
    assert found["pushpull_trip_up_load"] == pytest.approx(0.14, rel=0.02)
    assert found["pushpull_down_rate"] == pytest.approx(1.9e8, rel=0.03)
    assert found["pushpull_down_knee"] == pytest.approx(0.25, abs=0.02)
    assert found["pushpull_up_rate"] == pytest.approx(1.2e8, rel=0.03)
    assert found["pushpull_up_knee"] == pytest.approx(0.15, abs=0.02)
    assert found["pushpull_permit_0v0"] == pytest.approx(23e-3, abs=0.2e-3)
    assert found["pushpull_permit_1v2"] == pytest.approx(33e-3, abs=0.2e-3)
    assert found["pushpull_points"] == 331
    # tables by row of source-gate voltage, scaled to the swing's current at the 1 mA gate
    row = round((PUSHPULL["supply"] - PUSHPULL["gate_1ma"]) / modelblocks.GATE_STEP)
    assert tables["pushpull_down"][row] == pytest.approx(156e-6, rel=0.01)
    assert tables["pushpull_up"][row] == pytest.approx(169e-6, rel=0.01)
    assert tables["pushpull_up"][0] == pytest.approx(0.0, abs=1e-9)
    assert tables["pushpull_down"][100] / tables["pushpull_down"][row] == pytest.approx(
        (1 - math.exp(-2.3 / 0.3)) / (1 - math.exp(-2.6 / 0.3)), rel=1e-3)
    # permit rows of 1 mA, columns at the limit's outputs
    assert tables["pushpull_permit"][10][0] == pytest.approx(1.0, abs=1e-3)
    assert tables["pushpull_permit"][28][0] == pytest.approx(0.0, abs=1e-3)
    assert tables["pushpull_permit"][28][4] == pytest.approx(1.0, abs=1e-2)


@pytest.mark.parametrize("return_rate", [0.9, 0.85])
def test_pushpull_knee_just_below_zero_is_zero(tmp_path, return_rate):
    log = pushpull_folder(tmp_path, return_rate=return_rate, down_knee=0.0, up_knee=0.0)
    found, _ = modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])
    assert found["pushpull_down_knee"] == 0.0
    assert found["pushpull_up_knee"] == 0.0
    # between the rate of the swing out and the slower one of the return
    assert return_rate * 1.9e8 * 0.97 < found["pushpull_down_rate"] < 1.9e8 * 1.03
    assert found["pushpull_down_rate"] == pytest.approx(1.9e8 * math.sqrt(return_rate), rel=0.04)


def test_pushpull_knee_far_below_zero_fails(tmp_path):
    log = pushpull_folder(tmp_path, return_rate=0.4, down_knee=0.0, up_knee=0.0)
    with pytest.raises(modelblocks.BlockError, match="knee"):
        modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_trips_must_straddle_the_operating_point(tmp_path):
    log = pushpull_folder(tmp_path, trip_up=1e-3)
    with pytest.raises(modelblocks.BlockError, match="either side"):
        modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_driver_that_never_trips_fails(tmp_path):
    log = pushpull_folder(tmp_path)
    table = modelblocks.read_table(tmp_path / "pushpull_trip_1ma.txt")
    write_table(tmp_path / "pushpull_trip_1ma.txt", {"v-sweep": table["v-sweep"], "i(vppgate)": [0.0] * 801})
    with pytest.raises(modelblocks.BlockError, match="does not pass"):
        modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_permit_must_cut(tmp_path):
    log = pushpull_folder(tmp_path)
    table = modelblocks.read_table(tmp_path / "pushpull_down.txt")
    permit = modelblocks.read_table(tmp_path / "pushpull_permit_0v6.txt")
    write_table(tmp_path / "pushpull_permit_0v6.txt", {"v-sweep": table["v-sweep"], "i(vppgate)": table["i(vppgate)"],
                                                       "i(vout)": permit["i(vout)"]})
    with pytest.raises(modelblocks.BlockError, match="does not fall"):
        modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_missing_run_fails(tmp_path):
    log = pushpull_folder(tmp_path)
    (tmp_path / "pushpull_swing.txt").unlink()
    with pytest.raises(model.MeasureError, match="missing"):
        modelblocks.pushpull_parameters(tmp_path, log, PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_garbled_log_fails(tmp_path):
    pushpull_folder(tmp_path)
    with pytest.raises(modelblocks.BlockError, match="gate_1ma"):
        modelblocks.pushpull_parameters(tmp_path, "gate_1ma = 2.6x\n", PUSHPULL["supply"], PUSHPULL["offset"])


def test_pushpull_deck_holds_the_driver_like_the_regulator():
    for make in (modelblocks.amplifier_deck, modelblocks.zero_deck, modelblocks.controller_deck):
        assert "xpushpull vdd 0 fbgp fbgn gate ibias ilim ctl_on ctl_off pushpull" in make("* tt", "cells.spice")
    lines = modelblocks.pushpull_deck("* tt", "cells.spice").splitlines()
    assert "xpushpull vdd 0 fbgp fbgn ppgate ibias ilim ctl_on ctl_off pushpull" in lines
    assert "vppgate gate ppgate 0" in lines
    # the permit's sweeps run with permit free, after the held pull-down
    held = lines.index("wrdata pushpull_down.txt i(vppgate)")
    free = lines.index("alter rpermit = 1e12", held)
    assert all(lines.index(f"wrdata pushpull_permit_{modelblocks._label(output)}.txt i(vppgate) i(vout)") > free
               for output in modelblocks.LIMIT_OUTPUTS)


def test_node_is_read_with_the_far_plate_following():
    text = modelblocks.amplifier_deck("* tt", "cells.spice")
    lines = text.splitlines()
    node = lines.index("wrdata amp_node.txt v(xea.eo)")
    follows = max(index for index, line in enumerate(lines[:node]) if line.startswith("alter rzero"))
    assert lines[follows] == "alter rzero = 1e-3"
    assert "ezero zerofollow 0 xea.eo 0 1" in lines
    assert lines.index("alter rzero = 1e12", node) > node
    assert not any(line.startswith("wrdata amp_") for line in lines[node + 1:lines.index("alter rzero = 1e12", node)])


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
              "arc_ratio": 0.4, "load_term": 0.04, "ctl_offset": 0.3e-3, "divider_res": 240e3,
              "zero_capacitance": 7.35e-12, "zero_plate": 45e-15, "zero_slope": 1.5, "zero_gate_step": 0.01,
              "zero_points": 331, "zero_threshold": 25e-3, "pushpull_trip_down": 5e-3, "pushpull_trip_down_load": 0.12,
              "pushpull_trip_up": -5e-3, "pushpull_trip_up_load": 0.14, "pushpull_down_rate": 1.9e8,
              "pushpull_down_knee": 0.25, "pushpull_up_rate": 1.2e8, "pushpull_up_knee": 0.15,
              "pushpull_gate_step": 0.01, "pushpull_points": 331}
    tables = {"pass_current": [[0.02 * max(0.1 * row - 0.6, 0.0) ** 2] * 2 for row in range(34)],
              "limit_lift": [[0.0, 0.0] for _ in range(81)],
              "zero_current": [[1e-15 + 1e-6 * max(0.01 * row - 0.6, 0.0) ** 2] for row in range(331)],
              "pushpull_down": [[150e-6] for _ in range(331)], "pushpull_up": [[170e-6] for _ in range(331)],
              "pushpull_permit": [[1.0 if row < 25 else 0.0] * 2 for row in range(81)],
              "divider_ratio": [[0.5] for _ in range(16)]}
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


@pytest.mark.parametrize("edit", ["drop", "garble", "unknown", "drop_zero", "garble_zero", "drop_row",
                                  "negative_row", "drop_pushpull", "garble_pushpull", "drop_pushpull_row",
                                  "drop_permit_row", "swapped_trips", "knee_past_clamp"])
def test_model_refuses_bad_parameters(model_build, edit):
    values, tables = params_text(model_build)
    modelblocks.write_parameters(model_build / "good.txt", values, tables, "test parameters")
    lines = (model_build / "good.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("gm "))
    zero = next(i for i, line in enumerate(lines) if line.startswith("zero_slope "))
    row = next(i for i, line in enumerate(lines) if line.startswith("zero_current 200 "))
    if edit == "drop":
        del lines[index]
    elif edit == "garble":
        lines[index] = "gm eighty"
    elif edit == "unknown":
        lines[index] = "gain 80e-6"
    elif edit == "drop_zero":
        del lines[zero]
    elif edit == "garble_zero":
        lines[zero] = "zero_slope 1.5x"
    elif edit == "drop_row":
        del lines[row]
    elif edit == "negative_row":
        lines[row] = "zero_current 200 0 -1e-9"
    elif edit == "drop_pushpull":
        lines = [line for line in lines if not line.startswith("pushpull_up_knee ")]
    elif edit == "garble_pushpull":
        lines = [line if not line.startswith("pushpull_down_rate ") else "pushpull_down_rate 1.9e8x" for line in lines]
    elif edit == "drop_pushpull_row":
        lines = [line for line in lines if not line.startswith("pushpull_down 100 ")]
    elif edit == "drop_permit_row":
        lines = [line for line in lines if not line.startswith("pushpull_permit 40 1 ")]
    elif edit == "swapped_trips":
        lines = [line if not line.startswith("pushpull_trip_up ") else "pushpull_trip_up 5e-3" for line in lines]
    else:
        lines = [line if not line.startswith("pushpull_down_knee ") else "pushpull_down_knee 1" for line in lines]
    (model_build / "bad.txt").write_text("\n".join(lines) + "\n")
    done = run_model(model_build, "bad.txt", [(0.0, 1e-3), (10e-6, 1e-3)])
    assert done.returncode != 0
    assert "paurex_model" in done.stdout + done.stderr


def test_model_missing_file_fails(model_build):
    done = run_model(model_build, "absent.txt", [(0.0, 1e-3), (10e-6, 1e-3)])
    assert done.returncode != 0


# the model's zero against its closed form

ZERO_NODE_BENCH = """`timescale 1ns / 1ps
module zero_node;
    real vdd, vref, iload, vout, ipass;
    logic en_bias, en_amp, en_ctl;
    logic [3:0] trim;
    paurex_model dut (.vdd(vdd), .vref(vref), .iload(iload), .en_bias(en_bias), .en_amp(en_amp),
                      .en_ctl(en_ctl), .trim(trim), .vout(vout), .ipass(ipass));
    initial begin
        vdd = 3.3;
        vref = 0.6;
        iload = 1e-3;
        trim = 4'd8;
        en_bias = 1'b1;
        en_amp = 1'b1;
        en_ctl = 1'b0;
        #(SETTLE);
        $display("%.6e %.12e %.12e", 0.0, dut.node, dut.gate);
        vref = 0.6 + STEP;
        repeat (POINTS) begin
            #(INTERVAL);
            $display("%.6e %.12e %.12e", ($realtime - SETTLE) * 1e-9, dut.node, dut.gate);
        end
        $finish;
    end
endmodule
"""

CLOSED = {"ro": 4e6, "cnode": 100e-15, "capacitance": 1e-12, "conductance": 2e-6, "gm": 80e-6, "step": 0.1e-3}


def closed_form_node(time, plate=0.0):
    """Node deviation after a current step gm*step out of the node, which carries ro and cnode and, to vdd,
    the zero's capacitor in series with a fixed conductance, with plate from the far plate to ground."""
    ro, cnode, cz, g = CLOSED["ro"], CLOSED["cnode"], CLOSED["capacitance"], CLOSED["conductance"]
    current = CLOSED["gm"] * CLOSED["step"]
    # states: node n and far plate p; (cnode + cz) n' - cz p' = -n/ro - current, -cz n' + (plate + cz) p' = -g p
    determinant = (cnode + cz) * (plate + cz) - cz ** 2
    a = [[-(plate + cz) / ro / determinant, -cz * g / determinant],
         [-cz / ro / determinant, -(cnode + cz) * g / determinant]]
    trace, product = a[0][0] + a[1][1], a[0][0] * a[1][1] - a[0][1] * a[1][0]
    roots = [(trace + sign * math.sqrt(trace ** 2 - 4 * product)) / 2 for sign in (1, -1)]
    vectors = [(a[0][1], root - a[0][0]) for root in roots]
    final = (-current * ro, 0.0)
    # both states start at 0: final + k1 v1 + k2 v2 = 0
    det = vectors[0][0] * vectors[1][1] - vectors[1][0] * vectors[0][1]
    k1 = (-final[0] * vectors[1][1] + final[1] * vectors[1][0]) / det
    k2 = (-final[1] * vectors[0][0] + final[0] * vectors[0][1]) / det
    return final[0] + sum(k * vector[0] * math.exp(root * time) for k, vector, root in zip((k1, k2), vectors, roots))


@pytest.mark.parametrize("plate", [0.0, 0.5e-12])
def test_model_zero_against_closed_form(model_build, tmp_path, plate):
    values, tables = params_text(tmp_path)
    values["zero_plate"] = plate
    # the pass current does not follow the gate, so the loop is open, and xmz's forward current is linear
    # in its source-gate voltage, so its conductance is the slope factor times that slope at any gate
    values.update({"ro": CLOSED["ro"], "cnode": CLOSED["cnode"], "mirror_tau": 1e-9, "offset": 0.6,
                   "node_zero": 1.6, "gm": CLOSED["gm"], "zero_capacitance": CLOSED["capacitance"]})
    slope = values["zero_slope"]
    tables["pass_current"] = [[1e-3, 1e-3] for _ in range(34)]
    tables["zero_current"] = [[CLOSED["conductance"] / slope * (10 + 0.01 * row)] for row in range(331)]
    modelblocks.write_parameters(tmp_path / "params.txt", values, tables, "test parameters")

    settle, interval, points = 80e3, 10.0, 2000
    bench = ZERO_NODE_BENCH.replace("SETTLE", f"{settle:.1f}").replace("STEP", f"{CLOSED['step']:g}")
    bench = bench.replace("POINTS", str(points)).replace("INTERVAL", f"{interval:.1f}")
    (tmp_path / "zero_node.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "zero_node.vvp"), str(model.MODEL),
                    str(tmp_path / "zero_node.sv")], check=True)
    done = subprocess.run(["vvp", "-n", "zero_node.vvp", "+model_params=params.txt"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [[float(word) for word in line.split()] for line in done.stdout.splitlines()
            if line[:1].isdigit() or line.startswith("-")]
    assert len(rows) == points + 1

    # at rest the branch carries nothing and the node sits at vdd - node_zero
    assert rows[0][1] == pytest.approx(3.3 - 1.6, abs=1e-5)
    # gate within the table, so the law is the same everywhere
    assert all(0.5 < 3.3 - gate < 3.0 for _, _, gate in rows)
    final = -CLOSED["gm"] * CLOSED["step"] * CLOSED["ro"]
    for time, node, _ in rows[5::50]:
        assert node - rows[0][1] == pytest.approx(closed_form_node(time, plate), abs=0.01 * abs(final))
    # without the branch the node would be far further down after 1 us, and the far plate's own
    # capacitance moves the response by more than the tolerance above
    bare = final * (1 - math.exp(-1e-6 / (CLOSED["ro"] * CLOSED["cnode"])))
    assert abs(closed_form_node(1e-6, plate) - bare) > 0.1 * abs(final)
    assert abs(closed_form_node(0.1e-6, 0.5e-12) - closed_form_node(0.1e-6)) > 0.03 * abs(final)


def test_far_plate_capacitance_leaves_the_wake_alone(model_build, tmp_path):
    # the node rests on its lower rail through the wake-up ramp; the far plate's capacitance must not
    # keep taking a share of a current that no longer moves the node
    peaks = []
    for plate in (0.0, 50e-15):
        values, tables = params_text(tmp_path)
        values["zero_plate"] = plate
        modelblocks.write_parameters(model_build / f"plate_{len(peaks)}.txt", values, tables, "test parameters")
        done = run_model(model_build, f"plate_{len(peaks)}.txt", [(0.0, 1e-3), (100e-6, 1e-3)])
        assert done.returncode == 0, done.stdout + done.stderr
        peaks.append(modelblocks.read_table(model_build / "trace.txt")["v(vout)"][0])
    assert peaks[0] > 1.19
    assert peaks[1] == pytest.approx(peaks[0], abs=0.1e-3)


# the model's push-pull driver against its equations

PUSHPULL_BENCH = """`timescale 1ns / 1ps
module pushpull_drive;
    real vdd, vref, iload, vout, ipass, crossed;
    logic en_bias, en_amp, en_ctl;
    logic [3:0] trim;
    paurex_model dut (.vdd(vdd), .vref(vref), .iload(iload), .en_bias(en_bias), .en_amp(en_amp),
                      .en_ctl(en_ctl), .trim(trim), .vout(vout), .ipass(ipass));
    initial begin
        vdd = 3.3;
        vref = 0.0;
        iload = LOAD;
        trim = 4'd8;
        en_bias = 1'b1;
        en_amp = 1'b1;
        en_ctl = ENABLE;
        crossed = -1.0;
        #2000;
        vref = ERROR;
        while (crossed < 0.0 && $realtime < 2000 + DURATION) begin
            #1;
            if (dut.pulldown_current + dut.pullup_current >= 0.5 * HALF)
                crossed = $realtime - 2000;
        end
        #(DURATION);
        $display("%.9e %.9e %.9e %.9e %.9e %.9e", dut.error, dut.pulldown_current, dut.pullup_current,
                 dut.pulldown_node, dut.pullup_node, crossed * 1e-9);
        $finish;
    end
endmodule
"""


def pushpull_drive(folder, error, load=1e-3, enable=True, duration=20e3):
    """The model with its loop open: the pass current is held at the load, so the output stays at 0 V and
    the error is the reference. Returns the error, the pull-down and pull-up currents, the two nodes and
    the time that the current took to reach half of the table's."""
    values, tables = params_text(folder)
    values.update({"offset": 0.0, "arc_ratio": 0.0, "load_term": 0.0, "ctl_offset": 0.0})
    tables["pass_current"] = [[load, load] for _ in range(34)]
    modelblocks.write_parameters(folder / "params.txt", values, tables, "test parameters")
    half = 150e-6 if error > 0 else 170e-6
    bench = PUSHPULL_BENCH.replace("LOAD", f"{load:g}").replace("ENABLE", "1'b1" if enable else "1'b0")
    bench = bench.replace("ERROR", f"{error:g}").replace("DURATION", f"{duration:.1f}").replace("HALF", f"{half:g}")
    (folder / "pushpull_drive.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "pushpull_drive.vvp"), str(model.MODEL),
                    str(folder / "pushpull_drive.sv")], check=True)
    done = subprocess.run(["vvp", "-n", "pushpull_drive.vvp", "+model_params=params.txt"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit() or line.startswith("-")]
    assert len(rows) == 1
    return [float(word) for word in rows[0]]


def test_pushpull_pulls_down_past_its_trip(model_build, tmp_path):
    error, down, up, node, _, crossed = pushpull_drive(tmp_path, 6e-3)
    assert error == pytest.approx(6e-3, rel=1e-9)
    assert (down, up, node) == (pytest.approx(150e-6, rel=1e-9), 0.0, 1.0)
    # from its rail to half the current: knee + (1 - knee) / sqrt(2) at the rate times the overdrive
    overdrive = 6e-3 - 5e-3 - 0.12 * 1e-3
    expected = (0.25 + 0.75 * math.sqrt(0.5)) / (1.9e8 * overdrive)
    assert crossed == pytest.approx(expected, rel=0.01)


def test_pushpull_pulls_up_past_its_trip(model_build, tmp_path):
    _, down, up, _, node, crossed = pushpull_drive(tmp_path, -6e-3)
    assert (down, up, node) == (0.0, pytest.approx(170e-6, rel=1e-9), 1.0)
    overdrive = 6e-3 - 5e-3 + 0.14 * 1e-3
    assert crossed == pytest.approx((0.15 + 0.85 * math.sqrt(0.5)) / (1.2e8 * overdrive), rel=0.01)


@pytest.mark.parametrize("error", [5.05e-3, -4.8e-3])
def test_pushpull_rests_inside_its_trips(model_build, tmp_path, error):
    # both just inside the trips, which the pass current of 1 mA moves up by 0.12 and 0.14 mV
    _, down, up, down_node, up_node, _ = pushpull_drive(tmp_path, error)
    assert (down, up, down_node, up_node) == (0.0, 0.0, 0.0, 0.0)


def test_pushpull_permit_cuts_the_pull_down(model_build, tmp_path):
    _, down, _, node, _, _ = pushpull_drive(tmp_path, 20e-3, load=30e-3)
    assert node == 1.0
    assert down == 0.0


def test_pushpull_is_off_with_the_controller(model_build, tmp_path):
    _, down, up, down_node, up_node, _ = pushpull_drive(tmp_path, 20e-3, enable=False, duration=5e3)
    assert (down, up, down_node, up_node) == (0.0, 0.0, 0.0, 0.0)
