"""Runs the datasheet's decks through signoff sim and draws their curves into doc/datasheet/."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from project import ROOT, ProjectError, netlist_text, source_commit

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

MAIN_CONFIG = "signoff/paurex.toml"
DATASHEET_CONFIG = "datasheet/paurex.toml"
STEP_CORNERS = ["tt", "ss_cold", "ff_hot"]

# run name: configuration, benches and corners
RUNS = {
    "step": (DATASHEET_CONFIG, ["stepctl"], STEP_CORNERS),
    "psrr": (DATASHEET_CONFIG, ["psrrcurve"], ["tt"]),
    "tt": (MAIN_CONFIG, ["loop", "wake"], ["tt"]),
    "noise": (DATASHEET_CONFIG, ["noisecurve"], ["tt"]),
}

WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100

# table of the noisecurve deck, load label, and the band that the curve must span in Hz
NOISE_LOADS = {"noise_light.txt": "0.1 mA", "noise_heavy.txt": "10 mA"}
NOISE_BAND = (10.0, 1e6)

# matplotlib is imported inside the drawing functions, because CI runs the tests of this file without it


class CurveError(Exception):
    pass


def command(name, out):
    config, benches, corners = RUNS[name]
    return ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", "3", "--out", f"{out}/{name}"]


def run_folder(out, name, bench, corner):
    folder = Path(out) / name / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder}: missing, so {bench} did not run at {corner}")
    return folder


def step_figures(out, corners=STEP_CORNERS):
    """Undershoot and overshoot in mV with the controller on and off, by corner."""
    figures = {}
    for corner in corners:
        try:
            figures[corner] = measure.stepctl(run_folder(out, "step", "stepctl", corner))
        except MeasureError as error:
            raise CurveError(f"stepctl at {corner}: {error}") from None
    return figures


def caption(name, corner, commit):
    text = " ".join(command(name, "build/datasheet"))
    return f"{text} (make datasheet), corner {corner}, commit {commit}; {netlist_text(RUNS[name][0])}"


def draw_step(out, corner, figures, path, note):
    import matplotlib.pyplot as plt

    on = measure.read_table(run_folder(out, "step", "stepctl", corner) / "step_on.txt")
    off = measure.read_table(run_folder(out, "step", "stepctl", corner) / "step_off.txt")
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharey=True)
    for axis, start, label in ((axes[0], 99e-6, "0.1 to 10 mA at 100 us"), (axes[1], 199e-6, "10 to 0.1 mA at 200 us")):
        for table, state, style in ((on, "on", "-"), (off, "off", "--")):
            chosen = [(t, v) for t, v in zip(table["time"], table["v(vout)"]) if start <= t <= start + 6e-6]
            axis.plot([1e6 * (t - start - 1e-6) for t, _ in chosen], [1e3 * v for _, v in chosen], style,
                      label=f"controller {state}")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time from the edge (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("vout (mV)")
    axes[0].legend(fontsize=8)
    values = figures[corner]
    figure.suptitle(f"Load step at {corner}, 100 ns edges, 1 uF with 0.3 ohm\nundershoot "
                    f"{values['undershoot_on_mv']:.2f} mV with the controller, {values['undershoot_off_mv']:.2f} mV "
                    "without", fontsize=9)
    finish(figure, path, note)


def draw_loop(out, path, note):
    import matplotlib.pyplot as plt
    import numpy

    folder = run_folder(out, "tt", "loop", "tt")
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True)
    margins = measure.loop(folder)
    for name, load in (("light", "0.1 mA"), ("heavy", "10 mA")):
        voltage = measure.read_table(folder / f"{name}_v.txt")
        current = measure.read_table(folder / f"{name}_i.txt")
        gain = numpy.array(measure.tian_loop_gain(voltage["v(driver)"], voltage["v(load)"], current["i(vprobe)"]))
        frequency = voltage["frequency"]
        label = (f"{load}: {margins[f'pm_{name}_deg']:.1f} deg at "
                 f"{margins[f'crossover_{name}_khz']:.0f} kHz")
        gain_axis.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), label=label)
        phase_axis.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), label=label)
    gain_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Loop gain at tt, broken at the pass gate, controller active", fontsize=9)
    finish(figure, path, note)


def draw_psrr(out, path, note):
    import matplotlib.pyplot as plt
    import numpy

    table = measure.read_table(run_folder(out, "psrr", "psrrcurve", "tt") / "psrr.txt")
    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axis.semilogx(table["frequency"], -20 * numpy.log10(numpy.abs(numpy.array(table["v(vout)"]))))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Supply rejection at tt and 10 mA, 1 uF with 0.3 ohm", fontsize=9)
    finish(figure, path, note)


def noise_curves(out, corner="tt"):
    """Output noise density in nV/sqrt(Hz) against frequency, by load."""
    folder = run_folder(out, "noise", "noisecurve", corner)
    curves = {}
    for name, load in NOISE_LOADS.items():
        try:
            table = measure.read_table(folder / name)
        except MeasureError as error:
            raise CurveError(f"noisecurve at {corner}: {error}") from None
        if "onoise_spectrum" not in table or "frequency" not in table:
            raise CurveError(f"noisecurve at {corner}: {name} has no frequency and onoise_spectrum columns")
        frequency, density = table["frequency"], table["onoise_spectrum"]
        if frequency[0] > NOISE_BAND[0] or frequency[-1] < NOISE_BAND[1]:
            raise CurveError(f"noisecurve at {corner}: {name} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                             f"not {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
        if min(density) <= 0:
            raise CurveError(f"noisecurve at {corner}: {name} has a density of zero or below")
        curves[load] = (frequency, [1e9 * value for value in density])
    return curves


def draw_noise(out, path, note):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for load, (frequency, density) in noise_curves(out).items():
        axis.loglog(frequency, density, label=load)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Output noise density at tt, 1 uF with 0.3 ohm", fontsize=9)
    finish(figure, path, note)


def draw_wake(out, path, note):
    import matplotlib.pyplot as plt

    table = measure.read_table(run_folder(out, "tt", "wake", "tt") / "wake.txt")
    time = [1e6 * t for t in table["time"]]
    figures = measure.wake_response(table["time"], table["v(vout)"], table["v(en)"], table["v(ready)"],
                                    table["i(vvdd)"])
    figure, (voltage_axis, current_axis) = plt.subplots(2, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=True)
    for name in ("v(en)", "v(ready)", "v(vout)"):
        voltage_axis.plot(time, table[name], label=name[2:-1])
    current_axis.plot(time, [-1e3 * value for value in table["i(vvdd)"]])
    voltage_axis.set_ylabel("voltage (V)")
    voltage_axis.legend(fontsize=8, loc="right")
    current_axis.set_ylabel("supply current (mA)")
    current_axis.set_xlabel("time (us)")
    for axis in (voltage_axis, current_axis):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Wake-up at tt and 1 mA: ready {figures['ready_us']:.1f} us after en, "
                    f"output within 1% after {figures['wake_us']:.1f} us", fontsize=9)
    finish(figure, path, note)


def finish(figure, path, note):
    import matplotlib.pyplot as plt
    import textwrap

    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 140)), fontsize=5.5, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def index_page(out, figures, commit, notes):
    title = "Datasheet curves"
    text = [f".. generated by make datasheet (datasheet/curves.py) from the runs in {out} at commit {commit}; "
            "rerun it rather than edit this page", "",
            title, "=" * len(title), "",
            f"Every curve is simulated as the sign-off simulates the regulator, with {netlist_text(MAIN_CONFIG)}. "
            "The caption of each curve names its run.", "",
            "The load step runs twice in one deck at each corner. The first run holds en_ctl high, and the second "
            "takes en_ctl low through its 1 k source 1 us into the run, 99 us before the load rises. "
            "The controller is switched off within the transient because an operating point found with it off "
            "fell below ground at ss_cold.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 16 14 14 14 14", "",
            "   * - Corner", "     - Undershoot, controller on (mV)", "     - Undershoot, controller off (mV)",
            "     - Overshoot, controller on (mV)", "     - Overshoot, controller off (mV)"]
    for corner, values in figures.items():
        text += [f"   * - {corner}"] + [f"     - {values[name]:.2f}" for name in
                                        ("undershoot_on_mv", "undershoot_off_mv", "overshoot_on_mv", "overshoot_off_mv")]
    text.append("")
    for name, caption_text in notes.items():
        text += [f".. figure:: {name}", "", f"   {caption_text}", ""]
    return "\n".join(text).rstrip() + "\n"


def draw_run(name, out, doc, commit):
    """Draws the curves of one run and returns their captions by file name."""
    notes = {}
    if name == "step":
        figures = step_figures(out)
        for corner in STEP_CORNERS:
            notes[f"step_{corner}.png"] = caption("step", corner, commit)
            draw_step(out, corner, figures, doc / f"step_{corner}.png", notes[f"step_{corner}.png"])
    elif name == "tt":
        notes["loop_tt.png"] = caption("tt", "tt", commit)
        draw_loop(out, doc / "loop_tt.png", notes["loop_tt.png"])
        notes["wake_tt.png"] = caption("tt", "tt", commit)
        draw_wake(out, doc / "wake_tt.png", notes["wake_tt.png"])
    elif name == "psrr":
        notes["psrr_tt.png"] = caption("psrr", "tt", commit)
        draw_psrr(out, doc / "psrr_tt.png", notes["psrr_tt.png"])
    elif name == "noise":
        notes["noise_tt.png"] = caption("noise", "tt", commit)
        draw_noise(out, doc / "noise_tt.png", notes["noise_tt.png"])
    return notes


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--doc", default="doc/datasheet")
    parser.add_argument("--draw-only", action="store_true", help="draw from the runs already in --out")
    parser.add_argument("--only", action="append", choices=list(RUNS),
                        help="run and draw these runs alone and leave the index page as it is")
    args = parser.parse_args(argv[1:])
    os.chdir(ROOT)
    names = args.only or list(RUNS)
    try:
        commit = source_commit()
        if not args.draw_only:
            for name in names:
                words = command(name, args.out)
                words[0] = os.environ.get("SIGNOFF", "signoff")
                print(" ".join(words), flush=True)
                if subprocess.run(words).returncode:
                    raise CurveError(f"signoff sim of the {name} run failed")

        doc = Path(args.doc)
        doc.mkdir(parents=True, exist_ok=True)
        notes = {}
        for name in names:
            notes.update(draw_run(name, args.out, doc, commit))
        if not args.only:
            (doc / "index.rst").write_text(index_page(args.out, step_figures(args.out), commit, notes))
    except (CurveError, MeasureError, ProjectError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    for name in notes:
        print(f"wrote {doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
