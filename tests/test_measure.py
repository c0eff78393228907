import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def two_pole(frequency, gain=1000.0, first=10.0, second=1e5):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def injections(loop_gain, source=2e3, load=5e4):
    """Node voltages and probe current of Tian's two runs for a loop with the given gain and impedances."""
    forward = loop_gain * (source + load) / load
    load_side = -1 / (forward + source / load + 1)
    driver = 1 + load_side
    current = -(forward + 1) * load / (source + (forward + 1) * load)
    return driver, load_side, current


def test_tian_recovers_a_known_loop_gain():
    for value in (1000, 3 - 4j, -0.5 + 0.2j, 0.01j):
        driver, load, current = injections(value)
        assert abs(measure.tian_loop_gain([driver], [load], [current])[0] - value) < 1e-9 * max(1, abs(value))


def test_tian_does_not_ignore_the_source_impedance():
    driver, load, current = injections(10, source=5e4, load=5e4)
    naive = -driver / load
    assert abs(measure.tian_loop_gain([driver], [load], [current])[0] - 10) < 1e-9
    assert abs(naive - 10) > 1


def grid(start=1.0, stop=1e8, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def exact_margin(gain, first, second):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole(low, gain, first, second))), low


def test_margins_of_a_two_pole_loop():
    frequency = grid()
    pm, crossover, gm = measure.margins(frequency, [two_pole(f) for f in frequency])
    expected_pm, expected_crossover = exact_margin(1000, 10, 1e5)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert gm == math.inf
    pm, crossover, _ = measure.margins(frequency, [two_pole(f, 1e5, 10, 1e5) for f in frequency])
    expected_pm, expected_crossover = exact_margin(1e5, 10, 1e5)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert 10 < pm < 25


def three_pole(frequency):
    return 1000 / (1 + 1j * frequency / 10) / (1 + 1j * frequency / 1e5) / (1 + 1j * frequency / 1e6)


def test_margins_find_the_gain_margin_of_three_poles():
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = sum(math.degrees(math.atan(middle / pole)) for pole in (10, 1e5, 1e6))
        low, high = (middle, high) if phase < 180 else (low, middle)
    expected = -20 * math.log10(abs(three_pole(low)))
    frequency = grid()
    _, _, gm = measure.margins(frequency, [three_pole(f) for f in frequency])
    assert gm == pytest.approx(expected, abs=0.1)


def test_margins_refuse_positive_feedback():
    frequency = grid()
    with pytest.raises(MeasureError):
        measure.margins(frequency, [-two_pole(f) for f in frequency])


def test_margins_refuse_a_loop_that_never_crosses():
    frequency = grid(stop=1e3)
    with pytest.raises(MeasureError):
        measure.margins(frequency, [two_pole(f) for f in frequency])


def step_waveform(undershoot=0.02, overshoot=0.01, droop=0.002, tau=1e-6):
    """A light-heavy-light step: droop settles at once, the dip is a 200 ns ramp that decays with tau."""
    time, vout, load = [], [], []
    dip, bump = undershoot - droop, overshoot - droop
    for index in range(30001):
        moment = index * 1e-8
        rising = min(max((moment - 100e-6) / 100e-9, 0), 1)
        falling = min(max((moment - 200e-6) / 100e-9, 0), 1)
        current = 1e-4 + 9.9e-3 * (rising - falling)
        value = 1.2 - droop * (rising - falling)
        if 100e-6 < moment < 200e-6:
            value -= dip * ((moment - 100e-6) / 200e-9 if moment < 100.2e-6 else math.exp(-(moment - 100.2e-6) / tau))
        if moment > 200e-6:
            value += bump * ((moment - 200e-6) / 200e-9 if moment < 200.2e-6 else math.exp(-(moment - 200.2e-6) / tau))
        time.append(moment)
        vout.append(value)
        load.append(current)
    return time, vout, load


def test_step_response_reads_known_values():
    time, vout, load = step_waveform(undershoot=0.02, overshoot=0.01, tau=2e-6)
    undershoot, overshoot, settle = measure.step_response(time, vout, load)
    assert undershoot == pytest.approx(20, abs=0.05)
    assert overshoot == pytest.approx(10, abs=0.05)
    expected = 0.2 + 2 * math.log(0.018 / (0.01 * 1.198))
    assert settle == pytest.approx(expected, abs=0.02)


def test_step_response_keeps_the_two_edges_apart():
    time, vout, load = step_waveform(undershoot=0.03, overshoot=0.005)
    undershoot, overshoot, _ = measure.step_response(time, vout, load)
    assert undershoot > 25 and overshoot < 8
    time, vout, load = step_waveform(undershoot=0.005, overshoot=0.03)
    undershoot, overshoot, _ = measure.step_response(time, vout, load)
    assert undershoot < 8 and overshoot > 25


def test_step_response_refuses_a_reversed_step():
    time, vout, load = step_waveform()
    with pytest.raises(MeasureError):
        measure.step_response(time, vout, [1.01e-2 - value for value in load])


def test_step_response_refuses_a_flat_load():
    time, vout, _ = step_waveform()
    with pytest.raises(MeasureError):
        measure.step_response(time, vout, [1e-3] * len(time))


def write_step_table(folder, time, vout, load, name="step.txt"):
    lines = ["time v(vout) i(vload)"] + [f"{t:.9e} {v:.9e} {i:.9e}" for t, v, i in zip(time, vout, load)]
    (folder / name).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_settling_to_1mv_of_a_known_exponential(tau):
    time, vout, load = step_waveform(undershoot=0.02, droop=0.002, tau=tau)
    expected = 0.2 + 1e6 * tau * math.log(0.018 / 0.001)
    assert measure.settling_time(time, vout, load) == pytest.approx(expected, abs=0.01)


def test_settling_counts_a_rise_above_the_final_value():
    time, vout, load = step_waveform(undershoot=-0.016, droop=0.002, tau=1e-6)
    assert measure.settling_time(time, vout, load) == pytest.approx(0.2 + math.log(18), abs=0.01)


def test_settling_ignores_the_falling_edge():
    time, vout, load = step_waveform(undershoot=0.0008, overshoot=0.03, droop=0.0005)
    assert measure.settling_time(time, vout, load) == 0
    time, vout, load = step_waveform(undershoot=0.03, overshoot=0.0025, droop=0.002, tau=1e-6)
    assert measure.settling_time(time, vout, load) == pytest.approx(0.2 + math.log(28), abs=0.01)


@pytest.mark.parametrize("tau", [1e-4, 2e-5])
def test_settling_refuses_a_response_still_moving_when_the_load_falls(tau):
    time, vout, load = step_waveform(undershoot=0.02 if tau > 5e-5 else 0.3, droop=0.002, tau=tau)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, vout, load)


def test_step_bench_prints_the_1mv_settling(tmp_path):
    time, vout, load = step_waveform(undershoot=0.02, droop=0.002, tau=2e-6)
    write_step_table(tmp_path, time, vout, load)
    figures = measure.step(tmp_path)
    assert figures["settle_1mv_us"] == pytest.approx(0.2 + 2 * math.log(18), abs=0.01)
    assert figures["undershoot_mv"] == pytest.approx(20, abs=0.05)


def test_step_bench_without_a_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.step(tmp_path)


@pytest.mark.parametrize("garble", ["word", "column", "short", "empty"])
def test_step_bench_with_a_garbled_table_fails(tmp_path, garble):
    time, vout, load = step_waveform()
    write_step_table(tmp_path, time, vout, load)
    path = tmp_path / "step.txt"
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[5000] = lines[5000].replace("e-", "x-", 1)
    elif garble == "column":
        lines[0] = "time v(vout) i(vsupply)"
    elif garble == "short":
        lines[5000] = " ".join(lines[5000].split()[:2])
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.step(tmp_path)


@pytest.mark.parametrize("on, off", [((0.01, 0.004), (0.025, 0.012)), ((0.025, 0.012), (0.01, 0.004))])
def test_stepctl_keeps_the_controller_states_apart(tmp_path, on, off):
    for name, (undershoot, overshoot) in (("step_on.txt", on), ("step_off.txt", off)):
        write_step_table(tmp_path, *step_waveform(undershoot=undershoot, overshoot=overshoot), name=name)
    figures = measure.stepctl(tmp_path)
    assert figures["undershoot_on_mv"] == pytest.approx(1e3 * on[0], abs=0.05)
    assert figures["overshoot_on_mv"] == pytest.approx(1e3 * on[1], abs=0.05)
    assert figures["undershoot_off_mv"] == pytest.approx(1e3 * off[0], abs=0.05)
    assert figures["overshoot_off_mv"] == pytest.approx(1e3 * off[1], abs=0.05)


def test_step_response_refuses_an_output_still_rising_before_the_step():
    time, vout, load = step_waveform()
    # a run that started from a wrong operating point and is still recovering
    vout = [value - 0.5 * math.exp(-moment / 30e-6) for moment, value in zip(time, vout)]
    with pytest.raises(MeasureError, match="before the load rises"):
        measure.step_response(time, vout, load)


def test_stepctl_refuses_a_disabled_run_that_had_not_settled(tmp_path):
    write_step_table(tmp_path, *step_waveform(), name="step_on.txt")
    time, vout, load = step_waveform()
    vout = [value - 5.8 * math.exp(-moment / 30e-6) for moment, value in zip(time, vout)]
    write_step_table(tmp_path, time, vout, load, name="step_off.txt")
    with pytest.raises(MeasureError, match="before the load rises"):
        measure.stepctl(tmp_path)


@pytest.mark.parametrize("missing", ["step_on.txt", "step_off.txt"])
def test_stepctl_without_either_run_fails(tmp_path, missing):
    for name in ("step_on.txt", "step_off.txt"):
        if name != missing:
            write_step_table(tmp_path, *step_waveform(), name=name)
    with pytest.raises(MeasureError, match="missing"):
        measure.stepctl(tmp_path)


def test_stepctl_with_a_garbled_table_fails(tmp_path):
    for name in ("step_on.txt", "step_off.txt"):
        write_step_table(tmp_path, *step_waveform(), name=name)
    path = tmp_path / "step_off.txt"
    path.write_text(path.read_text().replace("i(vload)", "i(vsupply)"))
    with pytest.raises(MeasureError, match="no column"):
        measure.stepctl(tmp_path)


def arc_sweep(ratio, offset=0.001):
    fb = [0.58 + 0.001 * index for index in range(41)]
    vref = [0.6] * len(fb)
    # vrefp = vref + ratio (vrefp - fb) solved for vrefp
    vrefp = [(r - ratio * f) / (1 - ratio) + offset for r, f in zip(vref, fb)]
    return vrefp, vref, fb


def test_arc_ratio_reads_a_known_ratio():
    vrefp, vref, fb = arc_sweep(0.4, offset=0)
    assert round(measure.arc_ratio(vrefp, vref, fb), 2) == 0.40
    vrefp, vref, fb = arc_sweep(0.2, offset=0)
    assert round(measure.arc_ratio(vrefp, vref, fb), 2) == 0.20


def test_arc_ratio_is_not_the_slope_against_fb():
    vrefp, vref, fb = arc_sweep(0.4, offset=0)
    raw = (vrefp[-1] - vrefp[0]) / (fb[-1] - fb[0])
    assert raw == pytest.approx(-0.4 / 0.6, rel=1e-6)
    assert measure.arc_ratio(vrefp, vref, fb) == pytest.approx(0.4, rel=1e-6)


def test_arc_ratio_refuses_a_swapped_sign():
    vrefp, vref, fb = arc_sweep(-0.4, offset=0)
    with pytest.raises(MeasureError):
        measure.arc_ratio(vrefp, vref, fb)


def test_arc_ratio_needs_the_balance_point():
    vrefp, vref, fb = arc_sweep(0.4, offset=0)
    with pytest.raises(MeasureError):
        measure.arc_ratio(vrefp[:5], vref[:5], fb[:5])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.arc(tmp_path)
    (tmp_path / "arc.txt").write_text(" v-sweep v(vrefp) v(vref0) v(fbforced)\n 0.58 0.61 0.6 nan-ish\n")
    with pytest.raises(MeasureError):
        measure.arc(tmp_path)
    (tmp_path / "arc.txt").write_text(" v-sweep v(vrefp) v(vref0)\n 0.58 0.61 0.6\n")
    with pytest.raises((MeasureError, KeyError)):
        measure.arc(tmp_path)
    (tmp_path / "arc.txt").write_text("")
    with pytest.raises(MeasureError):
        measure.arc(tmp_path)


def test_main_fails_without_its_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "loop"]) != 0
    assert measure.main(["measure.py", "nonsense"]) != 0
    assert "=" not in capsys.readouterr().out


def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency v(a) v(a) i(b)\n 10 1 -2 3\n 20 4 5 6\n")
    table = measure.read_table(path)
    assert table["v(a)"] == [1 - 2j, 4 + 5j]
    assert table["i(b)"] == [3, 6]
    assert table["frequency"] == [10, 20]


def test_headroom_takes_the_worst_device_in_either_order():
    first = {"vds_a": [0.5], "vdss_a": [0.2], "vds_b": [-0.4], "vdss_b": [-0.35]}
    second = {"vds_b": [-0.4], "vdss_b": [-0.35], "vds_a": [0.5], "vdss_a": [0.2]}
    for table in (first, second):
        margin, device = measure.headroom(table)
        assert margin == pytest.approx(50)
        assert device == "b"
    with pytest.raises(MeasureError):
        measure.headroom({"vds_a": [0.5]})


def wake_waveform(final=1.203, ramp_end=60e-6, overshoot=0.02, decay=20e-6):
    time, vout, enable, ready, supply = [], [], [], [], []
    for index in range(25001):
        moment = index * 1e-8
        enable.append(1.2 if moment > 2e-6 else 0.0)
        ready.append(1.2 if moment > 132e-6 else 0.0)
        if moment < 10e-6:
            value = 0.0
        elif moment < ramp_end:
            value = final * (moment - 10e-6) / (ramp_end - 10e-6)
        else:
            value = final + overshoot * math.exp(-(moment - ramp_end) / decay)
        time.append(moment)
        vout.append(value)
        supply.append(-0.025 if 10e-6 < moment < ramp_end else -0.001)
    return time, vout, enable, ready, supply


def test_wake_response_reads_known_values():
    figures = measure.wake_response(*wake_waveform())
    threshold = 60e-6 + 20e-6 * math.log(0.02 / (0.01 * 1.203))
    assert figures["wake_us"] == pytest.approx((threshold - 2e-6) * 1e6, abs=0.2)
    assert figures["vout_error_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["ready_us"] == pytest.approx(130, abs=0.1)
    assert figures["ready_error_mv"] == pytest.approx(20 * math.exp(-72 / 20), abs=0.05)
    assert figures["inrush_ma"] == pytest.approx(25)


def test_wake_response_sees_a_low_output():
    figures = measure.wake_response(*wake_waveform(final=1.19))
    assert figures["vout_error_mv"] == pytest.approx(-10, abs=0.05)


def test_wake_response_refuses_an_unsettled_run():
    with pytest.raises(MeasureError):
        measure.wake_response(*wake_waveform(decay=200e-6, overshoot=0.2))


def test_wake_response_reads_the_ramp_ripple_about_its_slope():
    time, vout, enable, ready, supply = wake_waveform()
    sloped = [current - 200 * (moment - 10e-6) - 1e8 * max(0.0, moment - 35e-6) ** 2 if 10e-6 < moment < 60e-6 else current
              for moment, current in zip(time, supply)]
    figures = measure.wake_response(time, vout, enable, ready, sloped)
    assert figures["ramp_ripple_ma"] < 0.05
    rippled = [current + 0.004 * math.sin(2 * math.pi * 4e6 * moment) if 10e-6 < moment < 60e-6 else current
               for moment, current in zip(time, sloped)]
    figures = measure.wake_response(time, vout, enable, ready, rippled)
    assert figures["ramp_ripple_ma"] == pytest.approx(8, rel=0.03)


def test_ripple_needs_its_window():
    time = [index * 1e-8 for index in range(1001)]
    with pytest.raises(MeasureError):
        measure.ripple(time, [0.0] * len(time), 2e-6, 3e-6)
    with pytest.raises(MeasureError):
        measure.ripple(time, [0.0] * len(time), 0.2e-6, 9e-6)


def load_sweep(knee=0.025, points=400):
    """A resistive sweep: 0.1 ohm of droop up to the knee, then a limit with a fifth of the demand's slope."""
    load, vout = [], []
    for index in range(points):
        conductance = 1e-4 + 2.5e-4 * index
        demand = 1.2 * conductance / (1 + 0.1 * conductance)
        current = demand if demand < knee else knee + 0.2 * (1.2 * conductance - knee)
        load.append(current)
        vout.append(1.2 - 0.1 * current if demand < knee else current / conductance)
    return load, vout


def expected_onset(knee):
    level = 0.99 * (1.2 - 0.1e-3)
    return 0.8 * knee * level / (level - 0.24)


def test_limit_onset_reads_a_known_knee():
    for knee in (0.025, 0.0125):
        load, vout = load_sweep(knee)
        assert measure.limit_onset(load, vout) == pytest.approx(expected_onset(knee), abs=1e-4)


def test_limit_onset_of_a_straight_droop():
    load = [1e-4 * index for index in range(1, 501)]
    vout = [1.2 - 0.5 * current for current in load]
    assert measure.limit_onset(load, vout) == pytest.approx((1.2 - 0.5e-3) * 0.01 / 0.5 + 1e-3, rel=1e-6)


def test_limit_onset_refuses_a_sweep_without_onset_or_order():
    load = [1e-4 * index for index in range(1, 101)]
    with pytest.raises(MeasureError):
        measure.limit_onset(load, [1.2] * len(load))
    with pytest.raises(MeasureError):
        measure.limit_onset(load[::-1], [1.2 - 0.5 * current for current in load[::-1]])
    with pytest.raises(MeasureError):
        measure.limit_onset(load[20:], [1.2 - 0.5 * current for current in load[20:]])
    with pytest.raises(MeasureError):
        measure.limit_onset(load[:2], [1.2, 1.1])
    with pytest.raises(MeasureError):
        measure.limit_onset([1e-4, 0.5e-4] + load[20:], [1.2] * 2 + [1.2 - 0.5 * current for current in load[20:]])


def supply_sweep(top=3.6, bottom=0.8, knee=1.3, scale=0.05, slope=0.002, step=0.01):
    """Points of a falling supply: a line-regulation slope about 1.2 V at 2.7 V, less an exponential below the knee."""
    count = round((top - bottom) / step)
    supply = [top - step * index for index in range(count + 1)]
    vout = [1.2 + slope * (v - 2.7) - scale * math.exp(-(v - knee) / scale) for v in supply]
    return supply, vout


def expected_dropout(knee=1.3, scale=0.05, slope=0.002):
    """Supply at which the curve of supply_sweep is 1% below 1.2 V, by bisection."""
    low, high = knee - 0.5, knee + 0.5
    for _ in range(100):
        middle = (low + high) / 2
        if 1.2 + slope * (middle - 2.7) - scale * math.exp(-(middle - knee) / scale) < 1.188:
            low = middle
        else:
            high = middle
    return low, low - 1.188


@pytest.mark.parametrize("knee, scale", [(1.3, 0.05), (1.6, 0.1)])
def test_dropout_of_a_known_curve(knee, scale):
    supply, drop = measure.dropout_point(*supply_sweep(knee=knee, scale=scale))
    expected_supply, expected_drop = expected_dropout(knee, scale)
    assert supply == pytest.approx(expected_supply, abs=1e-3)
    assert drop == pytest.approx(expected_drop, abs=1e-3)


def test_dropout_band_is_about_the_output_at_2v7():
    # the output is 4.5 mV higher at 3.6 V, and a band about that value would move the edge up by 36 mV
    supply, drop = measure.dropout_point(*supply_sweep(slope=0.005, scale=0.02))
    expected_supply, expected_drop = expected_dropout(slope=0.005, scale=0.02)
    assert supply == pytest.approx(expected_supply, abs=1e-3)
    assert drop == pytest.approx(expected_drop, abs=1e-3)


def test_dropout_sees_an_output_that_rises_out_of_the_band():
    supply, vout = supply_sweep()
    vout = [1.2 + 0.05 * math.exp(-(v - 1.3) / 0.05) if v < 2 else value for v, value in zip(supply, vout)]
    edge, drop = measure.dropout_point(supply, vout)
    assert edge == pytest.approx(1.3 - 0.05 * math.log(0.012 / 0.05), abs=1e-3)
    assert drop == pytest.approx(edge - 1.212, abs=1e-9)


def test_dropout_takes_the_first_exit_going_down():
    supply, vout = supply_sweep()
    # a dip out of the band at 1.80 V that returns, above the real edge near 1.37 V
    noisy = [value - (0.02 if abs(v - 1.8) < 0.005 else 0.0) for v, value in zip(supply, vout)]
    edge, _ = measure.dropout_point(supply, noisy)
    assert 1.80 < edge < 1.81
    # inside the band the noise does not count
    noisy = [value - (0.01 if abs(v - 1.8) < 0.005 else 0.0) for v, value in zip(supply, vout)]
    assert measure.dropout_point(supply, noisy)[0] == pytest.approx(expected_dropout()[0], abs=1e-3)


def test_dropout_refuses_a_curve_that_never_leaves_the_band():
    supply, _ = supply_sweep()
    with pytest.raises(MeasureError, match="never left"):
        measure.dropout_point(supply, [1.2] * len(supply))


def test_dropout_needs_the_point_at_2v7():
    with pytest.raises(MeasureError, match="no point"):
        measure.dropout_point(*supply_sweep(top=2.6))
    supply, vout = supply_sweep(top=3.605)
    assert min(abs(v - 2.7) for v in supply) > 1e-3
    with pytest.raises(MeasureError, match="no point"):
        measure.dropout_point(supply, vout)


def test_dropout_refuses_a_rising_sweep():
    supply, vout = supply_sweep()
    with pytest.raises(MeasureError, match="does not fall"):
        measure.dropout_point(supply[::-1], vout[::-1])


def write_dropout_table(folder, supply, vout):
    rows = [" v-sweep v(vout)"] + [f" {v:.10e} {value:.10e}" for v, value in zip(supply, vout)]
    (folder / "dropout.txt").write_text("\n".join(rows) + "\n")


def test_dropout_figures_from_their_table(tmp_path):
    write_dropout_table(tmp_path, *supply_sweep())
    figures = measure.dropout(tmp_path)
    expected_supply, expected_drop = expected_dropout()
    assert figures["vdd_min_v"] == pytest.approx(expected_supply, abs=1e-3)
    assert figures["dropout_mv"] == pytest.approx(1e3 * expected_drop, abs=1)


def test_dropout_fails_without_its_table_or_with_a_garbled_one(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.dropout(tmp_path)
    supply, vout = supply_sweep()
    write_dropout_table(tmp_path, supply, vout)
    path = tmp_path / "dropout.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:50] + [" 3.1e+00 1.19-ish"] + rows[51:]) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        measure.dropout(tmp_path)
    path.write_text("\n".join(rows[:50] + [" 3.1e+00"] + rows[51:]) + "\n")
    with pytest.raises(MeasureError, match="ragged"):
        measure.dropout(tmp_path)
    path.write_text("\n".join([rows[0].replace("v(vout)", "v(gate)")] + rows[1:]) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        measure.dropout(tmp_path)
    path.write_text(rows[0] + "\n")
    with pytest.raises(MeasureError, match="no data"):
        measure.dropout(tmp_path)


def test_peak_to_peak_in_a_window():
    time = [index * 1e-8 for index in range(10001)]
    values = [0.01 + (0.005 * math.sin(2 * math.pi * 1e6 * moment) if moment > 50e-6 else 0.0) for moment in time]
    assert measure.peak_to_peak(time, values, 0, 40e-6) == pytest.approx(0)
    assert measure.peak_to_peak(time, values, 60e-6, 100e-6) == pytest.approx(0.01, rel=1e-3)
    sloped = [value + 100 * moment for moment, value in zip(time, values)]
    assert measure.peak_to_peak(time, sloped, 0, 40e-6) == pytest.approx(4e-3, rel=1e-3)
    assert measure.ripple(time, sloped, 5e-6, 40e-6) == pytest.approx(0, abs=1e-9)
    assert measure.ripple(time, sloped, 55e-6, 95e-6) == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.peak_to_peak(time, values, 200e-6, 300e-6)


def write_sweep_table(folder, knee=0.025):
    rows = [" v-sweep v(vout) i(vload)"]
    for index, (current, value) in enumerate(zip(*load_sweep(knee))):
        rows.append(f" {index} {value} {current}")
    (folder / "sweep.txt").write_text("\n".join(rows) + "\n")


def write_limit_tables(folder, oscillation=0.0, phase_margin_poles=(1e3, 1e9)):
    step_at, overload_at = measure.LIMIT_STEP_AT, measure.LIMIT_OVERLOAD_AT
    rows = [" time v(vout) i(vvdd) i(vload)"]
    for index in range(round((overload_at + 60e-6) / 1e-8) + 1):
        moment = index * 1e-8
        current = 1e-4 if moment < step_at else (1.05e-2 if moment < overload_at else 0.03)
        if moment > overload_at:
            current += oscillation * math.sin(2 * math.pi * 3.5e6 * moment)
        rows.append(f" {moment} 1.2 {-current - 5e-5} {current}")
    (folder / "load.txt").write_text("\n".join(rows) + "\n")
    first, second = phase_margin_poles
    frequency = grid(1e3, 1e9, 40)
    gain = [100 / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]
    voltage, current = [" frequency v(driver) v(driver) v(load) v(load)"], [" frequency i(vprobe) i(vprobe)"]
    for f, value in zip(frequency, gain):
        driver, load, probe = injections(value)
        voltage.append(f" {f} {driver.real} {driver.imag} {load.real} {load.imag}")
        current.append(f" {f} {probe.real} {probe.imag}")
    (folder / "overload_v.txt").write_text("\n".join(voltage) + "\n")
    (folder / "overload_i.txt").write_text("\n".join(current) + "\n")


def test_onset_figure_from_its_table(tmp_path):
    for knee in (0.025, 0.0125):
        write_sweep_table(tmp_path, knee)
        assert measure.onset(tmp_path)["onset_ma"] == pytest.approx(1e3 * expected_onset(knee), abs=0.1)


def test_onset_fails_without_its_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.onset(tmp_path)
    (tmp_path / "sweep.txt").write_text(" v-sweep v(vout) i(vload)\n 0 1.2 1e-4\n 1 1.2 nan-ish\n")
    with pytest.raises(MeasureError):
        measure.onset(tmp_path)


def test_limit_figures_from_tables(tmp_path):
    write_limit_tables(tmp_path)
    figures = measure.limit(tmp_path)
    assert "onset_ma" not in figures
    assert figures["step_ripple_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["overload_ripple_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["overload_ma"] == pytest.approx(30.05, rel=1e-3)
    assert figures["crossover_limit_mhz"] == pytest.approx(0.1, rel=0.02)
    assert figures["pm_limit_deg"] == pytest.approx(90, abs=1)
    write_limit_tables(tmp_path, oscillation=0.01, phase_margin_poles=(1e3, 1e4))
    figures = measure.limit(tmp_path)
    assert figures["overload_ripple_ma"] == pytest.approx(20, rel=0.01)
    assert figures["step_ripple_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["pm_limit_deg"] < 25


def test_limit_ripple_windows_follow_the_events(tmp_path):
    # a swing left after the load step shows in the step window, not in the overload's
    write_limit_tables(tmp_path)
    table = (tmp_path / "load.txt").read_text().splitlines()
    rows = [table[0]]
    for line in table[1:]:
        moment, vout, supply, load = map(float, line.split())
        if measure.LIMIT_STEP_AT < moment < measure.LIMIT_OVERLOAD_AT:
            supply += 1e-4 * math.sin(2 * math.pi * 1e6 * moment)
        rows.append(f" {moment} {vout} {supply} {load}")
    (tmp_path / "load.txt").write_text("\n".join(rows) + "\n")
    figures = measure.limit(tmp_path)
    assert figures["step_ripple_ma"] == pytest.approx(0.2, rel=1e-3)
    assert figures["overload_ripple_ma"] == pytest.approx(0, abs=1e-6)


def test_limit_fails_without_its_tables(tmp_path):
    with pytest.raises(MeasureError):
        measure.limit(tmp_path)
    write_limit_tables(tmp_path)
    (tmp_path / "overload_i.txt").unlink()
    with pytest.raises(MeasureError):
        measure.limit(tmp_path)


def test_limit_run_too_short_fails(tmp_path):
    write_limit_tables(tmp_path)
    rows = (tmp_path / "load.txt").read_text().splitlines()
    end = round((measure.LIMIT_OVERLOAD_AT + 10e-6) / 1e-8) + 2
    (tmp_path / "load.txt").write_text("\n".join(rows[:end]) + "\n")
    with pytest.raises(MeasureError, match="overload"):
        measure.limit(tmp_path)


# follower loops

def second_order(zeta, step=4e-4, natural=2 * math.pi * 20e6, start=2e-6, stop=6e-6, points=8000, base=2.1):
    """Step response of a second-order loop sampled from 1 us before the step to its window's end."""
    time = [1e-6 + (stop - 1e-6) * index / points for index in range(points + 1)]
    values = []
    for moment in time:
        t = moment - start
        if t <= 0:
            values.append(base)
            continue
        if zeta < 1:
            damped = natural * math.sqrt(1 - zeta ** 2)
            shape = 1 - math.exp(-zeta * natural * t) * (math.cos(damped * t) + zeta * natural / damped * math.sin(damped * t))
        else:
            shape = 1 - math.exp(-natural * t)
        values.append(base + step * shape)
    return time, values


def test_follower_overshoot_known():
    time, values = second_order(0.3)
    overshoot, swings = measure.follower_response(time, values, 2e-6, 6e-6)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), rel=0.02)
    assert swings >= 1


@pytest.mark.parametrize("step", [4e-4, -4e-4])
def test_follower_without_ringing_either_sign(step):
    time, values = second_order(1.0, step=step)
    overshoot, swings = measure.follower_response(time, values, 2e-6, 6e-6)
    assert overshoot == pytest.approx(0, abs=0.01)
    assert swings == 0


def test_follower_falling_step_overshoot():
    time, values = second_order(0.5, step=-4e-4)
    overshoot, _ = measure.follower_response(time, values, 2e-6, 6e-6)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.02)


def test_follower_small_overshoot_is_no_swing():
    time, values = second_order(0.75)
    overshoot, swings = measure.follower_response(time, values, 2e-6, 6e-6)
    assert 2 < overshoot < 4
    assert swings == 0


def test_follower_flat_node_fails():
    time = [index * 1e-8 for index in range(1001)]
    with pytest.raises(MeasureError):
        measure.follower_response(time, [1.5] * len(time), 2e-6, 6e-6)


def test_follower_window_outside_fails():
    time, values = second_order(0.5)
    with pytest.raises(MeasureError):
        measure.follower_response(time, values, 2e-6, 7e-6)


def test_fvf_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.fvf(tmp_path)


def write_tian_runs(folder, name, loop_gain, frequency):
    rows_v, rows_i = [], []
    for f in frequency:
        driver, load, current = injections(loop_gain(f))
        rows_v.append(f"{f:.12g} {driver.real:.12g} {driver.imag:.12g} {load.real:.12g} {load.imag:.12g}")
        rows_i.append(f"{f:.12g} {current.real:.12g} {current.imag:.12g}")
    (folder / f"{name}_v.txt").write_text("frequency v(driver) v(driver) v(load) v(load)\n" + "\n".join(rows_v) + "\n")
    (folder / f"{name}_i.txt").write_text("frequency i(vprobe) i(vprobe)\n" + "\n".join(rows_i) + "\n")


def write_drive(folder, name, down, up, supply=3.3):
    (folder / f"drive_{name}.txt").write_text(f"vdd dn up supply\n{supply} {down} {up} {supply}\n")


def test_loop_reads_each_load_from_its_own_runs(tmp_path):
    frequency = grid(10, 1e8, 40)
    write_tian_runs(tmp_path, "light", lambda f: two_pole(f, 1000, 10, 1e5), frequency)
    write_tian_runs(tmp_path, "heavy", lambda f: two_pole(f, 1000, 10, 2e4), frequency)
    write_drive(tmp_path, "light", 0.08, 3.22)
    write_drive(tmp_path, "heavy", 0.09, 3.2)
    figures = measure.loop(tmp_path)
    light, _ = exact_margin(1000, 10, 1e5)
    heavy, _ = exact_margin(1000, 10, 2e4)
    assert figures["pm_light_deg"] == pytest.approx(light, abs=0.5)
    assert figures["pm_heavy_deg"] == pytest.approx(heavy, abs=0.5)
    assert figures["dc_gain_heavy_db"] == pytest.approx(20 * math.log10(abs(two_pole(10, 1000, 10, 2e4))), abs=0.01)


@pytest.mark.parametrize("light, heavy, expected", [((0.05, 3.1), (0.12, 3.25), 0.2),
                                                    ((0.12, 3.25), (0.05, 3.1), 0.2),
                                                    ((0.3, 3.28), (0.05, 3.29), 0.3)])
def test_loop_takes_the_larger_push_pull_drive(tmp_path, light, heavy, expected):
    frequency = grid(10, 1e8, 40)
    for name, drive in (("light", light), ("heavy", heavy)):
        write_tian_runs(tmp_path, name, lambda f: two_pole(f), frequency)
        write_drive(tmp_path, name, *drive)
    assert measure.loop(tmp_path)["pushpull_drive_v"] == pytest.approx(expected, abs=1e-9)


def test_drive_reads_the_operating_points_alone(tmp_path):
    write_drive(tmp_path, "light", 0.3, 3.28)
    write_drive(tmp_path, "heavy", 0.05, 3.1)
    assert measure.drive(tmp_path) == {"pushpull_drive_v": pytest.approx(0.3, abs=1e-9)}


def test_loop_fails_without_the_push_pull_operating_point(tmp_path):
    frequency = grid(10, 1e8, 40)
    for name in ("light", "heavy"):
        write_tian_runs(tmp_path, name, lambda f: two_pole(f), frequency)
    write_drive(tmp_path, "light", 0.08, 3.22)
    with pytest.raises(MeasureError):
        measure.loop(tmp_path)
    (tmp_path / "drive_heavy.txt").write_text("vdd dn supply\n3.3 0.08 3.3\n")
    with pytest.raises(MeasureError):
        measure.loop(tmp_path)


def pushpull_run(rest=1e-6, down=150e-6, up=120e-6, release_down=1e-6, release_up=1.5e-6, trip_down=12e-3,
                 trip_up=11e-3, step=10e-9):
    """Stimulus, supply-pin and gate-pin currents of an ideal driver against the bench's timeline.

    Once tripped on a ramp the driver's current rises from 10 uA by its full value per mV."""
    time = [index * step for index in range(int(round(160e-6 / step)) + 1)]
    stimulus, supply, gate = [], [], []
    for moment in time:
        if moment < 10e-6:
            level = 0.0
        elif moment < 20e-6:
            level = -20e-3
        elif moment < 30e-6:
            level = -2e-3
        elif moment < 40e-6:
            level = 0.0
        elif moment < 50e-6:
            level = 20e-3
        elif moment < 60e-6:
            level = 2e-3
        elif moment < 70e-6:
            level = 0.0
        elif moment < 110e-6:
            level = -500.0 * (moment - 70e-6)
        elif moment < 120e-6:
            level = 0.0
        else:
            level = 500.0 * (moment - 120e-6)
        pull = 0.0
        if 10e-6 <= moment < 20e-6 + release_down:
            pull = down
        elif 40e-6 <= moment < 50e-6 + release_up:
            pull = -up
        elif 70e-6 <= moment < 110e-6 and level <= -trip_down:
            pull = down * min(1.0, (-level - trip_down) / 1e-3 + 10e-6 / down)
        elif moment >= 120e-6 and level >= trip_up:
            pull = -up * min(1.0, (level - trip_up) / 1e-3 + 10e-6 / up)
        stimulus.append(level)
        supply.append(rest + max(0.0, -pull))
        gate.append(pull)
    return time, stimulus, supply, gate


def write_pushpull(folder, name, **values):
    time, stimulus, supply, gate = pushpull_run(**values)
    lines = ["time v(hold) i(vppvdd) i(vppgate)"] + [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}"
                                                      for a, b, c, d in zip(time, stimulus, supply, gate)]
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def test_pushpull_response_of_a_known_driver():
    figures = measure.pushpull_response(*pushpull_run())
    assert figures["rest_ua"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pulldown_ua"] == pytest.approx(150, abs=1e-6)
    assert figures["pullup_ua"] == pytest.approx(120, abs=1e-6)
    assert figures["release_down_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["release_up_us"] == pytest.approx(1.5, abs=0.02)
    assert figures["trip_down_mv"] == pytest.approx(12.0, abs=0.02)
    assert figures["trip_up_mv"] == pytest.approx(11.0, abs=0.02)
    assert figures["pulldown_10mv_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pullup_10mv_ua"] == pytest.approx(0.0, abs=1e-6)


def test_pushpull_current_at_the_budget_error():
    figures = measure.pushpull_response(*pushpull_run(trip_down=9.5e-3, trip_up=9.8e-3))
    assert figures["pulldown_10mv_ua"] == pytest.approx(10 + 0.5 * 150, abs=0.5)
    assert figures["pullup_10mv_ua"] == pytest.approx(10 + 0.2 * 120, abs=0.5)


def test_pushpull_rest_counts_a_driver_left_on():
    time, stimulus, supply, gate = pushpull_run()
    gate = [value + (50e-6 if moment < 10e-6 else 0.0) for moment, value in zip(time, gate)]
    assert measure.pushpull_response(time, stimulus, supply, gate)["rest_ua"] == pytest.approx(51.0, abs=1e-6)


@pytest.mark.parametrize("light, heavy", [({}, {"rest": 1.5e-6, "down": 90e-6, "release_up": 3e-6, "trip_down": 9e-3}),
                                          ({"rest": 1.5e-6, "down": 90e-6, "release_up": 3e-6, "trip_down": 9e-3}, {})])
def test_pushpull_takes_the_worse_load(tmp_path, light, heavy):
    write_pushpull(tmp_path, "light", **light)
    write_pushpull(tmp_path, "heavy", **heavy)
    figures = measure.pushpull(tmp_path)
    assert figures["rest_ua"] == pytest.approx(1.5, abs=1e-6)
    assert figures["pulldown_ua"] == pytest.approx(90, abs=1e-6)
    assert figures["pullup_ua"] == pytest.approx(120, abs=1e-6)
    assert figures["release_up_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["trip_down_mv"] == pytest.approx(9.0, abs=0.02)
    assert figures["trip_up_mv"] == pytest.approx(11.0, abs=0.02)


def test_pushpull_still_on_after_the_window_reads_the_whole_window():
    figures = measure.pushpull_response(*pushpull_run(release_down=9.5e-6))
    assert figures["release_down_us"] == pytest.approx(10.0, abs=1e-9)
    assert figures["release_up_us"] == pytest.approx(1.5, abs=0.02)


def test_pushpull_on_at_rest_trips_at_zero():
    time, stimulus, supply, gate = pushpull_run()
    gate = [150e-6 if 60e-6 <= moment < 110e-6 else value for moment, value in zip(time, gate)]
    assert measure.pushpull_response(time, stimulus, supply, gate)["trip_down_mv"] == pytest.approx(0.0, abs=0.01)


def test_pushpull_never_tripping_fails():
    with pytest.raises(MeasureError):
        measure.pushpull_response(*pushpull_run(trip_up=25e-3))


def test_pushpull_missing_or_garbled_table_fails(tmp_path):
    write_pushpull(tmp_path, "light")
    with pytest.raises(MeasureError):
        measure.pushpull(tmp_path)
    (tmp_path / "heavy.txt").write_text("time v(hold) i(vppvdd)\n0 0 1e-6\n1e-9 0 x\n")
    with pytest.raises(MeasureError):
        measure.pushpull(tmp_path)


def test_loopterm_reads_the_heavy_runs_alone(tmp_path):
    frequency = grid(10, 1e8, 40)
    write_tian_runs(tmp_path, "heavy", lambda f: two_pole(f, 1000, 10, 2e4), frequency)
    figures = measure.loopterm(tmp_path)
    assert set(figures) == {"pm_heavy_deg", "crossover_heavy_khz", "gain_margin_heavy_db", "dc_gain_heavy_db"}
    assert figures["pm_heavy_deg"] == pytest.approx(exact_margin(1000, 10, 2e4)[0], abs=0.5)


def test_loopterm_fails_without_its_current_run(tmp_path):
    write_tian_runs(tmp_path, "heavy", lambda f: two_pole(f), grid(10, 1e8, 40))
    (tmp_path / "heavy_i.txt").unlink()
    with pytest.raises(MeasureError):
        measure.loopterm(tmp_path)


# undershoot, overshoot, droop and time constant of each case
CASES = {"both": (0.008, 0.006, 0.001, 1e-6), "controller": (0.012, 0.009, 0.002, 2e-6),
         "pushpull": (0.014, 0.010, 0.003, 3e-6), "none": (0.020, 0.015, 0.004, 4e-6)}


def write_cases(folder, cases):
    for case, (undershoot, overshoot, droop, tau) in cases.items():
        write_step_table(folder, *step_waveform(undershoot, overshoot, droop, tau), name=f"{case}.txt")


def test_techniques_reads_each_case_from_its_own_run(tmp_path):
    write_cases(tmp_path, CASES)
    figures = measure.techniques(tmp_path)
    for case, (undershoot, overshoot, droop, tau) in CASES.items():
        assert figures[f"undershoot_{case}_mv"] == pytest.approx(1e3 * undershoot, abs=0.05)
        assert figures[f"overshoot_{case}_mv"] == pytest.approx(1e3 * overshoot, abs=0.05)
        assert figures[f"settle_1mv_{case}_us"] == pytest.approx(
            0.2 + 1e6 * tau * math.log((undershoot - droop) / 0.001), abs=0.02)
        assert figures[f"load_regulation_{case}_mv_per_ma"] == pytest.approx(1e3 * droop / 9.9, rel=1e-3)
    assert figures["undershoot_gain_mv"] == pytest.approx(12, abs=0.1)
    assert figures["undershoot_reduction_pct"] == pytest.approx(60, abs=0.5)


def test_techniques_gain_turns_negative_when_the_cases_swap(tmp_path):
    write_cases(tmp_path, {**CASES, "both": CASES["none"], "none": CASES["both"]})
    figures = measure.techniques(tmp_path)
    assert figures["undershoot_gain_mv"] == pytest.approx(-12, abs=0.1)
    assert figures["undershoot_reduction_pct"] == pytest.approx(-150, abs=2)


@pytest.mark.parametrize("droop", [0.003, -0.003])
def test_load_regulation_keeps_its_sign(droop):
    time, vout, load = step_waveform(undershoot=0.01, overshoot=0.01, droop=droop)
    assert measure.load_regulation(time, vout, load) == pytest.approx(droop / 9.9e-3, rel=1e-3)


def test_techniques_refuses_an_output_that_does_not_dip_without_either(tmp_path):
    write_cases(tmp_path, {**CASES, "none": (-0.004, 0.0, -0.002, 1e-6)})
    with pytest.raises(MeasureError, match="both techniques off"):
        measure.techniques(tmp_path)


@pytest.mark.parametrize("missing", list(CASES))
def test_techniques_without_a_case_fails(tmp_path, missing):
    write_cases(tmp_path, {case: shape for case, shape in CASES.items() if case != missing})
    with pytest.raises(MeasureError, match="missing"):
        measure.techniques(tmp_path)


@pytest.mark.parametrize("garble", ["column", "word"])
def test_techniques_with_a_garbled_table_fails(tmp_path, monkeypatch, capsys, garble):
    write_cases(tmp_path, CASES)
    path = tmp_path / "pushpull.txt"
    lines = path.read_text().splitlines()
    if garble == "column":
        lines[0] = "time v(vout) i(vsupply)"
    else:
        lines[9000] = lines[9000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "techniques"]) == 1
    assert "=" not in capsys.readouterr().out
