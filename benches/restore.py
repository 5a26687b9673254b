import math
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from common import SimulationError, emit, environment, figures, need, run_bench, run_deck, vdd
from filter import AC_POINTS_PER_DECADE, AC_START, AC_STOP, circuit, read_table, restoration
from measure import NOISE_BAND, MeasureError, f3db_khz, rms_noise, ripple_db, thd_pct
from model import subcircuit
from noise import core_devices, device_totals, noise_groups
from system import RELEASE, code_measures, fixture, prepare_logic, read_code
from thd import tone_transient
from trim import search

CELL = "dc_restore"
DC = 2e-6                          # the photodiode's DC of every mode-on row
EDGE = 200e-12
WINDOW_END = 20e-6
PREBIAS_END = 0.5e-6
SAMPLE_STOP = 30e-6
HOLD_L = 1e12                      # imposes the held point; resonates near 0.05 Hz with the hold capacitance
RIPPLE_BAND = (10.0, 90e3)
TONE_PEAK = 50e-9
TONE_FREQUENCY = 20e3
TONE_PERIODS = 2
TONE_SETTLE = 150e-6
TONE_DELAY = 10e-6
TONE_STEP = 50e-9
LOOP_BAND = (1.0, 1e7)
FROZEN_BAND = (0.1, 1e8)           # the loop's closed band lies well inside it
RESAMPLE_HZ = 1.0                  # re-sample rate stated in the datasheet
DROOP_PROBE_HZ = 1e3
EDGE_LIMITS = (97.0, 110.0)
RANGE_OFF = (0.0, 100e-9, 200e-9, 400e-9)  # photodiode DC of the mode-off range runs
RANGE_ON = (2e-6, 3e-6, 4e-6)      # and of the mode-on ones
RANGE_ON_PCT = 1.0
SETTLE_MARGIN = 1e-6               # the settle error is read this long before the window closes
RESTORE_CYCLES = 256
CLOCK = 1e-6
SETTLE_AFTER_DONE = RESTORE_CYCLES * CLOCK + 20e-6
CLOSE_AFTER = 150e-6               # the window closes 256 cycles after done, which comes near 143.5 us


# MEASUREMENTS

def edge_shift_pct(edge_dc, edge_zero):
    """Magnitude of the edge's move from zero DC to the DC, in %."""
    if not (math.isfinite(edge_dc) and math.isfinite(edge_zero)) or edge_dc <= 0 or edge_zero <= 0:
        raise MeasureError(f"edge shift: edges {edge_dc} and {edge_zero} kHz")
    return 100 * abs(edge_dc / edge_zero - 1)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's double injection, positive for negative feedback.

    The voltage source sits in the loop with its plus node on the driving side, and the current source
    feeds the controlled side. v is the controlled side's voltage and i the voltage source's current,
    first with a unit voltage injected and then with a unit current.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 2:
        raise MeasureError("loop gain: the four responses differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("loop gain: non-finite response")
    v1, _, _, i2 = arrays
    voltage_ratio = -(1 + v1) / v1
    current_ratio = -i2 / (1 + i2)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain_tables(voltage_path, current_path):
    """Frequency and loop gain from the two injection runs, each written as v real, v imag, i real, i imag."""
    voltage = read_table(Path(voltage_path), 5)
    current = read_table(Path(current_path), 5)
    if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
        raise MeasureError("loop gain: the two injection runs have different frequencies")
    v1, i1 = voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4]
    v2, i2 = current[:, 1] + 1j * current[:, 2], current[:, 3] + 1j * current[:, 4]
    return voltage[:, 0], tian_loop_gain(v1, i1, v2, i2)


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the first fall of |T| through one, from the phase unwrapped from the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasureError("phase margin: frequency and loop gain differ in length")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("phase margin: frequency not rising or non-finite loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"phase margin: |T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("phase margin: |T| never falls below one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(180 + phase[k - 1] + share * (phase[k] - phase[k - 1])), float(
        math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))))


def held_noise_band(sigma, rate, band=NOISE_BAND):
    """Rms in BAND of a held sample sequence with rms SIGMA per sample, re-sampled at RATE.

    A zero-order hold of independent samples has the one-sided density 2 sigma^2 T sinc^2(pi f T).
    """
    if not (sigma >= 0 and rate > 0 and 0 < band[0] < band[1]):
        raise MeasureError(f"held noise: sigma {sigma}, rate {rate}, band {band}")
    period = 1 / rate
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), 20001)
    density = 2 * sigma ** 2 * period * np.sinc(frequency * period) ** 2
    return float(math.sqrt(np.trapezoid(density, frequency)))


def droop_na_per_s(gm, hold_current, capacitance):
    """Growth of the source's current in hold, in nA/s, from the current that holds its gate.

    The current is the one that the holding inductor feeds into the hold node, so a positive current
    means leakage pulls the gate down and the pMOS source sources more.
    """
    if not (gm > 0 and capacitance > 0 and math.isfinite(hold_current)):
        raise MeasureError(f"droop: gm {gm}, capacitance {capacitance}, current {hold_current}")
    return 1e9 * gm * hold_current / capacitance


def largest_dc_inside(currents, edges, limits=EDGE_LIMITS, reference=None, share_pct=None):
    """Largest DC up to which the edge stays inside LIMITS (and within SHARE_PCT of REFERENCE).

    The runs are taken in rising DC whatever their order. Between two runs the crossing is
    interpolated; a range that holds at every run is the largest DC run, and one that fails at the
    first run is an error.
    """
    if len(currents) != len(edges) or len(currents) < 2:
        raise MeasureError("DC range: currents and edges differ or are fewer than two")
    order = np.argsort(currents)
    currents = np.asarray(currents, dtype=float)[order]
    edges = np.asarray(edges, dtype=float)[order]
    if not np.all(np.isfinite(edges)) or np.any(np.diff(currents) <= 0):
        raise MeasureError("DC range: repeated current or non-finite edge")
    low, high = limits
    if share_pct is not None:
        low = max(low, reference * (1 - share_pct / 100))
        high = min(high, reference * (1 + share_pct / 100))
    inside = (edges >= low) & (edges <= high)
    if not inside[0]:
        raise MeasureError(f"DC range: the edge {edges[0]:.2f} kHz is outside at the first run")
    for k in range(1, len(edges)):
        if not inside[k]:
            bound = high if edges[k] > high else low
            share = (bound - edges[k - 1]) / (edges[k] - edges[k - 1])
            return float(currents[k - 1] + share * (currents[k] - currents[k - 1]))
    return float(currents[-1])


# DECKS

def opened(netlist, split_gate=False):
    """dc_restore with its hold node, and for SPLIT_GATE its source's gate, brought out as ports."""
    lines = subcircuit(netlist, CELL)
    head = lines[0].split()
    head[1] = "dc_restore_open"
    head.append("hold")
    body = lines[1:]
    if split_gate:
        head.append("gate")
        sources = [k for k, line in enumerate(body) if line.split()[:1] == ["xsource"]]
        if len(sources) != 1 or body[sources[0]].split()[2] != "hold":
            raise SimulationError(f"{CELL}: no single source device with its gate on hold")
        words = body[sources[0]].split()
        words[2] = "gate"
        body[sources[0]] = " ".join(words)
    return "\n".join([" ".join(head)] + body)


def held_circuit(netlist, code, photodiode, restore, split_gate=False):
    """The filter deck with the restoration opened; the caller ties its hold (and gate) nets."""
    text = circuit(code, photodiode=photodiode, restore=restore)
    old = restoration()[0]
    if text.count(old + "\n") != 1:
        raise SimulationError(f"the filter bench no longer holds '{old}'")
    ports = "held gate" if split_gate else "held"
    new = old.replace(f" {CELL}", f" {ports} dc_restore_open")
    return opened(netlist, split_gate) + "\n" + text.replace(old + "\n", new + "\n")


def holding(level):
    return f"""
* HELD POINT
* The inductor imposes the sampled voltage at DC only; it carries the hold node's leakage and is noiseless.
vhold hold_source 0 {level:.9g}
lhold hold_source held {HOLD_L:g}
"""


def controls(supply, sample=False, boost=False):
    high = f"{supply:.6g}"
    return {"mode": high, "sample": high if sample else "0", "start": "0", "boost": high if boost else "0"}


def prebias_level(code, dc, name):
    """Hold voltage with the pre-bias on, a start for the closed loop's operating point."""
    supply = vdd()
    restore = {"mode": f"{supply:.6g}", "sample": "0", "start": f"{supply:.6g}", "boost": "0"}
    body = circuit(code, photodiode=f"ipd iin 0 dc {dc:g}", restore=restore) + """
.control
op
let level = v(xrestore.hold)
print level
.endc
"""
    (level,) = need(figures(run_deck(name, body)), "level")
    return level


def nodeset(level, node="xrestore.hold"):
    # The closed loop's operating point fails from a cold start at ff_cold, so it starts from a level
    # near its solution: the sampled hold voltage, or the pre-biased one.
    return f".nodeset v({node})={level:.6g}\n"


def sampled_hold(code, dc, name):
    """Held voltage and net source current after a sampling window at DC, from a transient.

    The window is open at the operating point, so the loop starts settled, and the transient takes the
    hold step. Its settling from a supply ramp is the whole-circuit bench's. Where the closed loop's
    operating point does not converge (ff_cold), the pre-bias holds hold at the operating point and is
    released at PREBIAS_END. The filter deck has no bypass of the nbias low-pass, so the pre-bias is
    otherwise left off: its sink's switch kicks nbias for milliseconds, which the chip avoids by
    pre-biasing during the search.
    """
    supply = vdd()
    control = f"""
.options method=gear reltol=1e-4
.control
save v(xrestore.hold) @n.xrestore.xsource.nsg13_hv_pmos[ids] @n.xrestore.xstanding.nsg13_hv_nmos[ids]
tran 0.2u {SAMPLE_STOP:.9g} 0 0.5u
let net = @n.xrestore.xsource.nsg13_hv_pmos[ids] - @n.xrestore.xstanding.nsg13_hv_nmos[ids]
meas tran held find v(xrestore.hold) at={SAMPLE_STOP:.9g}
meas tran net_sampling find net at={WINDOW_END - SETTLE_MARGIN:.9g}
meas tran net_held find net at={SAMPLE_STOP:.9g}
meas tran net_early find net at={SETTLE_MARGIN:.9g}
.endc
"""
    sample = f"pwl(0 {supply:.6g} {WINDOW_END:.9g} {supply:.6g} {WINDOW_END + EDGE:.9g} 0)"
    starts = ["0", f"pwl(0 {supply:.6g} {PREBIAS_END:.9g} {supply:.6g} {PREBIAS_END + EDGE:.9g} 0)"]
    for attempt, start in enumerate(starts):
        restore = {"mode": f"{supply:.6g}", "sample": sample, "start": start, "boost": "0"}
        body = circuit(code, photodiode=f"ipd iin 0 dc {dc:g}", restore=restore) + control
        try:
            values = figures(run_deck(name, body))
        except SimulationError:
            if attempt == len(starts) - 1:
                raise
            continue
        emit(f"prebiased_{label(dc)}", attempt)
        return need(values, "held", "net_sampling", "net_held", "net_early")


def held_ac(netlist, code, dc, level, name):
    """AC of the filter at the held point; also the hold current, gm and the hold node's capacitance."""
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    body = held_circuit(netlist, code, f"ipd iin 0 dc {dc:g} ac 1", controls(vdd())) + holding(level) + f"""
iprobe 0 held dc 0 ac 0
.control
set wr_singlescale
op
let hold_current = i(lhold)
let gm = @n.xrestore.xsource.nsg13_hv_pmos[gm]
let source_current = @n.xrestore.xsource.nsg13_hv_pmos[ids]
let standing_current = @n.xrestore.xstanding.nsg13_hv_nmos[ids]
print hold_current gm source_current standing_current
ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}
let gain = db(i(vadc))
wrdata {data.name} gain
alter ipd acmag=0
alter iprobe acmag=1
ac lin 1 {DROOP_PROBE_HZ:g} {DROOP_PROBE_HZ:g}
let hold_impedance = mag(v(held))
print hold_impedance
.endc
"""
    values = figures(run_deck(name, body))
    table = read_table(data, 2)
    hold_current, gm, source, standing, impedance = need(
        values, "hold_current", "gm", "source_current", "standing_current", "hold_impedance")
    if impedance <= 0:
        raise SimulationError(f"{name}: no impedance at the hold node")
    capacitance = 1 / (2 * math.pi * DROOP_PROBE_HZ * impedance)
    return table[:, 0], table[:, 1], hold_current, gm, source - standing, capacitance


def held_distortion(code, level, name):
    """THD of the tone on DC after the loop has sampled the DC and holds it.

    The window is open at the operating point and closes before the tone starts. A holding inductor
    would stall the transient, since L/dt swamps the matrix. The operating point of the closed loop
    fails at the thd bench's reltol of 1e-5, so this deck runs at 1e-4.
    """
    supply = vdd()
    start = WINDOW_END + TONE_DELAY
    stop = start + TONE_SETTLE + TONE_PERIODS / TONE_FREQUENCY
    photodiode = f"ipd iin 0 dc {DC:g} sin({DC:g} {TONE_PEAK:g} {TONE_FREQUENCY:g} {start:.9g})"
    restore = {
        "mode": f"{supply:.6g}",
        "sample": f"pwl(0 {supply:.6g} {WINDOW_END:.9g} {supply:.6g} {WINDOW_END + EDGE:.9g} 0)",
        "start": "0",
        "boost": "0",
    }
    body = circuit(code, photodiode=photodiode, restore=restore) + nodeset(level)
    time, current = tone_transient(body, name, TONE_STEP, stop, 1e-4)
    return thd_pct(time, current, TONE_FREQUENCY, TONE_PERIODS)


def held_noise(netlist, code, level, name):
    """Input noise at the held point and the noise power of each group, the restoration's own apart."""
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    body = held_circuit(netlist, code, f"ipd iin 0 dc {DC:g} ac 1", controls(vdd())) + holding(level) + f"""
.control
set wr_singlescale
noise v(adc) ipd dec 50 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
setplot noise1
wrdata {data.name} inoise_spectrum
setplot noise2
print all
.endc
"""
    log = run_deck(name, body)
    table = read_table(data, 2)
    in_rms = rms_noise(table[:, 0], table[:, 1])
    totals = device_totals(log)
    restore = {path: value for path, value in totals.items() if path.startswith("xrestore.")}
    if not restore:
        raise SimulationError(f"{name}: no noise entry of the restoration")
    groups = noise_groups({path: value for path, value in totals.items() if path not in restore},
                          core_devices(netlist))
    groups["restore"] = sum(value ** 2 for value in restore.values())
    return in_rms, groups, sorted(restore.items(), key=lambda item: -item[1])[:3]


def sampling_noise(code, level, name):
    """Rms of the hold node while sampling at DC, and the source's gm: the noise that each sample freezes."""
    body = circuit(code, photodiode=f"ipd iin 0 dc {DC:g} ac 1", restore=controls(vdd(), sample=True))
    body += nodeset(level) + f"""
.control
op
let gm = @n.xrestore.xsource.nsg13_hv_pmos[gm]
print gm
noise v(xrestore.hold) ipd dec 20 {FROZEN_BAND[0]:g} {FROZEN_BAND[1]:g} 1
setplot noise2
print onoise_total
.endc
"""
    values = figures(run_deck(name, body))
    gm, total = need(values, "gm", "onoise_total")
    if total <= 0:
        raise SimulationError(f"{name}: no noise at the hold node")
    return gm * total


def loop_gain(netlist, code, dc, level, name, boost=False):
    """Loop gain while sampling, broken at the source's gate."""
    folder = Path(environment()["SIGNOFF_DIR"])
    paths = [folder / f"{name}_{run}.txt" for run in ("voltage", "current")]
    for path in paths:
        path.unlink(missing_ok=True)
    runs = []
    for path in paths:
        runs.append(f"""ac dec 20 {LOOP_BAND[0]:g} {LOOP_BAND[1]:g}
let v_real = real(v(gate))
let v_imag = imag(v(gate))
let i_real = real(i(vinject))
let i_imag = imag(i(vinject))
wrdata {path.name} v_real v_imag i_real i_imag""")
    body = held_circuit(netlist, code, f"ipd iin 0 dc {dc:g}", controls(vdd(), sample=True, boost=boost),
                        split_gate=True) + nodeset(level, "held") + f"""
* LOOP PROBE
* Tian's double injection at the source's gate, held node on the driving side.
vinject held gate dc 0 ac 1
iinject 0 gate dc 0 ac 0
.control
set wr_singlescale
{runs[0]}
alter vinject acmag=0
alter iinject acmag=1
{runs[1]}
.endc
"""
    run_deck(name, body)
    return loop_gain_tables(*paths)


def mode_off_edge(code, dc, name):
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    control = f"""
.control
set wr_singlescale
ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}
let gain = db(i(vadc))
wrdata {data.name} gain
.endc
"""
    run_deck(name, circuit(code, photodiode=f"ipd iin 0 dc {dc:g} ac 1") + control)
    table = read_table(data, 2)
    return f3db_khz(table[:, 0], table[:, 1])


def sampled_point(code, dc, name, level=None):
    """Hold voltage of the settled loop from the operating point with the window open.

    LEVEL starts the operating point; by default it is the pre-biased level.
    """
    body = circuit(code, photodiode=f"ipd iin 0 dc {dc:g}", restore=controls(vdd(), sample=True))
    if level is None:
        level = prebias_level(code, dc, name + "_prebias")
    body += nodeset(level) + """
.control
op
let held = v(xrestore.hold)
let net = @n.xrestore.xsource.nsg13_hv_pmos[ids] - @n.xrestore.xstanding.nsg13_hv_nmos[ids]
print held net
.endc
"""
    return need(figures(run_deck(name, body)), "held", "net")


# BENCHES

def label(dc):
    return "zero" if dc == 0 else f"{dc * 1e6:g}ua"


def filter_rows():
    code = search()
    netlist = Path(environment()["SIGNOFF_NETLIST"]).read_text()
    emit("code", code)

    # SAMPLED POINTS AND AC
    edges = {}
    levels = {}
    for dc in (0.0, DC):
        tag = label(dc)
        held, sampling, after, early = sampled_hold(code, dc, f"restore_sample_{tag}")
        emit(f"held_v_{tag}", held)
        levels[dc] = held
        emit(f"hold_step_{tag}_na", (after - sampling) * 1e9)
        emit(f"window_drift_{tag}_na", (sampling - early) * 1e9)
        emit(f"offset_{tag}_na", (after - dc) * 1e9)
        frequency, gain, hold_current, gm, net, capacitance = held_ac(netlist, code, dc, held, f"restore_ac_{tag}")
        emit(f"hold_current_{tag}_fa", hold_current * 1e15)
        if abs(net - after) > 1e-9:
            raise SimulationError(f"the held AC deck sources {net * 1e9:.2f} nA against {after * 1e9:.2f} nA sampled")
        edges[dc] = f3db_khz(frequency, gain)
        emit(f"f3db_{tag}_khz", edges[dc])
        if dc == DC:
            emit("ripple_dc_db", ripple_db(frequency, gain, band=RIPPLE_BAND))
            emit("gain_dc_db", float(gain[0]))
            emit("hold_capacitance_pf", capacitance * 1e12)
            emit("droop_na_s", droop_na_per_s(gm, hold_current, capacitance))
            held_dc = held
    emit("edge_dc_pct", edge_shift_pct(edges[DC], edges[0.0]))

    # DISTORTION AND NOISE AT THE HELD POINT
    emit("thd_dc_pct", held_distortion(code, held_dc, "restore_thd"))
    in_rms, groups, loudest = held_noise(netlist, code, held_dc, "restore_noise")
    frozen = sampling_noise(code, held_dc, "restore_frozen")
    frozen_band = held_noise_band(frozen, RESAMPLE_HZ)
    emit("noise_held_na", in_rms * 1e9)
    emit("noise_frozen_sample_na", frozen * 1e9)
    emit("noise_frozen_band_na", frozen_band * 1e9)
    emit("noise_dc_na", math.hypot(in_rms, frozen_band) * 1e9)
    for group, power in sorted(groups.items()):
        emit(f"noise_{group}_na2", power * 1e18)
    for path, value in loudest:
        emit(f"noise_{path.replace('xrestore.', 'restore_').split('.')[0]}_na", value * 1e9)

    # LOOP GAIN WHILE SAMPLING
    margins = []
    for dc in (0.0, DC):
        tag = label(dc)
        frequency, gain = loop_gain(netlist, code, dc, levels[dc], f"restore_loop_{tag}")
        margin, crossover = phase_margin_deg(frequency, gain)
        margins.append(margin)
        emit(f"phase_margin_{tag}_deg", margin)
        emit(f"crossover_{tag}_khz", crossover * 1e-3)
    emit("restore_phase_margin_deg", min(margins))
    for dc in (0.0, DC):
        frequency, gain = loop_gain(netlist, code, dc, levels[dc], f"restore_loop_boost_{label(dc)}", boost=True)
        margin, crossover = phase_margin_deg(frequency, gain)
        emit(f"phase_margin_boost_{label(dc)}_deg", margin)
        emit(f"crossover_boost_{label(dc)}_khz", crossover * 1e-3)

    # DC RANGES
    off = [mode_off_edge(code, dc, f"restore_off_{dc * 1e9:.0f}na") for dc in RANGE_OFF]
    emit("dc_range_off_na", 1e9 * largest_dc_inside(RANGE_OFF, off))
    on = [edges[0.0]]
    for dc in RANGE_ON[1:]:
        held, _ = sampled_point(code, dc, f"restore_point_{label(dc)}", levels[DC])
        frequency, gain, *_ = held_ac(netlist, code, dc, held, f"restore_on_{label(dc)}")
        on.append(f3db_khz(frequency, gain))
        emit(f"f3db_{label(dc)}_khz", on[-1])
    currents = [0.0] + list(RANGE_ON[1:])
    emit("dc_range_on_ua", 1e6 * largest_dc_inside(currents, on, reference=edges[0.0], share_pct=RANGE_ON_PCT))


def settle_run(supply, dc):
    """One whole-circuit run from the supply ramp: the measured times, the net currents and the code."""
    stop = RELEASE + 150e-6 + SETTLE_AFTER_DONE
    control = f"""
.control
save v(done) v(restore_ready) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) @n.xdut.xrestore.xsource.nsg13_hv_pmos[ids] @n.xdut.xrestore.xstanding.nsg13_hv_nmos[ids]
tran 20n {stop:.9g} 0 200n
let net = @n.xdut.xrestore.xsource.nsg13_hv_pmos[ids] - @n.xdut.xrestore.xstanding.nsg13_hv_nmos[ids]
meas tran t_release when v(rst_n)={supply / 2:.9g} rise=1
meas tran t_done when v(done)={supply / 2:.9g} rise=1
meas tran t_closed when v(restore_ready)={supply / 2:.9g} td={RELEASE + CLOSE_AFTER:.9g} rise=1
let t_read = t_closed - {SETTLE_MARGIN:.9g}
meas tran net_closed find net at=$&t_read
meas tran net_done find net at=$&t_done
{code_measures(stop - 1e-6)}
.endc
"""
    body = fixture(supply, restore=True, dc=dc) + control
    return figures(run_deck(f"restore_system_{label(dc)}", body, timeout=3600))


def system_settle():
    """Whole circuit with the controller: the DC left at iin when the window closes, at zero DC and DC."""
    supply = vdd()
    prepare_logic()

    # The two runs take about 17 minutes each, so they run side by side, one ngspice thread each.
    currents = (0.0, DC)
    with ThreadPoolExecutor(max_workers=len(currents)) as pool:
        runs = list(pool.map(lambda dc: settle_run(supply, dc), currents))

    code_seen = None
    for dc, values in zip(currents, runs):
        tag = label(dc)
        t_release, t_done, t_closed, closed, at_done = need(
            values, "t_release", "t_done", "t_closed", "net_closed", "net_done")
        code = read_code(values, supply)
        if abs(t_closed - t_done - RESTORE_CYCLES * CLOCK) > 2 * CLOCK:
            raise SimulationError(f"the window closed {(t_closed - t_done) * 1e6:.1f} us after done")
        if code_seen is not None and code != code_seen:
            raise SimulationError(f"the logic held code {code_seen} and then {code}")
        code_seen = code
        _, settled = sampled_point(code, dc, f"restore_settled_{tag}")
        emit(f"window_after_done_{tag}_us", (t_closed - t_done) * 1e6)
        emit(f"done_{tag}_us", (t_done - t_release) * 1e6)
        emit(f"settle_{tag}_na", (closed - settled) * 1e9)
        emit(f"error_at_done_{tag}_na", (at_done - settled) * 1e9)
    emit("code", code_seen)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "filter"
    if mode == "filter":
        filter_rows()
    elif mode == "system":
        system_settle()
    else:
        raise SimulationError(f"unknown restore bench {mode}")


if __name__ == "__main__":
    run_bench(main, "restore")
