import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

from common import IREF, SimulationError, emit, environment, figures, need, run_bench, run_deck, vdd  # noqa: E402
from filter import read_table  # noqa: E402

BITS = 6
EDGE = 1e-6  # one cycle of the 1 MHz calibration clock

# Every trial starts from the operating point at its own code, so the reset length only sets the run time
# here. The logic's longer reset is for the replica's recovery from the previous trial's step.
RESET_FALL = 10 * EDGE
STEP_RISE = 11 * EDGE
STROBE_RISE = 15 * EDGE
READ = 16 * EDGE

NODE_DEVICES = [("output", "p"), ("output_cascode", "p"), ("memory", "n"), ("memory_cascode", "n"),
                ("copy", "p"), ("copy_cascode", "p"), ("step", "p"), ("step_cascode", "p")]
PROBE = 2e-9  # test current into the node, with the step off
PROBE_RISE = 11.5 * EDGE
LOOP_PROBE = 20e-9  # test current into the node while its memory samples
LOOP_END = 30 * EDGE
LOOP_FILE = "memory_loop.txt"


def circuit(supply):
    high = f"{supply:g}"
    bits = "\n".join(f"vbit{k} bit{k} 0 {{{high}*(floor(code/{2**k})-2*floor(code/{2**(k + 1)}))}}\n"
                     f"xbit{k} code{k} bit{k} vdd vss sg13g2_buf_1" for k in range(BITS))
    return f"""
.param code=32 step_on=1 probe=0 sampling=0 strobe_on=1
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd 0 {high}
vground vss 0 0
iref_source vdd iref dc {IREF:g} ac 1n
rref_source vdd iref 100meg
cref_source vdd iref 1p

* CODE LEVELS
{bits}

* TRIAL CONTROLS
vhold hold 0 pulse({high} {{{high}*sampling}} {RESET_FALL:g} 200p 200p 1 2)
vstep step_level 0 pulse(0 {{{high}*step_on}} {STEP_RISE:g} 200p 200p 1 2)
vstrobe strobe_level 0 pulse(0 {{{high}*strobe_on}} {STROBE_RISE:g} 200p 200p 500n 2)
vfast fast_level 0 {high}
xreset reset hold vdd vss sg13g2_buf_1
xreset_b reset_b hold vdd vss sg13g2_inv_1
xstep step step_level vdd vss sg13g2_buf_1
xstep_b step_b step_level vdd vss sg13g2_inv_1
xstrobe strobe strobe_level vdd vss sg13g2_buf_1
xfast fast fast_level vdd vss sg13g2_buf_1
vstart start_level 0 {high}
xstart start_b start_level vdd vss sg13g2_buf_1

* CALIBRATION BLOCKS
xdac iref code0 code1 code2 code3 code4 code5 idac vdd vss bias_dac
xtree idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd vss mirror_tree
xreplica rbias sbias ncasc reset reset_b step step_b node dummy vdd vss replica
xlatch node dummy strobe decision decision_b vdd vss strongarm
cladder nbias 0 1p
iprobe vss node pulse(0 {{probe}} {PROBE_RISE:g} 10n 10n 1 2)
"""


def trial_commands(label, value):
    """One trial at the code held in the vector VALUE; leaves LABEL_level."""
    return f"""alterparam code = $&{value}
reset
save decision node dummy
tran 10n {READ + 0.2e-6:g}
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
.endc
"""
    return circuit(supply) + control


def search(name="trim"):
    """Successive approximation on the replica, latch, DAC and tree; returns the code."""
    log = run_deck(name, search_deck(vdd()), timeout=600)
    values = figures(log)
    [code] = need(values, "trim_code")
    decisions = [float(line.split("=", 1)[1]) for line in log.splitlines() if line.startswith("trial_decision =")]
    if len(decisions) != BITS:
        raise SimulationError(f"{name}: {len(decisions)} trials ran, {BITS} expected")
    supply = vdd()
    if any(0.2 * supply < level < 0.8 * supply for level in decisions):
        raise SimulationError(f"{name}: a decision was read between the rails: {decisions}")
    code = int(round(code))
    if not 0 <= code < 2 ** BITS:
        raise SimulationError(f"{name}: code {code} out of range")
    return code


def device(name, kind):
    return f"@n.xreplica.x{name}.nsg13_lv_{kind}mos"


def figures_deck(supply, code):
    below, above = (code - 1, code + 1) if 0 < code < 2 ** BITS - 1 else ((0, 1) if code == 0 else (code - 1, code))
    saves = " ".join(f"{device(name, kind)}[vds] {device(name, kind)}[vdss]" for name, kind in NODE_DEVICES)
    headroom = "\n".join(f"let h_{name} = abs({device(name, kind)}[vds]) - abs({device(name, kind)}[vdss])\n"
                         f"meas tran headroom_{name} find h_{name} at={STROBE_RISE:g}" for name, kind in NODE_DEVICES)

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
    return circuit(supply) + f"""
.control
set num_threads=1

* HEADROOM AT THE DECISION
{window('centre', code, saves)}{headroom}

* ONE CODE EITHER SIDE
{window('below', below)}{window('above', above)}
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

* MEMORY NOISE WHILE SAMPLING
alterparam code = {code}
reset
op
let memory_gm = {device('memory', 'n')}[gm]
echo memory_gm = $&memory_gm
noise v(xreplica.memory_gate) iref_source dec 20 10k 1g
let memory_noise = onoise_total
echo memory_noise = $&memory_noise
echo lsb_codes = {above - below}
.endc
"""


def node_figures(code, name="trim_figures"):
    """Headroom, drift, node capacitance, memory loop and memory noise at CODE, from one deck."""
    folder = Path(environment()["SIGNOFF_DIR"])
    (folder / LOOP_FILE).unlink(missing_ok=True)
    log = run_deck(name, figures_deck(vdd(), code), timeout=600)
    result = node_results(figures(log))
    table = read_table(folder / LOOP_FILE, 3)
    result["memory_ringing_pct"] = max(ringing_pct(table[:, 0], table[:, column], PROBE_RISE) for column in (1, 2))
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


def node_results(values):
    """The bench's figures from the values that the figures deck prints."""
    names = [f"headroom_{name}" for name, _ in NODE_DEVICES]
    headroom = dict(zip(names, need(values, *names)))
    centre, below, above, steps = need(values, "centre_strobe", "below_strobe", "above_strobe", "lsb_codes")
    drift_start, drift_probe, drift_end = need(values, "drift_step", "drift_probe", "drift_strobe")
    probe_start, probe_end = need(values, "probe_probe", "probe_strobe")
    gm, noise = need(values, "memory_gm", "memory_noise")

    lsb = (below - above) / steps
    if lsb <= 0:
        raise SimulationError(f"node does not fall with the code ({lsb * 1e3:.3g} mV per code)")
    node_cap = PROBE * (STROBE_RISE - PROBE_RISE) / ((probe_end - probe_start) - (drift_end - drift_probe))
    if node_cap <= 0:
        raise SimulationError("the test current gave no node capacitance")

    # The decision noise is an estimate, because ngspice devices are silent in transient. The memory's gate
    # noise from .noise (switch closed, 10 kHz to 1 GHz, which holds its gm/4C band) times its gm is the
    # sampled current error. It is held from the memory opening to the strobe, on node and dummy alike.
    held = gm * noise * (STROBE_RISE - RESET_FALL)
    result = {f"{name}_mv": 1e3 * value for name, value in headroom.items()}
    result.update(lsb_mv=1e3 * lsb, node_pf=1e12 * node_cap, centre_mv=1e3 * centre,
                  drift_lsb=(drift_end - drift_start) / lsb,
                  decision_noise_lsb=2 ** 0.5 * held / (node_cap * lsb))
    return result


def main():
    code = search()
    emit("code", code)
    for name, value in node_figures(code).items():
        emit(name, value)


if __name__ == "__main__":
    run_bench(main, "trim")
