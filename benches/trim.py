import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

from common import IREF, SimulationError, emit, environment, figures, need, run_bench, run_deck, vdd  # noqa: E402
from filter import BLOCKS, blocks, read_table  # noqa: E402

BITS = 6
EDGE = 1e-6  # one cycle of the 1 MHz calibration clock

# A trial follows the logic: the memories open at RESET_FALL, the step comes one cycle later and the strobe
# four after that, and at TRIAL_END the step and strobe fall, reset closes and the code changes. The search
# starts every trial from the operating point at its own code, so the reset length only sets its run time.
RESET_FALL = 10 * EDGE
STEP_RISE = 11 * EDGE
STROBE_RISE = 15 * EDGE
TRIAL_END = 16 * EDGE
READ = 15.8 * EDGE
SECOND = 20 * EDGE  # a second trial after the logic's 14 reset cycles
WINDOW = STROBE_RISE - RESET_FALL  # memory opening to strobe
RAMP = 200e-12

NODE_GROUPS = re.compile(r"^x(output|memory|copy|step)(_cascode)?\d*$")  # devices in the node's current paths
START_BRANCH = re.compile(r"^xpstart")  # the tree's start-up sink, off once cal_start falls
FIRST_CODE = 2 ** (BITS - 1)
TOP_CODE = 2 ** BITS - 1
KIT_MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
SWITCH_LENGTH = 0.2e-6  # switches and logic gates run at the kit's 0.13 um, in triode by design
RAILS = {"vdd", "vss", "0"}
PROBE = 2e-9  # test current into the node, with the step off
PROBE_RISE = 11.5 * EDGE
LOOP_PROBE = 20e-9  # test current into the node while its memory samples
LOOP_END = 30 * EDGE
LOOP_FILE = "memory_loop.txt"

# Noise runs: output, input source, spectrum. The memory gates are read while they sample. A current source
# into node or dummy refers their noise to a short-circuit current, which the node integrates once open.
SAMPLED = [("memory", "v(xreplica.memory_gate)", "iref_source", "onoise"),
           ("dummy_memory", "v(xreplica.dummy_gate)", "iref_source", "onoise")]
NODES = [("node", "v(node)", "iprobe", "inoise"), ("dummy", "v(dummy)", "iprobe_dummy", "inoise")]
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_FILE = "noise_{}.txt"

# Noise slower than the window is learnt by the memory before it opens, and the node integrates only its change
# since then, which falls off as f squared below 1/(2 pi T). Both terms are counted from there and added in
# power. That overstates the band just above the limit, where the held and the integrated parts still cancel.
NOISE_LOW = 1 / (2 * np.pi * WINDOW)


def levels(*points):
    """A PWL source through (time, level) points, each level held until the next time."""
    text = [f"0 {{{points[0][1]}}}"]
    for (time, level), (_, before) in zip(points[1:], points):
        text.append(f"{time:.9g} {{{before}}} {time + RAMP:.9g} {{{level}}}")
    return "pwl(" + " ".join(text) + ")"


def circuit(supply):
    high = f"{supply:g}"
    bit = "(floor({code}/{weight})-2*floor({code}/{double}))"
    bits = "\n".join(
        f"vbit{k} bit{k} 0 "
        + levels((0, high + "*" + bit.format(code="code", weight=2 ** k, double=2 ** (k + 1))),
                 (TRIAL_END, high + "*" + bit.format(code="code2", weight=2 ** k, double=2 ** (k + 1))))
        + f"\nxbit{k} code{k} bit{k} vdd 0 sg13g2_buf_1" for k in range(BITS))
    meters = "\n".join(f"vmeter_{block} vdd vdd_{block} 0" for block in BLOCKS if block != "core")
    preamble = "\n".join(blocks())
    step, strobe, open_ = f"{high}*step_on", f"{high}*strobe_on", f"{high}*sampling"
    hold = levels((0, high), (RESET_FALL, open_), (TRIAL_END, high), (SECOND + RESET_FALL, open_))
    stepping = levels((0, f"{step}*steady"), (STEP_RISE, step), (TRIAL_END, 0), (SECOND + STEP_RISE, step))
    strobing = levels((0, 0), (STROBE_RISE, strobe), (TRIAL_END, 0), (SECOND + STROBE_RISE, strobe),
                      (SECOND + TRIAL_END, 0))
    return f"""
.param code={FIRST_CODE} code2={FIRST_CODE} step_on=1 probe=0 sampling=0 strobe_on=1 steady=0
.option method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {high}
{meters}

{preamble}

* REFERENCE
iref_source vdd iref dc {IREF:g} ac 1n
rref_source vdd iref 100meg
cref_source vdd iref 1p

* CODE LEVELS
{bits}

* TRIAL CONTROLS
vhold hold 0 {hold}
vstep step_level 0 {stepping}
vstrobe strobe_level 0 {strobing}
vfast fast_level 0 {high}
xreset reset hold vdd 0 sg13g2_buf_1
xreset_b reset_b hold vdd 0 sg13g2_inv_1
xstep step step_level vdd 0 sg13g2_buf_1
xstep_b step_b step_level vdd 0 sg13g2_inv_1
xstrobe strobe strobe_level vdd 0 sg13g2_buf_1
xfast fast fast_level vdd 0 sg13g2_buf_1
vstart start_level 0 {high}
xstart start_b start_level vdd 0 sg13g2_buf_1

* LOADS AND TEST CURRENTS
cladder nbias 0 2.5p
iprobe 0 node pulse(0 {{probe}} {PROBE_RISE:g} 10n 10n 1 2) ac 1
iprobe_dummy 0 dummy dc 0 ac 1
"""


def trial_commands(label, value):
    """One trial at the code held in the vector VALUE; leaves LABEL_level."""
    return f"""alterparam code = $&{value}
reset
save decision node dummy
tran 10n {READ + 0.1e-6:g}
meas tran {label}_level find v(decision) at={READ:g}
"""


def search_deck(supply):
    control = f"""
.control
set num_threads=1
let result = 0
let weight = {2 ** (BITS - 1)}
while weight > 0.5
let trial = result + weight
{trial_commands('trial', 'trial')}if trial_level > {supply / 2:g}
let result = trial
end
echo trial_code = $&trial
echo trial_decision = $&trial_level
let weight = weight / 2
end
echo trim_code = $&result
alterparam code = $&result
reset
op
let iref_v = v(iref)
let rbias_v = v(rbias)
print iref_v
print rbias_v
.endc
"""
    return circuit(supply) + control


def search_bias(name="trim"):
    """Successive approximation on the replica, latch, DAC and tree.

    Returns the code and the iref and rbias node voltages at that code, which tell one chip from another.
    """
    log = run_deck(name, search_deck(vdd()), timeout=600)
    values = figures(log)
    code, iref, rbias = need(values, "trim_code", "iref_v", "rbias_v")
    decisions = [float(line.split("=", 1)[1]) for line in log.splitlines() if line.startswith("trial_decision =")]
    if len(decisions) != BITS:
        raise SimulationError(f"{name}: {len(decisions)} trials ran, {BITS} expected")
    supply = vdd()
    if any(0.2 * supply < level < 0.8 * supply for level in decisions):
        raise SimulationError(f"{name}: a decision was read between the rails: {decisions}")
    code = int(round(code))
    if not 0 <= code < 2 ** BITS:
        raise SimulationError(f"{name}: code {code} out of range")
    return code, (iref, rbias)


def search(name="trim"):
    return search_bias(name)[0]


# NETLIST
class Device:
    def __init__(self, name, model, nodes, width, length):
        self.name, self.model, self.width, self.length = name, model, width, length
        self.drain, self.gate, self.source, self.bulk = nodes

    def path(self, instance):
        return f"@n.{instance}.{self.name}.n{self.model}"

    @property
    def short(self):
        return self.name[1:]


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise SimulationError(f"netlist: {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def mos_devices(text, cell):
    """The kit MOS instances of subcircuit CELL in a netlist, in their order."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside = found = False
    devices = []
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or not KIT_MOS.match(positional[-1]):
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) != 5 or "w" not in parameters or "l" not in parameters:
            raise SimulationError(f"netlist: {cell} device {words[0]} is not written as d g s b model w l")
        devices.append(Device(head, positional[-1].lower(), [node.lower() for node in positional[:4]],
                              spice_number(parameters["w"]), spice_number(parameters["l"])))
    if not found:
        raise SimulationError(f"netlist: no subcircuit {cell}")
    if not devices:
        raise SimulationError(f"netlist: {cell} holds no kit MOS")
    return devices


def saturated(devices):
    """The devices that must stay in saturation.

    Switches and logic gates at the kit's minimum length are left out, as are pseudo-resistors
    with their gate on a rail and diodes, which saturate by construction. The source-side unit of
    a series pair runs in triode by design and saturates with the unit above it, so a pair is
    judged by its drain-side unit.
    """
    below = {(device.model, device.gate, device.source) for device in devices}
    return [device for device in devices
            if device.length > SWITCH_LENGTH and device.gate not in RAILS and device.gate != device.drain
            and (device.model, device.gate, device.drain) not in below]


def node_devices(replica):
    judged = [device for device in saturated(replica) if NODE_GROUPS.match(device.name)]
    if not any(device.short.startswith("memory") for device in judged):
        raise SimulationError("netlist: the replica has no memory device on its node")
    return judged


def tree_devices(tree):
    """The tree's devices to judge while the search runs.

    The start-up sink leaks a few nA with its switch open, which reads as a deep triode but is no
    fault. The system bench judges the start-up.
    """
    return [device for device in saturated(tree) if not START_BRANCH.match(device.name)]


def headroom(device, instance):
    return f"abs({device.path(instance)}[vds]) - abs({device.path(instance)}[vdss])"


def noise_runs(runs, suffix=""):
    return "".join(f"noise {output} {source} dec 20 {NOISE_START:g} {NOISE_STOP:g}\nsetplot previous\n"
                   f"wrdata {NOISE_FILE.format(name + suffix)} {kind}_spectrum\n" for name, output, source, kind in runs)


def figures_deck(supply, code, node, tree, dac):
    """The figures deck at CODE. NODE are the replica's comparison-node devices, TREE and DAC the
    devices of mirror_tree and bias_dac that must stay in saturation."""
    below, above = (code - 1, code + 1) if 0 < code < TOP_CODE else ((0, 1) if code == 0 else (code - 1, code))
    saves = " ".join(f"{device.path('xreplica')}[vds] {device.path('xreplica')}[vdss]" for device in node)

    def window(label, value, extra=""):
        return f"""alterparam code = {value}
reset
save node dummy {extra}
tran 10n {STROBE_RISE + 0.1e-6:g}
let diff = v(node) - v(dummy)
meas tran {label}_step find diff at={STEP_RISE:g}
meas tran {label}_probe find diff at={PROBE_RISE:g}
meas tran {label}_strobe find diff at={STROBE_RISE:g}
"""

    def recovery(label, previous):
        return f"""alterparam code = {previous}
alterparam code2 = {code}
reset
save node dummy
tran 10n {SECOND + STROBE_RISE + 0.1e-6:g}
let diff = v(node) - v(dummy)
meas tran recovery_{label} find diff at={SECOND + STROBE_RISE:g}
"""

    def least(label):
        return "".join(f"let h_{label}_{device.short} = {headroom(device, 'xreplica')}\n"
                       f"meas tran {label}_headroom_{device.short} min h_{label}_{device.short} "
                       f"from=0 to={STROBE_RISE:g}\nprint {label}_headroom_{device.short}\n" for device in node)

    top = "".join(f"let top_{block}_{device.short} = {headroom(device, instance)}\nprint top_{block}_{device.short}\n"
                  for block, instance, devices in (("tree", "xtree", tree), ("dac", "xdac", dac))
                  for device in devices)
    return circuit(supply) + f"""
.control
set num_threads=1

* NODE HEADROOM OVER THE FIRST AND THE FINAL TRIAL
{window('first', FIRST_CODE, saves)}{least('first')}
{window('centre', code, saves)}{least('final')}
* ONE CODE EITHER SIDE
{window('below', below)}{window('above', above)}
* RECOVERY FROM A PREVIOUS TRIAL
{recovery('first', FIRST_CODE)}{recovery('repeat', code)}

* DRIFT WITH THE STEP OFF
alterparam step_on = 0
{window('drift', code)}
* NODE CAPACITANCE FROM A TEST CURRENT
alterparam probe = {PROBE:g}
{window('probe', code)}alterparam probe = 0

* MEMORY LOOP WITH THE SWITCH CLOSED
* The memory and its regulated cascode form two loops while the switch is closed. A current step into
* the node is written out, and its ringing is judged by the script.
alterparam sampling = 1
alterparam strobe_on = 0
alterparam probe = {LOOP_PROBE:g}
alterparam code = {code}
reset
save node xreplica.memory_gate
tran 10n {LOOP_END + 0.1e-6:g}
set wr_singlescale
wrdata {LOOP_FILE} v(node) v(xreplica.memory_gate)
alterparam sampling = 0
alterparam strobe_on = 1
alterparam probe = 0
alterparam step_on = 1

* TREE AND DAC AT THE TOP CODE
alterparam code = {TOP_CODE}
reset
op
{top}
* NOISE WITH THE MEMORIES SAMPLING
alterparam code = {code}
reset
op
let iref_v = v(iref)
let rbias_v = v(rbias)
print iref_v
print rbias_v
let memory_gm = @n.xreplica.xmemory.nsg13_lv_nmos[gm]
echo memory_gm = $&memory_gm
let dummy_memory_gm = @n.xreplica.xdummy_memory.nsg13_lv_nmos[gm]
echo dummy_memory_gm = $&dummy_memory_gm
{noise_runs(SAMPLED + NODES)}
* NODE NOISE WITH THE STEP ON
alterparam steady = 1
reset
{noise_runs(NODES, "_step")}alterparam steady = 0
echo lsb_codes = {above - below}
.endc
"""


def node_figures(code, name="trim_figures"):
    """Headroom, drift, node capacitance, recovery, memory loop, bias nodes and decision noise at CODE."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    node = node_devices(mos_devices(netlist, "replica"))
    tree = tree_devices(mos_devices(netlist, "mirror_tree"))
    dac = saturated(mos_devices(netlist, "bias_dac"))
    names = [run[0] for run in SAMPLED + NODES] + [run[0] + "_step" for run in NODES]
    for path in [LOOP_FILE] + [NOISE_FILE.format(name) for name in names]:
        (folder / path).unlink(missing_ok=True)
    log = run_deck(name, figures_deck(vdd(), code, node, tree, dac), timeout=600)
    values = figures(log)
    result, limits = node_results(values, [device.short for device in node],
                                  {"tree": [device.short for device in tree], "dac": [device.short for device in dac]})
    table = read_table(folder / LOOP_FILE, 3)
    result["memory_ringing_pct"] = max(ringing_pct(table[:, 0], table[:, column], PROBE_RISE) for column in (1, 2))
    spectra = {name: spectrum(folder / NOISE_FILE.format(name)) for name in names}
    gm = dict(zip(("memory", "dummy_memory"), need(values, "memory_gm", "dummy_memory_gm")))
    result.update(decision_noise(spectra, gm, 1e-12 * result["node_pf"], 1e-3 * result["lsb_mv"]))
    return result, limits


# DECISION NOISE
# An estimate from .noise, because ngspice devices are silent in transient.
def spectrum(path):
    """Frequency and noise density of a noise run, checked for a usable record."""
    table = read_table(path, 2)
    frequency, density = table[:, 0], table[:, 1]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SimulationError(f"{path.name}: frequencies are not a rising record")
    if np.any(density <= 0):
        raise SimulationError(f"{path.name}: noise density not positive")
    return frequency, density


def resample(frequency, density, low, step):
    """Density on a linear grid from LOW to the record's top, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < frequency[-1]:
        raise SimulationError(f"lower limit {low:.3g} Hz outside the record")
    grid = np.arange(low, frequency[-1], step)
    return grid, np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def band_power(frequency, density, low):
    """Integral of the density squared from LOW to the top of the record."""
    if not frequency[0] <= low < frequency[-1]:
        raise SimulationError(f"lower limit {low:.3g} Hz outside the record")
    grid = np.geomspace(low, frequency[-1], 2000)
    values = np.exp(2 * np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.trapezoid(values, grid))


def window_power(frequency, density, window, low):
    """Charge variance of a noise current integrated over WINDOW, from LOW up.

    The weight (sin(pi f T) / (pi f))^2 swings once every 1/T, so the density is resampled finely enough
    to follow it.
    """
    grid, values = resample(frequency, density, low, 1 / (40 * window))
    weight = (np.sin(np.pi * grid * window) / (np.pi * grid)) ** 2
    return float(np.trapezoid(values ** 2 * weight, grid))


def decision_noise(spectra, gm, node_cap, lsb):
    """Both terms of the decision noise in LSB rms, for each node and in total.

    SPECTRA maps each noise run to its frequency and density, GM the two memories' gm. A held current error
    integrates over the window, and the node's own short-circuit current noise is taken in the state (step
    off or on) that gives more. Node and dummy share the node's capacitance, since their parts match.
    """
    if node_cap <= 0 or lsb <= 0:
        raise SimulationError("decision noise needs a positive node capacitance and LSB")
    volts = lsb * node_cap
    result = {}
    for node, memory in (("node", "memory"), ("dummy", "dummy_memory")):
        held = gm[memory] * band_power(*spectra[memory], NOISE_LOW) ** 0.5
        result[f"noise_sampled_{node}_lsb"] = held * WINDOW / volts
        charge = max(window_power(*spectra[name], WINDOW, NOISE_LOW) for name in (node, node + "_step"))
        result[f"noise_window_{node}_lsb"] = charge ** 0.5 / volts
    for term in ("sampled", "window"):
        result[f"noise_{term}_lsb"] = (result[f"noise_{term}_node_lsb"] ** 2 + result[f"noise_{term}_dummy_lsb"] ** 2) ** 0.5
    result["decision_noise_lsb"] = (result["noise_sampled_lsb"] ** 2 + result["noise_window_lsb"] ** 2) ** 0.5
    return result


def ringing_pct(time, signal, start):
    """Swing back past the final value after the first overshoot, in % of the step.

    An overshoot alone can come from a zero, here the memory switch's resistance ahead of the hold
    capacitor. A loop short of phase margin also swings back past the final value, and that is what
    is counted. A signal that approaches its final value from one side gives zero.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[time < start]
    after = signal[time >= start]
    if len(before) < 1 or len(after) < 16:
        raise SimulationError("memory loop: too few points around the test step")
    step = after[-1] - before[-1]
    if step == 0:
        raise SimulationError("memory loop: no response to the test step")
    beyond = (after - after[-1]) / step
    peak = int(np.argmax(beyond))
    if beyond[peak] <= 0:
        return 0.0
    return 100 * max(0.0, -float(beyond[peak:].min()))


def least(values, names):
    """The smallest of the named values and its name; unequal values in any order."""
    found = dict(zip(names, need(values, *names)))
    name = min(found, key=found.get)
    return found[name], name


def node_results(values, node, top):
    """The bench's figures from the values that the figures deck prints.

    NODE names the comparison-node devices, TOP maps tree and dac to their devices' names.
    """
    if not node or not all(top.values()):
        raise SimulationError("no devices to judge for headroom")
    centre, below, above, steps = need(values, "centre_strobe", "below_strobe", "above_strobe", "lsb_codes")
    drift_start, drift_probe, drift_end = need(values, "drift_step", "drift_probe", "drift_strobe")
    probe_start, probe_end = need(values, "probe_probe", "probe_strobe")
    first, repeat = need(values, "recovery_first", "recovery_repeat")
    iref, rbias = need(values, "iref_v", "rbias_v")

    lsb = (below - above) / steps
    if lsb <= 0:
        raise SimulationError(f"node does not fall with the code ({lsb * 1e3:.3g} mV per code)")
    node_cap = PROBE * (STROBE_RISE - PROBE_RISE) / ((probe_end - probe_start) - (drift_end - drift_probe))
    if node_cap <= 0:
        raise SimulationError("the test current gave no node capacitance")

    result = {}
    for trial in ("first", "final"):
        for name in node:
            (result[f"{trial}_headroom_{name}_mv"],) = [1e3 * value for value in need(values, f"{trial}_headroom_{name}")]
    worst, where = least(values, [f"{trial}_headroom_{name}" for trial in ("first", "final") for name in node])
    memory = [f"{trial}_headroom_{name}" for trial in ("first", "final") for name in node if name.startswith("memory")
              and not name.startswith("memory_cascode")]
    result.update(node_headroom_mv=1e3 * worst, memory_headroom_mv=1e3 * least(values, memory)[0])
    limits = {"node": where}
    for block, names in top.items():
        value, name = least(values, [f"top_{block}_{device}" for device in names])
        result[f"{block}_headroom_mv"] = 1e3 * value
        limits[block] = name
    result.update(lsb_mv=1e3 * lsb, node_pf=1e12 * node_cap, centre_mv=1e3 * centre,
                  drift_lsb=(drift_end - drift_start) / lsb,
                  iref_v=iref, rbias_v=rbias)
    result.update(recovery(first, repeat, centre, lsb))
    return result, limits


def recovery(first, repeat, single, lsb):
    """Error at the strobe after a previous trial (code 32, or the same code) against one from the operating
    point, in LSB, and the larger in magnitude."""
    result = {"recovery_first_lsb": (first - single) / lsb, "recovery_repeat_lsb": (repeat - single) / lsb}
    result["recovery_lsb"] = max(abs(value) for value in result.values())
    return result


def main():
    code = search()
    emit("code", code)
    result, limits = node_figures(code)
    for name, value in result.items():
        emit(name, value)
    for block, name in limits.items():
        print(f"least {block} headroom: {name}")


if __name__ == "__main__":
    run_bench(main, "trim")
