"""Block runs that give the regulator model its parameters at one corner.

Each block is simulated through the corner header and the netlist that the sign-off gives a command
bench, and loaded with its next stage: the amplifier drives the pass device, the pass device's drain is
held at the output voltage, and the controller sees the amplifier's feedback devices. The amplifier's
load-tracking zero (xcz, xmz and the switch xmw) has runs of its own, and while the node's response is
read its far plate follows the node, so the branch carries no current. The push-pull driver loads the
feedback devices and the gate in every deck that holds the amplifier, and its own deck reads its current
into the gate through a probe.
"""

import cmath
import math
import re
import subprocess
from pathlib import Path

from measure import read_table
from trim import TrimError, check_log

OUTPUT = 1.2
REFERENCE = 0.6
DVDD = 1.2
NOMINAL_LOAD = 1e-3
LIGHT_LOAD = 0.1e-3
HEAVY_LOAD = 10e-3

# grids of the pass device's table and of the limit's table
PASS_OUTPUTS = (0.0, 0.6, 1.2)
GATE_STEP = 0.01
LIMIT_OUTPUTS = (0.0, 0.3, 0.6, 0.9, 1.2)
LIMIT_STEP = 1e-3
LIMIT_TOP = 80e-3

# the amplifier's output current is read within this error of its 1 mA point for gm, and at this
# error for its limits, which the output at 0 V sets at wake-up
GM_SPAN = 2e-3
SATURATION_ERROR = 0.6

# span of the node's AC response to the error input, about its pole and the mirrors' lag
NODE_FREQUENCIES = (1e3, 1e9)

# the gate's capacitance is read where the driver's conductance is small against it
GATE_FREQUENCY = 10e6

# xmz's conductance is read from two sweeps with its far plate this far either side of vdd; in weak
# inversion 5 mV reads 0.6% high
ZERO_SPAN = 5e-3
# its capacitor, and its conductance at each load, by AC
ZERO_FREQUENCY = 1e3
ZERO_LOADS = {"100ua": LIGHT_LOAD, "1ma": NOMINAL_LOAD, "10ma": HEAVY_LOAD}
# the model's conductance must match the AC one this closely at each load
ZERO_TOLERANCE = 0.05
# floor of xmz's current, whose logarithm the model interpolates
ZERO_FLOOR = 1e-15
# the switch counts as open once the branch carries half of xmz's current alone
SWITCH_LEVEL = 0.5

# push-pull driver: fb swept this far either side of vrefp for its trips, which are read where its current
# passes the first level; its swing is taken this far past the 1 mA trips, and its tables at the full
# error, where both sides stay on up to the top of the limit's grid
PUSHPULL_KNEE_SLACK = 0.15
PUSHPULL_SPAN = 20e-3
PUSHPULL_SWEEP_STEP = 0.05e-3
PUSHPULL_ON = 10e-6
PUSHPULL_OVERDRIVE = 4e-3
PUSHPULL_FULL = 30e-3
# fb steps to the overdrive at each time, with 100 ns edges, and back to the middle between the trips;
# the drawn driver's nodes carry about 0.25 pF of wiring and take up to 15 us to swing at ss_cold
PUSHPULL_STEPS = {"down": (2e-6, 32e-6), "up": (52e-6, 82e-6)}
PUSHPULL_EDGE = 100e-9
PUSHPULL_STOP = 102e-6


class BlockError(Exception):
    pass


# decks

def deck(title, header, netlist, body, control):
    return "\n".join([f"* {title}", header.rstrip(), f".include {netlist}", "", *body, "",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
                      *control, ".endc", ".end"]) + "\n"


def enables(*names):
    """Enables at dvdd through 1 k, each into its level shifter."""
    lines = ["vlogic dvdd 0 {dvdd}", "renable dvdd enable 1k"]
    for name in names:
        lines.append(f"xls{name} vdd dvdd 0 enable {name}_on {name}_off lvlshift")
    return lines


def pass_deck(header, netlist):
    body = ["vsupply vdd 0 {vdd}",
            "xpass vdd 0 gate vout isen ilim pass",
            "vgate gate 0 {vdd}",
            f"vout vout 0 {OUTPUT}",
            "* the sense drains at the diodes' voltages",
            "vsen isen 0 0.6",
            "vlim ilim 0 0.6"]
    control = []
    for output in PASS_OUTPUTS:
        control += [f"alter vout dc={output}", f"dc vgate 0 $vdd_value {GATE_STEP}",
                    f"wrdata pass_{_label(output)}.txt i(vout)", "destroy all"]
    return deck("pass device, drain current against gate", header, netlist, body,
                ["let supply = @vsupply[dc]", 'set vdd_value = "$&supply"'] + control)


def amplifier_body(pushpull_gate="gate"):
    return ["vsupply vdd 0 {vdd}", *enables("bias", "amp", "ctl"),
            "xbias vdd 0 bias_on bias_off ibias bias",
            "xea vdd 0 vrefp fb gate ibias amp_on amp_off fbgp fbgn ilim vout ea",
            "xpass vdd 0 gate vout isen ilim pass",
            "* the controller and the push-pull driver load the feedback devices; both ends of its rf are held",
            "xrefctl vdd 0 vref vrefp isen fbgp fbgn ctl_on ctl_off refctl",
            f"xpushpull vdd 0 fbgp fbgn {pushpull_gate} ibias ilim ctl_on ctl_off pushpull",
            f"vref vref 0 {REFERENCE}",
            f"vrefp vrefp 0 {REFERENCE}",
            f"vfb fb 0 {REFERENCE}",
            f"vout vout 0 {OUTPUT}",
            "* the node and the gate can each be held by a source, through 1 mohm, or left free at 1 tohm",
            "vnode nodeheld 0 {vdd}",
            "rnode xea.eo nodeheld 1e12",
            "vgate gateheld 0 {vdd}",
            "rgate gate gateheld 1e12"]


def amplifier_deck_body():
    return [*amplifier_body(),
            "* the zero's far plate can follow the node through 1 mohm, or be left free at 1 tohm",
            "ezero zerofollow 0 xea.eo 0 1",
            "rzero xea.zc zerofollow 1e12"]


def amplifier_deck(header, netlist):
    control = [
        "* open loop: node and gate free",
        f"dc vfb {REFERENCE - 0.03} {REFERENCE + 0.03} 0.1m",
        f"meas dc fb_nominal find v(fb) when i(vout)={NOMINAL_LOAD:g}",
        f"meas dc node_nominal find v(xea.eo) when i(vout)={NOMINAL_LOAD:g}",
        f"meas dc gate_nominal find v(gate) when i(vout)={NOMINAL_LOAD:g}",
        'set fb_value = "$&fb_nominal"',
        'set node_value = "$&node_nominal"',
        'set gate_value = "$&gate_nominal"',
        "destroy all",

        "* node held at its 1 mA value: the output current against the error",
        "alter rnode = 1e-3",
        "alter vnode dc=$node_value",
        f"dc vfb {REFERENCE - SATURATION_ERROR} {REFERENCE + SATURATION_ERROR} 1m",
        "wrdata amp_current.txt i(vnode)",
        "destroy all",

        "* node and gate held at their 1 mA values: the driver's gate current against the node",
        "alter vfb dc=$fb_value",
        "alter rgate = 1e-3",
        "alter vgate dc=$gate_value",
        "dc vnode 0 $vdd_value 5m",
        "wrdata amp_driver.txt i(vgate)",
        "destroy all",

        "* gate capacitance at the 1 mA point, node held",
        "alter vnode dc=$node_value",
        "alter vgate ac=1",
        f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
        "wrdata amp_gate.txt i(vgate)",
        "destroy all",

        "* node response to the error input, node and gate free at the 1 mA point",
        "* the zero's far plate follows the node, so xcz carries no current and only the node is read",
        "alter vgate ac=0",
        "alter rgate = 1e12",
        "alter rnode = 1e12",
        "alter rzero = 1e-3",
        "alter vfb ac=1",
        f"ac dec 20 {NODE_FREQUENCIES[0]:g} {NODE_FREQUENCIES[1]:g}",
        "wrdata amp_node.txt v(xea.eo)",
        "destroy all",
        "alter vfb ac=0",
        "alter rzero = 1e12",

        "* the limit: driver off with the node at vdd, gate swept, output held at each value",
        "alter rnode = 1e-3",
        "alter vnode dc=$vdd_value",
        "alter rgate = 1e-3",
    ]
    for output in LIMIT_OUTPUTS:
        control += [f"alter vout dc={output}", "dc vgate $vdd_value 0 -5m",
                    f"wrdata amp_limit_{_label(output)}.txt i(vgate) i(vout)", "destroy all"]
    return deck("amplifier with the pass device as its load", header, netlist, amplifier_deck_body(),
                ["let supply = @vsupply[dc]", 'set vdd_value = "$&supply"'] + control)


def zero_deck(header, netlist):
    body = [*amplifier_body(),
            "* the zero's far plate is held; the switch's drain can be held at vdd through 1 mohm, or left free",
            "vzero zeroheld 0 0",
            "rzero xea.zc zeroheld 1e-3",
            "vswitch switchheld 0 {vdd}",
            "rswitch xea.zs switchheld 1e-3"]
    sweep = f"dc vgate 0 $vdd_value {GATE_STEP}"
    control = [
        f"let below = supply - {ZERO_SPAN:g}",
        f"let above = supply + {ZERO_SPAN:g}",
        'set below_value = "$&below"',
        'set above_value = "$&above"',
        "* node at vdd, so the driver is off; gate swept with the output in regulation",
        "alter rnode = 1e-3",
        "alter vnode dc=$vdd_value",
        "alter rgate = 1e-3",

        "* xmz alone, saturated with its far plate at 0 V",
        sweep,
        "wrdata zero_saturated.txt i(vzero) i(vout)",
        *(f"meas dc gate_{name} find v(gate) when i(vout)={load:g}" for name, load in ZERO_LOADS.items()),
        *(f'set gate_{name}_value = "$&gate_{name}"' for name in ZERO_LOADS),
        "destroy all",

        "* xmz alone, its far plate either side of vdd",
        "alter vzero dc=$below_value",
        sweep,
        "wrdata zero_below.txt i(vzero)",
        "destroy all",
        "alter vzero dc=$above_value",
        sweep,
        "wrdata zero_above.txt i(vzero)",
        "destroy all",

        "* the branch through the switch, far plate at 0 V",
        "alter rswitch = 1e12",
        "alter vzero dc=0",
        sweep,
        "wrdata zero_switched.txt i(vzero) i(vout)",
        "destroy all",

        "* conductance of xmz and the capacitor, by AC at each load",
        "alter rswitch = 1e-3",
        "alter vzero dc=$vdd_value",
        "alter vzero ac=1",
    ]
    for name in ZERO_LOADS:
        control += [f"alter vgate dc=$gate_{name}_value", f"ac lin 1 {ZERO_FREQUENCY:g} {ZERO_FREQUENCY:g}",
                    f"wrdata zero_ac_{name}.txt i(vzero) i(vnode)", "destroy all"]
    return deck("amplifier's load-tracking zero, gate held", header, netlist, body,
                ["let supply = @vsupply[dc]", 'set vdd_value = "$&supply"'] + control)


def pushpull_deck(header, netlist):
    body = [*amplifier_body("ppgate"),
            "* the driver's current into the gate, and its permit, which can be held at vdd",
            "vppgate gate ppgate 0",
            "vpermit permitheld 0 {vdd}",
            "rpermit xpushpull.permit permitheld 1e12"]
    sweep = f"dc vgate 0 $vdd_value {GATE_STEP}"
    loads = {"100ua": LIGHT_LOAD, "1ma": NOMINAL_LOAD, "10ma": HEAVY_LOAD}
    control = [
        "* node at vdd, so the amplifier's driver is off; gate held with the output in regulation",
        "alter rnode = 1e-3",
        "alter vnode dc=$vdd_value",
        "alter rgate = 1e-3",
        sweep,
        *(f"meas dc gate_{name} find v(gate) when i(vout)={load:g}" for name, load in loads.items()),
        *(f'set gate_{name}_value = "$&gate_{name}"' for name in loads),
        "destroy all",

        "* trips: fb swept about vrefp at each load",
    ]
    for name in loads:
        control += [f"alter vgate dc=$gate_{name}_value",
                    f"dc vfb {REFERENCE - PUSHPULL_SPAN:g} {REFERENCE + PUSHPULL_SPAN:g} {PUSHPULL_SWEEP_STEP:g}",
                    f"wrdata pushpull_trip_{name}.txt i(vppgate)"]
        if name == "1ma":
            control += [f"meas dc fb_down find v(fb) when i(vppgate)={PUSHPULL_ON:g} fall=1",
                        f"meas dc fb_up find v(fb) when i(vppgate)={-PUSHPULL_ON:g} fall=1",
                        f"let down = fb_down - {PUSHPULL_OVERDRIVE:g}",
                        f"let up = fb_up + {PUSHPULL_OVERDRIVE:g}",
                        "let rest = (fb_down + fb_up) / 2",
                        'set down_value = "$&down"',
                        'set up_value = "$&up"',
                        'set rest_value = "$&rest"']
        control.append("destroy all")

    control += [
        "* pull-up and pull-down against the gate at the full error, permit held",
        f"alter vfb dc={REFERENCE + PUSHPULL_FULL:g}",
        sweep,
        "wrdata pushpull_up.txt i(vppgate)",
        "destroy all",
        "alter rpermit = 1e-3",
        f"alter vfb dc={REFERENCE - PUSHPULL_FULL:g}",
        sweep,
        "wrdata pushpull_down.txt i(vppgate)",
        "destroy all",

        "* permit free at each output",
        "alter rpermit = 1e12",
    ]
    for output in LIMIT_OUTPUTS:
        control += [f"alter vout dc={output}", sweep,
                    f"wrdata pushpull_permit_{_label(output)}.txt i(vppgate) i(vout)", "destroy all"]

    steps = [(0.0, "$rest_value")]
    for level, (start, stop) in zip(("$down_value", "$up_value"), PUSHPULL_STEPS.values()):
        steps += [(start, "$rest_value"), (start + PUSHPULL_EDGE, level), (stop, level),
                  (stop + PUSHPULL_EDGE, "$rest_value")]
    steps.append((PUSHPULL_STOP, "$rest_value"))
    wave = " ".join(f"{moment:.9g} {level}" for moment, level in steps)
    control += [
        "* swing and return at the 1 mA gate",
        f"alter vout dc={OUTPUT}",
        "alter vgate dc=$gate_1ma_value",
        f"alter @vfb[pwl] = [ {wave} ]",
        f"tran 5n {PUSHPULL_STOP:g} 0 5n",
        "wrdata pushpull_swing.txt v(fb) i(vppgate)",
    ]
    return deck("push-pull driver, gate held", header, netlist, body,
                ["let supply = @vsupply[dc]", 'set vdd_value = "$&supply"'] + control)


def bias_deck(header, netlist):
    body = ["vsupply vdd 0 {vdd}", "vlogic dvdd 0 {dvdd}",
            "venable enablesource 0 pwl(0 0 1u 0 1.001u {dvdd})",
            "renable enablesource enable 1k",
            "xlsbias vdd dvdd 0 enable bias_on bias_off lvlshift",
            "xbias vdd 0 bias_on bias_off biasout bias",
            "vbias biasout ibias 0",
            "* its load, the amplifier's input diode; the amplifier itself parks this net while it is off",
            "xinput ibias ibias vdd vdd sg13_hv_pmos w=4u l=2u"]
    control = ["tran 10n 21u 0 20n", "wrdata bias.txt i(vbias)"]
    return deck("bias start-up into the amplifier's input", header, netlist, body, control)


def controller_deck(header, netlist):
    body = ["vsupply vdd 0 {vdd}", *enables("bias", "amp", "ctl"),
            "xbias vdd 0 bias_on bias_off ibias bias",
            "xea vdd 0 vrefp fbforced driver ibias amp_on amp_off fbgp fbgn ilim vout ea",
            "xrefctl vdd 0 vref vrefp isen fbgp fbgn ctl_on ctl_off refctl",
            "xpass vdd 0 gate vout isen ilim pass",
            "xpushpull vdd 0 fbgp fbgn gate ibias ilim ctl_on ctl_off pushpull",
            "cdriver driver 0 2.5p",
            f"vreference vref0 0 {REFERENCE}", "rreference vref0 vref 5k", "creference vref 0 10p",
            f"vfb fbforced 0 {REFERENCE}",
            "vgate gate 0 {vdd-0.8}",
            f"vout vout 0 {OUTPUT}"]
    control = ["dc vgate 0.5 $vdd_value 2m",
               f"meas dc gate_nominal find v(gate) when i(vout)={NOMINAL_LOAD:g}",
               f"meas dc gate_light find v(gate) when i(vout)={LIGHT_LOAD:g}",
               f"meas dc gate_heavy find v(gate) when i(vout)={HEAVY_LOAD:g}",
               'set gate_value = "$&gate_nominal"',
               'set light_value = "$&gate_light"',
               'set heavy_value = "$&gate_heavy"',
               "destroy all",
               "alter vgate dc=$gate_value",
               f"dc vfb {REFERENCE - 0.02} {REFERENCE + 0.02} 1m",
               "wrdata ctl_error.txt v(vrefp) v(vref0) v(fbforced)",
               "destroy all",
               "dc vgate $light_value $heavy_value -5m",
               "wrdata ctl_load.txt v(vrefp) v(vref0) i(vout)"]
    return deck("reference controller, fb forced", header, netlist, body,
                ["let supply = @vsupply[dc]", 'set vdd_value = "$&supply"'] + control)


def divider_deck(header, netlist):
    body = ["vsupply vdd 0 {vdd}", "vlogic dvdd 0 {dvdd}", f"vout vout 0 {OUTPUT}",
            "xdivider vout fb 0 t0 t0b t1 t1b t2 t2b t3 t3b divider",
            "* the amplifier's fb input is a gate: no dc load"]
    for bit in range(4):
        body += [f"vtrim{bit} trimsource{bit} 0 0", f"rtrim{bit} trimsource{bit} trim{bit} 1k",
                 f"xlst{bit} vdd dvdd 0 trim{bit} t{bit} t{bit}b lvlshift"]
    control = []
    for code in range(16):
        control += [f"alter vtrim{bit} dc={DVDD if code >> bit & 1 else 0}" for bit in range(4)]
        control += ["op", f"let fb_{code} = v(fb)", f"let current_{code} = -i(vout)",
                    f"print fb_{code} current_{code}", "destroy all"]
    return deck("divider at each trim code", header, netlist, body, control)


def _label(volts):
    return f"{volts:.1f}".replace(".", "v")


DECKS = {"pass": pass_deck, "amp": amplifier_deck, "zero": zero_deck, "pushpull": pushpull_deck,
         "bias": bias_deck, "ctl": controller_deck, "divider": divider_deck}


# runs

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BlockError(f"{name}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    try:
        check_log(done.stdout + "\n" + done.stderr)
    except TrimError as error:
        raise BlockError(f"{name}: {error}") from None
    return done.stdout


def run_blocks(folder, header, netlist):
    header_text = Path(header).read_text()
    return {name: simulate(folder, name, make(header_text, netlist)) for name, make in DECKS.items()}


# parameters

def _column(table, name, source):
    if name not in table:
        raise BlockError(f"{source}: no column {name}")
    return table[name]


def interpolate(x, y, at):
    """Linear interpolation of y(x) at a point inside the range of x, which must be monotonic."""
    if len(x) != len(y) or len(x) < 2:
        raise BlockError("interpolation needs two points or more")
    pairs = sorted(zip(x, y))
    if not pairs[0][0] <= at <= pairs[-1][0]:
        raise BlockError(f"{at:g} lies outside {pairs[0][0]:g} to {pairs[-1][0]:g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise BlockError("interpolation failed")


def crossing(x, y, level):
    """The x at which y first crosses level."""
    for index in range(1, len(x)):
        y0, y1 = y[index - 1], y[index]
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x[index - 1] + (x[index] - x[index - 1]) * (level - y0) / (y1 - y0)
    raise BlockError(f"no crossing of {level:g}")


def fitted_slope(x, y):
    """Least-squares slope."""
    if len(x) != len(y) or len(x) < 3:
        raise BlockError("a slope needs three points or more")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise BlockError("a slope needs distinct points")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BlockError(f"{name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name}: garbled value {found[0]!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


def pass_parameters(folder, supply):
    """Drain current on a grid of source-gate voltage (rows) and output (columns)."""
    columns = []
    for output in PASS_OUTPUTS:
        table = read_table(folder / f"pass_{_label(output)}.txt")
        gate, current = _column(table, "v-sweep", "pass"), _column(table, "i(vout)", "pass")
        columns.append({round((supply - g) / GATE_STEP): max(i, 0.0) for g, i in zip(gate, current)})
    rows = sorted(set.intersection(*(set(column) for column in columns)))
    points = [row for row in rows if row >= 0]
    if points != list(range(len(points))) or len(points) < 100:
        raise BlockError("the pass sweep does not cover the supply in whole steps")
    table = [[column[row] for column in columns] for row in points]
    # leakage near the off state wanders by tens of pA
    if any(table[row][-1] < table[row - 1][-1] - 1e-9 for row in range(1, len(table))):
        raise BlockError("the pass current falls as the gate opens")
    return {"pass_gate_step": GATE_STEP, "pass_output_step": PASS_OUTPUTS[1] - PASS_OUTPUTS[0],
            "pass_points": len(points), "pass_outputs": len(PASS_OUTPUTS)}, table


def amplifier_parameters(folder, log):
    nominal_fb = printed(log, "fb_nominal")
    nominal_node = printed(log, "node_nominal")
    nominal_gate = printed(log, "gate_nominal")
    offset = REFERENCE - nominal_fb

    # transconductance and its limits, node held at the 1 mA point
    table = read_table(folder / "amp_current.txt")
    fb, current = _column(table, "v-sweep", "amp_current"), _column(table, "i(vnode)", "amp_current")
    error = [REFERENCE - value for value in fb]
    sink = [-value for value in current]
    near = [(e, s) for e, s in zip(error, sink) if abs(e - offset) <= GM_SPAN]
    gm = fitted_slope([e for e, _ in near], [s for _, s in near])
    if gm <= 0:
        raise BlockError(f"the amplifier's gm is {gm:g}: its sign is wrong")
    # the ends of the sweep, where the output at 0 V or far above its target leaves the amplifier
    isink, isource = max(sink), -min(sink)
    if isink <= 0 or isource <= 0:
        raise BlockError("the amplifier's current does not change sign with the error")

    # node response: low-frequency gain, its pole, and the lag of the mirrors at 1 MHz
    table = read_table(folder / "amp_node.txt")
    frequency, response = _column(table, "frequency", "amp_node"), _column(table, "v(xea.eo)", "amp_node")
    gain = abs(response[0])
    pole = crossing(frequency, [abs(value) for value in response], gain / math.sqrt(2))
    ro = gain / gm
    cnode = 1 / (2 * math.pi * pole * ro)
    # phase against the low-frequency response, which lies within half a turn up to 1 MHz
    lag = [-math.degrees(cmath.phase(value / response[0])) for value in response]
    excess = interpolate(frequency, lag, 1e6) - math.degrees(math.atan(1e6 / pole))
    if not 0 < excess < 80:
        raise BlockError(f"the node lags its pole by {excess:.1f} deg at 1 MHz")
    mirror_tau = math.tan(math.radians(excess)) / (2 * math.pi * 1e6)

    # driver: net gate current against the node, gate held at its 1 mA value
    table = read_table(folder / "amp_driver.txt")
    node, gate_current = _column(table, "v-sweep", "amp_driver"), _column(table, "i(vgate)", "amp_driver")
    driver_up, driver_ceiling = max(gate_current), max(gate_current) - min(gate_current)
    balance = crossing(node, gate_current, 0.0)
    near = [(n, i) for n, i in zip(node, gate_current) if abs(i) < 0.25 * driver_up]
    driver_gm = fitted_slope([n for n, _ in near], [i for _, i in near])
    if driver_up <= 0 or driver_gm <= 0:
        raise BlockError("the driver's pull-up or gain has the wrong sign")

    table = read_table(folder / "amp_gate.txt")
    admittance = _column(table, "i(vgate)", "amp_gate")[0]
    cgate = abs(admittance.imag) / (2 * math.pi * GATE_FREQUENCY)

    return {"gm": gm, "ro": ro, "cnode": cnode, "mirror_tau": mirror_tau, "offset": offset,
            "node_zero": None, "node_nominal": nominal_node, "isink": isink, "isource": isource,
            "driver_up": driver_up, "driver_ceiling": driver_ceiling, "driver_gm": driver_gm,
            "driver_shift": nominal_gate - balance, "cgate": cgate}


def limit_parameters(folder, driver_up):
    """Gate current that the limit adds, on a grid of pass current (rows) and output (columns)."""
    columns = []
    for output in LIMIT_OUTPUTS:
        table = read_table(folder / f"amp_limit_{_label(output)}.txt")
        current = _column(table, "i(vout)", "amp_limit")
        gate_current = _column(table, "i(vgate)", "amp_limit")
        if max(current) < LIMIT_TOP:
            raise BlockError(f"the limit sweep at {output} V reaches only {max(current) * 1e3:.1f} mA")
        # the driver is off, so all above its pull-up is the limit's; at 1 mA the limit is idle
        base = interpolate(current, gate_current, NOMINAL_LOAD)
        if abs(base - driver_up) > 0.05 * driver_up:
            raise BlockError(f"the pull-up reads {base:g} A with the node at vdd, against {driver_up:g} A")
        grid = [step * LIMIT_STEP for step in range(round(LIMIT_TOP / LIMIT_STEP) + 1)]
        columns.append([max(interpolate(current, gate_current, at) - base, 0.0) if at > min(current) else 0.0
                        for at in grid])
    table = [list(row) for row in zip(*columns)]
    return {"limit_current_step": LIMIT_STEP, "limit_output_step": LIMIT_OUTPUTS[1] - LIMIT_OUTPUTS[0],
            "limit_points": len(table), "limit_outputs": len(LIMIT_OUTPUTS)}, table


def _gate_sweep(folder, name, supply, columns):
    """Columns of a gate sweep by row of source-gate voltage, rows 0 to the supply."""
    table = read_table(folder / f"{name}.txt")
    gate = _column(table, "v-sweep", name)
    found = [_column(table, column, name) for column in columns]
    rows = {round((supply - g) / GATE_STEP): index for index, g in enumerate(gate)}
    points = sorted(row for row in rows if row >= 0)
    if points != list(range(len(points))) or len(points) < 100:
        raise BlockError(f"{name}: the sweep does not cover the supply in whole steps")
    return [[column[rows[row]] for row in points] for column in found]


def zero_forward(table, source_gate):
    """xmz's saturation current at a source-gate voltage, interpolated in its logarithm as the model does."""
    x = min(max(source_gate / GATE_STEP, 0.0), len(table) - 1.001)
    index = int(x)
    low, high = math.log(table[index]), math.log(table[index + 1])
    return math.exp(low + (x - index) * (high - low))


def zero_conductance(table, slope, source_gate):
    """The model's conductance of xmz with its far plate at vdd."""
    x = min(max(source_gate / GATE_STEP, 1e-9), len(table) - 1.001)
    index = int(math.ceil(x)) - 1
    rise = math.log(table[index + 1]) - math.log(table[index])
    return slope * zero_forward(table, source_gate) * rise / GATE_STEP


def zero_parameters(folder, log, supply):
    """The zero's capacitor, xmz's saturation current by row of source-gate voltage, its slope factor, and
    the pass current above which the switch opens.

    xmz is a long device whose source sits at its bulk, so its current from vdd into the far plate is the
    saturation current at its source-gate voltage less that at the same voltage reduced by the slope
    factor times the far plate's fall below vdd. Near vdd this gives the triode conductance, well below
    the saturation current, and with the far plate above vdd the source and drain swap."""
    saturated, current = _gate_sweep(folder, "zero_saturated", supply, ("i(vzero)", "i(vout)"))
    if max(saturated) <= 0:
        raise BlockError("xmz conducts nothing")
    # tenths of a pA of leakage near the off state
    if any(b < a - 1e-12 for a, b in zip(saturated, saturated[1:])):
        raise BlockError("xmz's current falls as the gate opens")
    table = [max(value, ZERO_FLOOR) for value in saturated]

    # slope factor: the conductance at vdd over the slope of the saturation current, over the load range
    below, = _gate_sweep(folder, "zero_below", supply, ("i(vzero)",))
    above, = _gate_sweep(folder, "zero_above", supply, ("i(vzero)",))
    if not len(below) == len(above) == len(table):
        raise BlockError("the zero's sweeps differ in length")
    ratios = []
    for row in range(1, len(table) - 1):
        if LIGHT_LOAD <= current[row] <= HEAVY_LOAD:
            conductance = (below[row] - above[row]) / (2 * ZERO_SPAN)
            rise = table[row] * (math.log(table[row + 1]) - math.log(table[row - 1])) / (2 * GATE_STEP)
            if rise <= 0:
                raise BlockError("xmz's current is flat within the load range")
            ratios.append(conductance / rise)
    if len(ratios) < 5:
        raise BlockError("the zero's sweep has too few rows in the load range")
    slope = sorted(ratios)[len(ratios) // 2]
    if not 1 < slope < 2.5:
        raise BlockError(f"xmz's slope factor reads {slope:.3f}")

    # the switch: the branch against xmz alone, from the top of the load range up
    switched, = _gate_sweep(folder, "zero_switched", supply, ("i(vzero)",))
    if len(switched) != len(table):
        raise BlockError("the zero's sweeps differ in length")
    start = next((row for row, value in enumerate(current) if value >= HEAVY_LOAD), None)
    if start is None:
        raise BlockError("the zero's sweep never reaches the heavy load")
    passed = [b / a for b, a in zip(switched, table)]
    if passed[start] < 0.9:
        raise BlockError(f"the switch passes {100 * passed[start]:.0f}% of xmz's current at the heavy load")
    try:
        threshold = crossing(current[start:], passed[start:], SWITCH_LEVEL)
    except BlockError:
        raise BlockError("the switch never opens") from None

    # capacitor, and the model's conductance against AC at each load
    figures, capacitance, plate = {}, [], []
    for name in ZERO_LOADS:
        response = read_table(folder / f"zero_ac_{name}.txt")
        frequency = _column(response, "frequency", "zero_ac")[0]
        measured = -_column(response, "i(vzero)", "zero_ac")[0].real
        capacitance.append(abs(_column(response, "i(vnode)", "zero_ac")[0].imag) / (2 * math.pi * frequency))
        # the far plate's own capacitance: all that the plate's source drives, less what reaches the node
        plate.append(abs(_column(response, "i(vzero)", "zero_ac")[0].imag) / (2 * math.pi * frequency) - capacitance[-1])
        modelled = zero_conductance(table, slope, supply - printed(log, f"gate_{name}"))
        if measured <= 0 or abs(modelled - measured) > ZERO_TOLERANCE * measured:
            raise BlockError(f"xmz's conductance at {name} is {modelled:g} S in the model, {measured:g} S by AC")
        figures[f"zero_conductance_{name}"] = modelled
    if max(capacitance) > 1.01 * min(capacitance):
        raise BlockError("the zero's capacitor changes with the load")
    plate_capacitance = sum(plate) / len(plate)
    if plate_capacitance < -0.01 * min(capacitance):
        raise BlockError(f"the far plate's own capacitance reads {plate_capacitance:g} F")

    return {"zero_capacitance": sum(capacitance) / len(capacitance), "zero_plate": max(plate_capacitance, 0.0),
            "zero_slope": slope,
            "zero_gate_step": GATE_STEP, "zero_points": len(table), "zero_threshold": threshold, **figures}, table


def _trip(fb, current, level):
    """The fb at which the driver's current passes level, the pull-down's (level > 0) turning off as fb rises
    and the pull-up's (level < 0) turning on."""
    on = [value > level if level > 0 else value < level for value in current]
    if all(on) or not any(on) or on[0] != (level > 0):
        raise BlockError(f"the push-pull's current does not pass {1e6 * level:g} uA once on the fb sweep")
    index = on.index(level < 0)
    return crossing(fb[index - 1:index + 1], current[index - 1:index + 1], level)


def _swing(time, current, start, stop):
    """Times from the middle of the edge at start to the current's half of its level before stop, and from
    the middle of the edge at stop to its fall below that half."""
    final = sum(value for moment, value in zip(time, current) if stop - 1e-6 <= moment <= stop)
    final /= sum(1 for moment in time if stop - 1e-6 <= moment <= stop)
    middle = PUSHPULL_EDGE / 2
    rise = [moment for moment, value in zip(time, current) if start < moment < stop and abs(value) >= abs(final) / 2]
    fall = [moment for moment, value in zip(time, current)
            if moment > stop + middle and abs(value) < abs(final) / 2]
    if abs(final) < 2 * PUSHPULL_ON or not rise or not fall:
        raise BlockError("the push-pull's swing run does not turn the driver on and off")
    return final, rise[0] - start - middle, fall[0] - stop - middle


def pushpull_parameters(folder, log, supply, offset):
    """Trips against the model's error, their shift with the pass current, the pull currents by row of
    source-gate voltage, the permit on the limit's grid, and the rate and knee of each node's swing.

    Each node integrates the error past its trip and sits between its rail and its clamp; the drive's
    current rises as the square of the node's travel beyond a knee. The swing run gives the time to half
    the current after the error steps past the trip, and after it steps back, and these two give the rate
    and the knee: knee + r (1 - knee) = rate o_on t_on and (1 - r)(1 - knee) = rate o_off t_off, r = 1/sqrt(2)."""
    values = {}
    trips = {"down": [], "up": []}
    loads = (LIGHT_LOAD, NOMINAL_LOAD, HEAVY_LOAD)
    for name in ("100ua", "1ma", "10ma"):
        table = read_table(folder / f"pushpull_trip_{name}.txt")
        fb, current = _column(table, "v-sweep", "pushpull_trip"), _column(table, "i(vppgate)", "pushpull_trip")
        trips["down"].append(_trip(fb, current, PUSHPULL_ON))
        trips["up"].append(_trip(fb, current, -PUSHPULL_ON))
    for side in ("down", "up"):
        error = [REFERENCE - value - offset for value in trips[side]]
        slope = fitted_slope(loads, error)
        values[f"pushpull_trip_{side}"] = sum(e - slope * i for e, i in zip(error, loads)) / len(error)
        values[f"pushpull_trip_{side}_load"] = slope
        values[f"pushpull_trip_{side}_1ma"] = error[1]
    if not values["pushpull_trip_up"] < 0 < values["pushpull_trip_down"]:
        raise BlockError("the push-pull's trips do not lie either side of the amplifier's operating point")

    # permit: the free pull-down over the held one, on the limit's grid
    down, = _gate_sweep(folder, "pushpull_down", supply, ("i(vppgate)",))
    up, = _gate_sweep(folder, "pushpull_up", supply, ("i(vppgate)",))
    up = [-value for value in up]
    if min(len(down), len(up)) < 2 or max(down) <= 0 or max(up) <= 0:
        raise BlockError("the push-pull's gate sweeps carry no current")
    grid = [step * LIMIT_STEP for step in range(round(LIMIT_TOP / LIMIT_STEP) + 1)]
    columns = []
    for output in LIMIT_OUTPUTS:
        free, passed = _gate_sweep(folder, f"pushpull_permit_{_label(output)}", supply, ("i(vppgate)", "i(vout)"))
        if len(free) != len(down):
            raise BlockError("the push-pull's sweeps differ in length")
        rows = [row for row in range(len(down)) if down[row] > 0.5 * max(down)]
        pairs = sorted((passed[row], min(max(free[row] / down[row], 0.0), 1.0)) for row in rows)
        if pairs[-1][0] < LIMIT_TOP:
            raise BlockError(f"the permit sweep at {output} V reaches only {pairs[-1][0] * 1e3:.1f} mA")
        if pairs[0][1] < 0.9 or pairs[-1][1] > 0.1:
            raise BlockError(f"the permit at {output} V does not fall from on to off over the limit's grid")
        columns.append([interpolate([p for p, _ in pairs], [r for _, r in pairs], max(at, pairs[0][0]))
                        for at in grid])
    tables = {"pushpull_permit": [list(row) for row in zip(*columns)]}
    values["pushpull_permit_0v0"] = crossing(grid, columns[0], 0.5)
    values["pushpull_permit_1v2"] = crossing(grid, columns[-1], 0.5)

    # swing and return at the 1 mA gate
    gate = printed(log, "gate_1ma")
    table = read_table(folder / "pushpull_swing.txt")
    time, fb = _column(table, "time", "pushpull_swing"), _column(table, "v(fb)", "pushpull_swing")
    current = _column(table, "i(vppgate)", "pushpull_swing")
    rest = fb[0]
    half = math.sqrt(0.5)
    for side, (start, stop) in PUSHPULL_STEPS.items():
        level = interpolate(time, fb, (start + stop) / 2)
        trip = trips[side][1]
        final, rise, fall = _swing(time, current, start, stop)
        if (final > 0) != (side == "down"):
            raise BlockError(f"the push-pull's {side} step drives the wrong side")
        overdrive, back = abs(level - trip), abs(rest - trip)
        if (level - trip) * (rest - trip) >= 0:
            raise BlockError(f"the {side} step does not cross its trip")
        rate = 1 / (overdrive * rise + back * fall)
        knee = 1 - rate * back * fall / (1 - half)
        # a knee a little below 0 is the fit's own error near a drive that starts at once: the knee is
        # then 0, and the rate is the geometric mean of the two that each time gives alone
        if -PUSHPULL_KNEE_SLACK <= knee < 0:
            knee = 0.0
            rate = math.sqrt(half / (overdrive * rise) * (1 - half) / (back * fall))
        if not 0 <= knee < 0.9:
            raise BlockError(f"the push-pull's {side} knee reads {knee:.3f}")
        values[f"pushpull_{side}_rate"] = rate
        values[f"pushpull_{side}_knee"] = knee
        values[f"pushpull_{side}_on"] = rise
        values[f"pushpull_{side}_off"] = fall
        values[f"pushpull_{side}_swing_current"] = abs(final)

        # the sweep's current against the gate, scaled to the swing's at the 1 mA gate
        sweep = down if side == "down" else up
        at = interpolate([GATE_STEP * row for row in range(len(sweep))], sweep, supply - gate)
        if at <= 0:
            raise BlockError(f"the push-pull's {side} sweep carries nothing at the 1 mA gate")
        tables[f"pushpull_{side}"] = [max(value, 0.0) * abs(final) / at for value in sweep]
    values["pushpull_points"] = len(down)
    values["pushpull_gate_step"] = GATE_STEP
    return values, tables


def bias_parameters(folder, start=1e-6):
    table = read_table(folder / "bias.txt")
    time, current = _column(table, "time", "bias"), [-value for value in _column(table, "i(vbias)", "bias")]
    final = current[-1]
    if final <= 0:
        raise BlockError("the bias carries no current")
    half = crossing(time, current, 0.5 * final)
    if half <= start:
        raise BlockError("the bias current rises before its enable")
    return {"bias_tau": (half - start) / math.log(2), "bias_current": final}


def controller_parameters(folder):
    from measure import arc_ratio
    table = read_table(folder / "ctl_error.txt")
    ratio = arc_ratio(table["v(vrefp)"], table["v(vref0)"], table["v(fbforced)"])
    table = read_table(folder / "ctl_load.txt")
    rise = [p - r for p, r in zip(_column(table, "v(vrefp)", "ctl_load"), table["v(vref0)"])]
    current = _column(table, "i(vout)", "ctl_load")
    # fb is held at the reference, so vrefp - vref = ratio (vrefp - fb) + load_term ipass + offset
    drive = [value - ratio * (value + r - REFERENCE) for value, r in zip(rise, table["v(vref0)"])]
    load_term = fitted_slope(current, drive)
    offset = sum(d - load_term * i for d, i in zip(drive, current)) / len(drive)
    return {"arc_ratio": ratio, "load_term": load_term, "ctl_offset": offset}


def divider_parameters(log):
    ratios = [printed(log, f"fb_{code}") / OUTPUT for code in range(16)]
    if any(b >= a for a, b in zip(ratios, ratios[1:])):
        raise BlockError("the divider's ratio does not fall as the code rises")
    currents = [printed(log, f"current_{code}") for code in range(16)]
    return ratios, OUTPUT / (sum(currents) / len(currents))


def parameters(folder, logs, supply, bench):
    """All parameters of the model, as ({name: value}, {table: rows})."""
    values = dict(bench)
    grid, pass_table = pass_parameters(folder, supply)
    values.update(grid)
    amplifier = amplifier_parameters(folder, logs["amp"])
    amplifier["node_zero"] = supply - amplifier.pop("node_nominal")
    values.update(amplifier)
    grid, limit_table = limit_parameters(folder, amplifier["driver_up"])
    values.update(grid)
    zero, zero_table = zero_parameters(folder, logs["zero"], supply)
    values.update(zero)
    pushpull, pushpull_tables = pushpull_parameters(folder, logs["pushpull"], supply, amplifier["offset"])
    values.update(pushpull)
    values.update(bias_parameters(folder))
    values.update(controller_parameters(folder))
    ratios, resistance = divider_parameters(logs["divider"])
    values["divider_res"] = resistance
    return values, {"pass_current": pass_table, "limit_lift": limit_table, "zero_current": [[i] for i in zero_table],
                    "pushpull_down": [[i] for i in pushpull_tables["pushpull_down"]],
                    "pushpull_up": [[i] for i in pushpull_tables["pushpull_up"]],
                    "pushpull_permit": pushpull_tables["pushpull_permit"], "divider_ratio": [[r] for r in ratios]}


# figures of the block runs that the model does not read
REPORTED = {"bias_current", *(f"zero_conductance_{name}" for name in ZERO_LOADS),
            "pushpull_trip_down_1ma", "pushpull_trip_up_1ma", "pushpull_permit_0v0", "pushpull_permit_1v2",
            *(f"pushpull_{side}_{name}" for side in ("down", "up") for name in ("on", "off", "swing_current"))}


def write_parameters(path, values, tables, title):
    lines = [f"# {title}"]
    lines += [f"{name} {value:.9g}" for name, value in values.items() if name not in REPORTED]
    for name, rows in tables.items():
        lines += [f"{name} {row} {column} {value:.9g}" for row, values_of_row in enumerate(rows)
                  for column, value in enumerate(values_of_row)]
    Path(path).write_text("\n".join(lines) + "\n")
