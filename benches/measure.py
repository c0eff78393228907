"""Figures of the Paurex benches, computed from the tables that the decks write with wrdata."""

import bisect
import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames. A complex vector is one complex column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names, rows = lines[0], lines[1:]
    try:
        data = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if any(len(row) != len(names) for row in data):
        raise MeasureError(f"{path}: ragged rows")
    columns, index = {}, 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in data]
            index += 2
        else:
            columns[name] = [row[index] for row in data]
            index += 1
    columns[names[0]] = [row[0] for row in data]
    for value in (value for column in columns.values() for value in column):
        if not cmath.isfinite(value):
            raise MeasureError(f"{path}: a value is not finite")
    return columns


def tian_loop_gain(driver, load, probe_current):
    """Loop gain from the two injections of Tian's method at one break point.

    driver and load are the node voltages on each side of the series probe in the voltage run;
    probe_current is the current through the probe, driver to load, in the current run with the
    current injected on the load side."""
    gains = []
    for vx, vy, current in zip(driver, load, probe_current):
        voltage_ratio = -vx / vy
        current_ratio = -current / (current + 1)
        gains.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return gains


def _unwrapped_phase(values):
    phases, last = [], None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    return phases


def _cross(x0, x1, y0, y1, level):
    return x0 + (x1 - x0) * (level - y0) / (y1 - y0)


def margins(frequency, gain):
    """(phase margin in degrees, crossover in Hz, gain margin in dB or inf) of a loop gain that starts above 0 dB."""
    if len(frequency) != len(gain) or len(gain) < 2:
        raise MeasureError("loop gain: too few points")
    magnitude = [20 * math.log10(abs(value)) for value in gain]
    phase = _unwrapped_phase(gain)
    if magnitude[0] <= 0:
        raise MeasureError("loop gain: below 0 dB at the first frequency")
    if abs(phase[0]) > 90:
        raise MeasureError("loop gain: the low-frequency phase is not that of negative feedback")
    found = None
    for index in range(1, len(gain)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            found = index
            break
    if found is None:
        raise MeasureError("loop gain: no 0 dB crossing")
    logf = [math.log10(f) for f in frequency[found - 1:found + 1]]
    at = _cross(*logf, magnitude[found - 1], magnitude[found], 0)
    crossover = 10 ** at
    phase_at = phase[found - 1] + (phase[found] - phase[found - 1]) * (at - logf[0]) / (logf[1] - logf[0])
    margin_db = math.inf
    for index in range(1, len(gain)):
        if phase[index - 1] > -180 >= phase[index]:
            db = magnitude[index - 1] + (magnitude[index] - magnitude[index - 1]) * (-180 - phase[index - 1]) / (phase[index] - phase[index - 1])
            margin_db = -db
            break
    return 180 + phase_at, crossover, margin_db


def loop_margins(folder, name):
    """Margins of one load's loop from the two Tian runs written as NAME_v.txt and NAME_i.txt."""
    voltage = read_table(folder / f"{name}_v.txt")
    current = read_table(folder / f"{name}_i.txt")
    if voltage["frequency"] != current["frequency"]:
        raise MeasureError(f"{name}: the two runs have different frequencies")
    gain = tian_loop_gain(voltage["v(driver)"], voltage["v(load)"], current["i(vprobe)"])
    pm, crossover, gm = margins(voltage["frequency"], gain)
    return {f"pm_{name}_deg": pm, f"crossover_{name}_khz": crossover / 1e3, f"gain_margin_{name}_db": gm,
            f"dc_gain_{name}_db": 20 * math.log10(abs(gain[0]))}


def pushpull_drive(folder, name):
    """Larger of the push-pull driver's pull-down gate voltage and pull-up source-gate voltage at one load's operating point."""
    table = read_table(folder / f"drive_{name}.txt")
    for column in ("dn", "up", "supply"):
        if column not in table:
            raise MeasureError(f"drive_{name}.txt: no column {column}")
    return max(table["dn"][0], table["supply"][0] - table["up"][0])


def loop(folder):
    return {**loop_margins(folder, "light"), **loop_margins(folder, "heavy"), **drive(folder)}


def drive(folder):
    return {"pushpull_drive_v": max(pushpull_drive(folder, "light"), pushpull_drive(folder, "heavy"))}


def loopterm(folder):
    return loop_margins(folder, "heavy")


def _crossing(time, values, level, rising=True, start=0.0):
    """First time at or after start at which values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return _cross(time[index - 1], time[index], before, after, level)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g} s")


def _window(time, values, start, stop):
    chosen = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not chosen:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return chosen


def _mean(time, values, start, stop):
    """Time average over a window, by the trapezoidal rule."""
    pairs = [(moment, value) for moment, value in zip(time, values) if start <= moment <= stop]
    if len(pairs) < 2:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])


def _step_edges(time, load):
    """Times of the rising and falling edges of a light-heavy-light load."""
    low, high = min(load), max(load)
    if high - low <= 0:
        raise MeasureError("the load does not step")
    threshold = low + 1e-3 * (high - low)
    rise = _crossing(time, load, threshold, rising=True)
    top = _crossing(time, load, high - 1e-3 * (high - low), rising=True, start=rise)
    fall = _crossing(time, load, high - 1e-3 * (high - low), rising=False, start=top)
    if not time[0] < rise < fall < time[-1]:
        raise MeasureError("the step edges are not inside the run")
    return rise, fall


def step_response(time, vout, load, settle_band=0.01):
    """Undershoot and overshoot in mV and settling in us of a light-heavy-light load step."""
    rise, fall = _step_edges(time, load)
    light = _mean(time, vout, rise - 0.1 * (rise - time[0]), rise)
    before = _window(time, vout, rise - 0.1 * (rise - time[0]), rise)
    if max(before) - min(before) > 0.25 * settle_band * abs(light):
        raise MeasureError("the output has not settled before the load rises")
    heavy = _mean(time, vout, fall - 0.1 * (fall - rise), fall)
    undershoot = light - min(_window(time, vout, rise, fall))
    overshoot = max(_window(time, vout, fall, time[-1])) - heavy
    outside = [moment for moment, value in zip(time, vout) if rise <= moment <= fall and abs(value - heavy) > settle_band * heavy]
    settle = (outside[-1] - rise) if outside else 0.0
    if outside and outside[-1] > fall - 0.1 * (fall - rise):
        raise MeasureError("the output has not settled before the load falls")
    return 1e3 * undershoot, 1e3 * overshoot, 1e6 * settle


def settling_time(time, vout, load, band=1e-3):
    """Time in us from the load's rising edge until the output stays within band volts of its heavy-load value."""
    rise, fall = _step_edges(time, load)
    final_window = fall - 0.1 * (fall - rise)
    heavy = _mean(time, vout, final_window, fall)
    last = None
    for index, moment in enumerate(time):
        if rise <= moment <= fall and abs(vout[index] - heavy) > band:
            last = index
    if last is None:
        return 0.0
    drift = _window(time, vout, final_window, fall)
    if time[last] >= final_window or abs(drift[-1] - drift[0]) > 0.25 * band:
        raise MeasureError(f"the output has not settled within {1e3 * band:g} mV before the load falls")

    # the band edge between the last sample outside and the first one inside
    outside, inside = abs(vout[last] - heavy), abs(vout[last + 1] - heavy)
    settled = _cross(time[last], time[last + 1], outside, inside, band)
    return 1e6 * (settled - rise)


def step_table(path):
    """Time, output and load columns of a step run."""
    table = read_table(path)
    for name in ("time", "v(vout)", "i(vload)"):
        if name not in table:
            raise MeasureError(f"{Path(path).name}: no column {name}")
    return table["time"], table["v(vout)"], table["i(vload)"]


def step(folder):
    time, vout, load = step_table(folder / "step.txt")
    undershoot, overshoot, settle = step_response(time, vout, load)
    return {"undershoot_mv": undershoot, "overshoot_mv": overshoot, "settle_us": settle,
            "settle_1mv_us": settling_time(time, vout, load)}


def stepctl(folder):
    figures = {}
    for state in ("on", "off"):
        undershoot, overshoot, _ = step_response(*step_table(folder / f"step_{state}.txt"))
        figures[f"undershoot_{state}_mv"] = undershoot
        figures[f"overshoot_{state}_mv"] = overshoot
    return figures


def arc_ratio(vrefp, vref, fb, span=0.005):
    """d(vrefp - vref)/d(vrefp - fb), fitted over the points where |vrefp - fb| < span."""
    points = [(p - f, p - r) for p, r, f in zip(vrefp, vref, fb) if abs(p - f) < span]
    if len(points) < 3:
        raise MeasureError("fewer than three points near balance")
    if not min(x for x, _ in points) < 0 < max(x for x, _ in points):
        raise MeasureError("the sweep does not pass through balance")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    ratio = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if ratio <= 0:
        raise MeasureError(f"the ratio is {ratio:.3g}: the reference moves against the error, so the controller's sign is wrong")
    return ratio


def arc(folder):
    table = read_table(folder / "arc.txt")
    return {"arc_ratio": arc_ratio(table["v(vrefp)"], table["v(vref0)"], table["v(fbforced)"])}


def slope(x, y):
    """Slope between the end points."""
    if len(x) < 2 or x[-1] == x[0]:
        raise MeasureError("a slope needs two distinct end points")
    return (y[-1] - y[0]) / (x[-1] - x[0])


def loadreg(folder):
    load = read_table(folder / "load.txt")
    line = read_table(folder / "line.txt")
    error = [p - f for p, f in zip(load["v(xdut.vrefp)"], load["v(xdut.fb)"])]
    gain = abs(slope(error, load["v(xdut.gate)"]))
    return {"load_reg_mv_per_ma": -slope(load["i-sweep"], load["v(vout)"]),
            "line_reg_mv_per_v": 1e3 * slope(line["v-sweep"], line["v(vout)"]),
            "ea_gain_db": 20 * math.log10(gain)}


def headroom(table):
    """Least |vds| - |vdsat| in mV over the devices of one operating point."""
    devices = [name[4:] for name in table if name.startswith("vds_")]
    if not devices or any(f"vdss_{device}" not in table for device in devices):
        raise MeasureError("the operating point lists no devices, or a device lacks its vdsat")
    margins = {device: abs(table[f"vds_{device}"][0]) - abs(table[f"vdss_{device}"][0]) for device in devices}
    worst = min(margins, key=margins.get)
    return 1e3 * margins[worst], worst


def limit_onset(load, vout, reference=1e-3, drop=0.01):
    """Load current at which the output has fallen by drop below its value at the reference load.

    The points are in the order of a sweep of rising load conductance, so the current rises up
    to the reference and may fall back near the onset, where the limit holds it."""
    if len(load) != len(vout) or len(load) < 3:
        raise MeasureError("the sweep has too few points")
    if not load[0] < reference:
        raise MeasureError(f"the sweep starts above {reference:g} A")
    level = None
    for index in range(1, len(load)):
        if level is None:
            if load[index] <= load[index - 1]:
                raise MeasureError("the load current does not rise up to the reference")
            if load[index] >= reference:
                share = (reference - load[index - 1]) / (load[index] - load[index - 1])
                level = (1 - drop) * (vout[index - 1] + share * (vout[index] - vout[index - 1]))
            continue
        if vout[index] < level:
            return _cross(load[index - 1], load[index], vout[index - 1], vout[index], level)
    raise MeasureError(f"the output never fell {100 * drop:g}% below its value at {reference:g} A within the sweep")


def dropout_point(supply, vout, reference=2.7, band=0.01):
    """Supply in V at which the output, going down, first leaves the band about its value at the reference
    supply, and the dropout in V there (that supply less the output). The supply must fall from point to point."""
    if len(supply) != len(vout) or len(supply) < 3:
        raise MeasureError("the sweep has too few points")
    if any(later >= earlier for earlier, later in zip(supply, supply[1:])):
        raise MeasureError("the supply does not fall from point to point")
    nearest = min(range(len(supply)), key=lambda index: abs(supply[index] - reference))
    if abs(supply[nearest] - reference) > 1e-6:
        raise MeasureError(f"the sweep has no point at {reference:g} V")
    held = vout[nearest]
    low, high = (1 - band) * held, (1 + band) * held
    for index, value in enumerate(vout):
        if low <= value <= high:
            continue
        if index == 0:
            raise MeasureError("the output is outside its band at the top of the sweep")
        level = low if value < low else high
        edge = _cross(supply[index - 1], supply[index], vout[index - 1], value, level)
        return edge, edge - level
    raise MeasureError(f"the output never left its {100 * band:g}% band within the sweep")


def peak_to_peak(time, values, start, stop):
    """Peak-to-peak of values between start and stop."""
    chosen = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if len(chosen) < 3:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    return max(chosen) - min(chosen)


def ripple(time, values, start, stop, span=1e-6):
    """Peak-to-peak between start and stop about the mean over span centred on each point, so a slope or a slow knee is not counted."""
    if stop - start < 2 * span:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is shorter than twice the {span:g} s mean")
    if time[0] > start - span / 2 or time[-1] < stop + span / 2:
        raise MeasureError("the run does not cover the window and its mean")
    area = [0.0]
    for index in range(1, len(time)):
        area.append(area[-1] + (time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2)

    def area_to(moment):
        index = max(1, bisect.bisect_left(time, moment))
        step = time[index] - time[index - 1]
        share = (moment - time[index - 1]) / step if step > 0 else 0.0
        value = values[index - 1] + share * (values[index] - values[index - 1])
        return area[index - 1] + (moment - time[index - 1]) * (values[index - 1] + value) / 2

    residuals = [value - (area_to(moment + span / 2) - area_to(moment - span / 2)) / span
                 for moment, value in zip(time, values) if start <= moment <= stop]
    if len(residuals) < 3:
        raise MeasureError(f"too few samples between {start:g} and {stop:g} s")
    return max(residuals) - min(residuals)


def onset(folder):
    sweep = read_table(folder / "sweep.txt")
    return {"onset_ma": 1e3 * limit_onset(sweep["i(vload)"], sweep["v(vout)"])}


def dropout(folder):
    sweep = read_table(folder / "dropout.txt")
    for name in ("v-sweep", "v(vout)"):
        if name not in sweep:
            raise MeasureError(f"dropout.txt: no column {name}")
    supply, drop = dropout_point(sweep["v-sweep"], sweep["v(vout)"])
    return {"vdd_min_v": supply, "dropout_mv": 1e3 * drop}


# times of the limit bench's load step and overload
LIMIT_STEP_AT, LIMIT_OVERLOAD_AT = 10e-6, 50e-6


def limit(folder):
    load = read_table(folder / "load.txt")
    time, supply = load["time"], load["i(vvdd)"]
    figures = {}
    step_at, overload_at, end = LIMIT_STEP_AT, LIMIT_OVERLOAD_AT, time[-1]
    if not time[0] < step_at < overload_at - 21e-6 < overload_at < end - 20e-6:
        raise MeasureError("the run does not hold the load step and the overload")
    figures["step_ripple_ma"] = 1e3 * peak_to_peak(time, supply, overload_at - 21e-6, overload_at - 1e-6)
    figures["overload_ripple_ma"] = 1e3 * peak_to_peak(time, supply, end - 20e-6, end)
    figures["overload_ma"] = -1e3 * _mean(time, supply, end - 20e-6, end)
    voltage = read_table(folder / "overload_v.txt")
    current = read_table(folder / "overload_i.txt")
    if voltage["frequency"] != current["frequency"]:
        raise MeasureError("overload: the two runs have different frequencies")
    gain = tian_loop_gain(voltage["v(driver)"], voltage["v(load)"], current["i(vprobe)"])
    pm, crossover, _ = margins(voltage["frequency"], gain)
    figures["pm_limit_deg"] = pm
    figures["crossover_limit_mhz"] = crossover / 1e6
    figures["dc_gain_limit_db"] = 20 * math.log10(abs(gain[0]))
    return figures


def wake_response(time, vout, enable, ready, supply, target=1.2, band=0.01):
    """Wake-up figures of one transient: the output is judged against its value at the end of the run."""
    high = max(enable)
    start = _crossing(time, enable, high / 2, rising=True)
    ready_at = _crossing(time, ready, high / 2, rising=True, start=start)
    end = time[-1]
    final = _mean(time, vout, end - 0.04 * (end - start), end)
    outside = [moment for moment, value in zip(time, vout) if moment >= start and abs(value - final) > band * final]
    if not outside:
        raise MeasureError("the output never left its final band, so the run did not start from rest")
    window = _window(time, vout, end - 0.04 * (end - start), end)
    if outside[-1] > end - 0.04 * (end - start) or abs(window[-1] - window[0]) > 0.25 * band * final:
        raise MeasureError("the output has not settled by the end of the run")
    after_ready = _window(time, vout, ready_at, end)
    inrush = max(-current for moment, current in zip(time, supply) if moment >= start)
    ramp_start = _crossing(time, vout, 0.3 * final, rising=True, start=start)
    ramp_stop = _crossing(time, vout, 0.7 * final, rising=True, start=ramp_start)
    ramp_ripple = ripple(time, supply, ramp_start, ramp_stop)
    return {"wake_us": 1e6 * (outside[-1] - start),
            "vout_error_mv": 1e3 * (final - target),
            "ready_error_mv": 1e3 * max(abs(value - final) for value in after_ready),
            "ready_us": 1e6 * (ready_at - start),
            "inrush_ma": 1e3 * inrush,
            "ramp_ripple_ma": 1e3 * ramp_ripple}


def wake(folder):
    table = read_table(folder / "wake.txt")
    return wake_response(table["time"], table["v(vout)"], table["v(en)"], table["v(ready)"], table["i(vvdd)"])


def follower_response(time, values, start, stop, band=0.05):
    """Overshoot in % of the final change, and the number of times the response swings across its final value.

    The initial value is the mean over the tenth of the window before start, the final value the mean over
    the last tenth of [start, stop]. A swing counts when the response passes from more than band above the
    final value to more than band below it, or back, in units of the change."""
    if not time[0] < start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run")
    span = stop - start
    initial = _mean(time, values, start - 0.1 * span, start)
    final = _mean(time, values, stop - 0.1 * span, stop)
    change = final - initial
    response = [(value - final) / change for value in _window(time, values, start, stop)] if change else []
    if not response or abs(change) < 1e-7:
        raise MeasureError("the node does not move with the step")
    overshoot = max(0.0, max(response))
    swings, side = 0, None
    for value in response:
        here = 1 if value > band else -1 if value < -band else None
        if here is not None and side is not None and here != side:
            swings += 1
        side = here if here is not None else side
    # the first swing counted is the rise past the final value, which the overshoot already gives
    return 100 * overshoot, max(0, swings - 1)


def fvf(folder, steps=((2e-6, 6e-6), (6e-6, 10e-6))):
    table = read_table(folder / "fvf.txt")
    figures = {}
    for input_name, (start, stop) in zip(("vrefp", "fb"), steps):
        for node in ("fbgp", "fbgn"):
            overshoot, swings = follower_response(table["time"], table[f"v({node})"], start, stop)
            figures[f"overshoot_{node}_{input_name}_pct"] = overshoot
            figures[f"swings_{node}_{input_name}"] = swings
    figures["overshoot_pct"] = max(value for name, value in figures.items() if name.startswith("overshoot_"))
    figures["swings"] = max(value for name, value in figures.items() if name.startswith("swings_"))
    return figures


# the push-pull bench's stimulus: the output held off by these steps, each for 10 us, then two ramps
PUSHPULL_REST = (5e-6, 9.9e-6)
PUSHPULL_DOWN, PUSHPULL_DOWN_RELEASE = 10e-6, 20e-6
PUSHPULL_UP, PUSHPULL_UP_RELEASE = 40e-6, 50e-6
PUSHPULL_HOLD = 10e-6
PUSHPULL_RAMPS = ((70e-6, 110e-6), (120e-6, 160e-6))
PUSHPULL_ON, PUSHPULL_OFF = 10e-6, 1e-6
PUSHPULL_BUDGET_ERROR = 10e-3


def release_time(time, current, start, stop, level):
    """Time from start until |current| last exceeds level before stop; the whole window, stop - start,
    where it is still above level in the window's last tenth, so a driver that never lets go reads long."""
    above = [moment for moment, value in zip(time, current) if start <= moment <= stop and abs(value) > level]
    if not above:
        return 0.0
    if above[-1] > stop - 0.1 * (stop - start):
        return stop - start
    return above[-1] - start


def trip_level(time, stimulus, current, start, stop, level):
    """Stimulus at which |current| first exceeds level on a ramp between start and stop; the stimulus
    at the ramp's start where the driver is on there already."""
    for index in range(1, len(time)):
        if start <= time[index] <= stop and abs(current[index]) > level:
            if abs(current[index - 1]) > level or time[index - 1] < start:
                return stimulus[index]
            return stimulus[index - 1] + (stimulus[index] - stimulus[index - 1]) * (
                (level - abs(current[index - 1])) / (abs(current[index]) - abs(current[index - 1])))
    raise MeasureError(f"the driver never passed {1e6 * level:g} uA on the ramp")


def current_at(time, stimulus, current, start, stop, level):
    """|current| where a ramp between start and stop passes the stimulus level."""
    for index in range(1, len(time)):
        if start <= time[index] <= stop and abs(stimulus[index]) >= level > abs(stimulus[index - 1]):
            share = (level - abs(stimulus[index - 1])) / (abs(stimulus[index]) - abs(stimulus[index - 1]))
            return abs(current[index - 1]) + share * (abs(current[index]) - abs(current[index - 1]))
    raise MeasureError(f"the ramp never reaches {1e3 * level:g} mV")


def pushpull_response(time, stimulus, supply, gate):
    """Rest current, output currents, release times and trip levels of one load."""
    if time[-1] < PUSHPULL_RAMPS[1][1] - 1e-7:
        raise MeasureError("the run ends before the second ramp")
    hold = PUSHPULL_HOLD
    rest = _mean(time, supply, *PUSHPULL_REST) + max(0.0, _mean(time, gate, *PUSHPULL_REST))
    down = _mean(time, gate, PUSHPULL_DOWN + 0.8 * hold, PUSHPULL_DOWN + hold)
    up = -_mean(time, gate, PUSHPULL_UP + 0.8 * hold, PUSHPULL_UP + hold)
    return {"rest_ua": 1e6 * rest, "pulldown_ua": 1e6 * down, "pullup_ua": 1e6 * up,
            "pulldown_10mv_ua": 1e6 * max(0.0, current_at(time, stimulus, gate, *PUSHPULL_RAMPS[0],
                                                           PUSHPULL_BUDGET_ERROR)),
            "pullup_10mv_ua": 1e6 * current_at(time, stimulus, [min(0.0, value) for value in gate],
                                               *PUSHPULL_RAMPS[1], PUSHPULL_BUDGET_ERROR),
            "release_down_us": 1e6 * release_time(time, gate, PUSHPULL_DOWN_RELEASE, PUSHPULL_DOWN_RELEASE + hold,
                                                  PUSHPULL_OFF),
            "release_up_us": 1e6 * release_time(time, gate, PUSHPULL_UP_RELEASE, PUSHPULL_UP_RELEASE + hold,
                                                PUSHPULL_OFF),
            "trip_down_mv": -1e3 * trip_level(time, stimulus, gate, *PUSHPULL_RAMPS[0], PUSHPULL_ON),
            "trip_up_mv": 1e3 * trip_level(time, stimulus, gate, *PUSHPULL_RAMPS[1], PUSHPULL_ON)}


def pushpull(folder):
    figures = {}
    for load in ("light", "heavy"):
        table = read_table(folder / f"{load}.txt")
        for name in ("time", "v(hold)", "i(vppvdd)", "i(vppgate)"):
            if name not in table:
                raise MeasureError(f"{load}.txt: no column {name}")
        found = pushpull_response(table["time"], table["v(hold)"], table["i(vppvdd)"], table["i(vppgate)"])
        figures.update({f"{name[:-3]}_{load}{name[-3:]}": value for name, value in found.items()})
    for name, pick in (("rest_ua", max), ("pulldown_ua", min), ("pullup_ua", min), ("pulldown_10mv_ua", min),
                       ("pullup_10mv_ua", min), ("release_down_us", max), ("release_up_us", max),
                       ("trip_down_mv", min), ("trip_up_mv", min)):
        figures[name] = pick(figures[f"{name[:-3]}_light{name[-3:]}"], figures[f"{name[:-3]}_heavy{name[-3:]}"])
    return figures


# the four states of the techniques bench, each written by its own transient
TECHNIQUES = ("both", "controller", "pushpull", "none")


def load_regulation(time, vout, load):
    """Output drop in mV/mA from the settled light load before the rise to the settled heavy load before the fall.

    The windows are those of the light and heavy means in step_response."""
    rise, fall = _step_edges(time, load)
    light_window = (rise - 0.1 * (rise - time[0]), rise)
    heavy_window = (fall - 0.1 * (fall - rise), fall)
    change = _mean(time, load, *heavy_window) - _mean(time, load, *light_window)
    return (_mean(time, vout, *light_window) - _mean(time, vout, *heavy_window)) / change


def techniques(folder):
    figures = {}
    for case in TECHNIQUES:
        time, vout, load = step_table(folder / f"{case}.txt")
        undershoot, overshoot, _ = step_response(time, vout, load)
        figures[f"undershoot_{case}_mv"] = undershoot
        figures[f"overshoot_{case}_mv"] = overshoot
        figures[f"settle_1mv_{case}_us"] = settling_time(time, vout, load)
        figures[f"load_regulation_{case}_mv_per_ma"] = load_regulation(time, vout, load)
    none, both = figures["undershoot_none_mv"], figures["undershoot_both_mv"]
    if none <= 0:
        raise MeasureError(f"the undershoot with both techniques off is {none:.3g} mV, so no reduction can be given")
    figures["undershoot_gain_mv"] = none - both
    figures["undershoot_reduction_pct"] = 100 * (none - both) / none
    return figures


BENCHES = {"loop": loop, "loopterm": loopterm, "step": step, "stepctl": stepctl, "arc": arc, "loadreg": loadreg, "wake": wake, "onset": onset, "dropout": dropout, "limit": limit, "fvf": fvf, "pushpull": pushpull, "drive": drive, "techniques": techniques}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
