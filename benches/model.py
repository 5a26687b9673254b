import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

from common import IREF, SimulationError, emit, environment, figures, need, run_bench, run_deck, vdd  # noqa: E402
from filter import AC_POINTS_PER_DECADE, AC_START, AC_STOP, PHOTODIODE, circuit, core, read_table  # noqa: E402
from measure import attenuation_db, dc_gain_db, f3db_khz, ripple_db  # noqa: E402
from trim import spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "blocks" / "ladder_core.spice"
SOURCE = ROOT / "model" / "batten_ladder.va"
TABLE = "model_table.csv"
CODES = range(64)
STATES = ["iin", "int2", "int3", "int4", "int5"]
INVERTERS = ["inv2", "inv3", "inv4"]
PHOTODIODE_LINES = ("cpd", "rpd", "vadc", "xadc")
COLUMNS = (["code", "ib", "gm", "vsg", "out_gain"] + [f"{name}_gain" for name in INVERTERS]
           + [f"{name}_lag" for name in INVERTERS] + [f"c{index}" for index in range(1, 6)]
           + [f"loss{index}" for index in range(1, 6)] + ["sinks", "sources"])

# Inverter and output copy fits use the band where their lag shapes the edge and the ripple.
FIT_BAND = (10e3, 1e6)
UNIT_SWEEP = (1e3, 100e6, 10)  # start, stop, points a decade
UNIT_FILE = "model_units.txt"

# Every neighbour of a measured node is held by a large capacitor, so the node's admittance
# is its own conductance and capacitance. 1 uF is under 2 ohm at 100 kHz against tens of kOhm.
HOLD_F = 1e-6
NODE_FREQUENCIES = (10e3, 100e3, 1e6)
NODE_SPREAD = 0.02  # capacitance read at the three frequencies may differ by this share
LOSS_FLOOR = 0.005


# SCHEMATIC DEVICES

def instance(text, name):
    """The line of instance NAME in a SPICE text, with continuations joined and comments cut."""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() == name:
            return words
    raise SimulationError(f"netlist: no instance {name}")


def lift(text, name, nodes, rename=None):
    """Instance NAME of the schematic as a top-level line, its nets mapped through NODES.

    Nets missing from NODES keep their names, except vss, which becomes ground.
    """
    words = instance(text, name)
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if len(positional) < 3:
        raise SimulationError(f"netlist: {name} has no nets and model")
    nets = [nodes.get(net, "0" if net == "vss" else net) for net in positional[:-1]]
    return " ".join([rename or name] + nets + [positional[-1]] + parameters)


def names(text, pattern):
    """Instance names in the core's schematic that match PATTERN, in their order."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split(";")[0].split()
        if words and re.fullmatch(pattern, words[0].lower()):
            found.append(words[0].lower())
    if not found:
        raise SimulationError(f"netlist: no instance matches {pattern}")
    return found


def inverter_lines(text, inverter):
    """One inverter with its pMOS feed from node feed; every copy drains into its own metered load."""
    state = "int" + inverter[3:]
    lines, loads = [f"* {inverter.upper()}"], []
    for name in names(text, rf"x{state}_to_{inverter}(_cascode)?"):
        lines.append(lift(text, name, {state: "feed"}))
    for name in names(text, rf"x{inverter}_\w+"):
        words = instance(text, name)
        nets = [word for word in words[1:] if "=" not in word][:-1]
        mapping = {}
        for net in nets:
            if net in STATES:
                load = f"load_{inverter}_{net}"
                mapping[net] = load
                if load not in loads:
                    loads.append(load)
        lines.append(lift(text, name, mapping))
    if not loads:
        raise SimulationError(f"netlist: {inverter} has no copy into an integrator node")
    # Each load is an integrator diode held by a capacitor, as its plates hold the node in the core.
    for load in loads:
        lines.append(lift(text, "xint1_diode", {"iin": f"{load}_diode"}, rename=f"x{load}"))
        lines.append(f"v{load} {load}_diode {load} 0")
        lines.append(f"c{load} {load}_diode 0 {HOLD_F:g}")
    return lines, loads


def output_lines(text):
    """The output copy, fed from node feed, into the ADC's input diode."""
    lines = ["* OUTPUT COPY"]
    for name in names(text, r"xint5_to_iout\w*"):
        lines.append(lift(text, name, {"int5": "feed", "iout": "out_load"}))
    lines.append("vout out_load adc 0")
    return lines


def wiring(netlist, cell="ladder_core"):
    """Capacitance of every net of CELL to all others, from the capacitors of the simulated netlist."""
    total = {}
    for line in subcircuit(netlist, cell)[1:-1]:
        words = line.split(";")[0].split()
        if len(words) < 4 or not words[0].lower().startswith("c") or "=" in words[3]:
            continue
        value = spice_number(words[3])
        # A net split into pieces by an RC extraction (NET__1, NET__2) counts as NET.
        ends = {re.sub(r"__\d+$", "", net) for net in words[1:3]}
        if len(ends) < 2:
            continue
        for net in ends:
            total[net] = total.get(net, 0.0) + value
    return total


def wire_lines(lines, loads, netlist):
    """Grounded capacitors for the drawn wiring of the inverter nets in LINES.

    Coupling to another net is counted as if that net were still, which holds for the integrator nodes
    and the bias lines. The integrator nodes and bias lines themselves get none here.
    """
    skip = set(STATES) | {"vdd", "vss", "0", "feed", "icasc", "pcasc", "ncasc", "nbias", "adc", "out_load"}
    skip |= set(loads) | {f"{load}_diode" for load in loads}
    nets = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("x"):
            for net in [word for word in words[1:] if "=" not in word][:-1]:
                if net not in skip and net not in nets:
                    nets.append(net)
    total = wiring(netlist)
    added = [f"cwire_{net} {net} 0 {total[net]:.6g}" for net in nets if total.get(net, 0) > 0]
    if not any(line.split()[1] in INVERTERS for line in added):
        raise SimulationError("netlist: the simulated core carries no wiring on the inverter nets")
    return ["* DRAWN WIRING"] + added


def sink_counts(text):
    """Sink units at each of INT2 and INT4, which must be equal, and source units at INT3."""
    int2, int4 = (len(names(text, rf"xsink_{node}_\d+")) for node in ("int2", "int4"))
    if int2 != int4:
        raise SimulationError(f"netlist: {int2} sink units at INT2 against {int4} at INT4")
    return int2, len(names(text, r"xsource_\d+"))


def units_deck(text, supply, adc, netlist):
    """DAC and tree at .param code, one integrator unit on its sink, the three inverters and the output copy.

    The unit diode sits on node feed, whose gate line also drives each inverter's feed and the output
    copy, so every transfer below is taken against the unit's own gate voltage. The inverter nets
    carry the wiring of the simulated core.
    """
    high = f"{supply:.6g}"
    lines = [".param code=0", ".options abstol=1e-15", "",
             "* SUPPLY", f"vsupply vdd 0 {high}", f"vbench bench 0 {high}", "",
             "* DEVICE",
             "xdac iref code0 code1 code2 code3 code4 code5 idac vdd 0 bias_dac",
             "xtree idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd 0 mirror_tree", "",
             "* REFERENCE", f"iref bench iref {IREF:g}", "rref bench iref 100meg", "cref bench iref 1p", "",
             "* CODE AND CONTROLS"]
    for bit in range(6):
        level = f"{{{high}*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
        lines += [f"vcode{bit} code_source{bit} 0 {level}", f"xcode{bit} code{bit} code_source{bit} bench 0 sg13g2_buf_1"]
    lines += ["vfast fast_source 0 0", "xfast fast fast_source bench 0 sg13g2_buf_1",
              f"vstart start_source 0 {high}", "xstart start_b start_source bench 0 sg13g2_buf_1", "",
              "* INTEGRATOR UNIT",
              lift(text, "xint3_diode", {"int3": "feed"}, rename="xunit"),
              "vsink feed sink_top 0",
              lift(text, "xsink_int2_1_cascode", {"int2": "sink_top"}),
              lift(text, "xsink_int2_1", {}),
              "iprobe 0 feed dc 0 ac 1", ""]
    loads = []
    for inverter in INVERTERS:
        more, found = inverter_lines(text, inverter)
        lines += more + [""]
        loads += found
    lines += output_lines(text) + [adc, ""]
    lines += wire_lines(lines, loads, netlist)
    return "\n".join(lines) + "\n", loads


def units_control(loads):
    start, stop, points = UNIT_SWEEP
    meters = " ".join(f"i(v{load})" for load in loads)
    return f"""
.control
set num_threads=1
set wr_singlescale
set appendwrite
let index = 0
while index < {len(CODES)}
alterparam code = $&index
reset
op
let unit_ib = i(vsink)
let unit_vsg = v(vdd) - v(feed)
let unit_gm = @n.xunit.nsg13_lv_pmos[gm]
echo unit_code = $&index
echo unit_ib = $&unit_ib
echo unit_vsg = $&unit_vsg
echo unit_gm = $&unit_gm
ac dec {points} {start:g} {stop:g}
let gate = v(vdd) - v(feed)
wrdata {UNIT_FILE} gate {meters} i(vout)
let index = index + 1
end
.endc
"""


def read_units(log, path, loads):
    """Per code: ib, vsg, gm, and the complex currents of each load and the output over the gate voltage."""
    values = {key: [float(line.split("=", 1)[1]) for line in log.splitlines() if line.startswith(f"unit_{key} =")]
              for key in ("code", "ib", "vsg", "gm")}
    count = len(CODES)
    if any(len(series) != count for series in values.values()):
        raise SimulationError(f"units: {[len(series) for series in values.values()]} values, {count} codes expected")
    if values["code"] != [float(code) for code in CODES]:
        raise SimulationError("units: codes out of order")
    start, stop, points = UNIT_SWEEP
    per_code = points * round(math.log10(stop / start)) + 1
    columns = 2 * (2 + len(loads))
    table = read_table(path, columns)
    if table.shape[0] != count * per_code:
        raise SimulationError(f"{path.name}: {table.shape[0]} rows, {count * per_code} expected")
    frequency = table[:per_code, 0]
    blocks = table.reshape(count, per_code, -1)
    # wrdata writes frequency and then the real and imaginary part of each vector
    gate = blocks[:, :, 1] + 1j * blocks[:, :, 2]
    currents = [blocks[:, :, 3 + 2 * k] + 1j * blocks[:, :, 4 + 2 * k] for k in range(len(loads) + 1)]
    return values, frequency, gate, currents


# FITS

def one_pole(frequency, response, band=FIT_BAND):
    """Gain and time constant of k / (1 + j w tau) fitted to a complex response over BAND.

    tau fits the tangent of the phase lag against w, and k the magnitude with that pole taken out.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError(f"one pole: {frequency.shape} against {response.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("one pole: non-finite values")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"one pole: fewer than 4 points in {band[0]:g} .. {band[1]:g} Hz")
    omega = 2 * np.pi * frequency[inside]
    lag = -np.angle(response[inside])
    if np.any(np.abs(lag) >= np.pi / 2):
        raise ValueError("one pole: phase beyond 90 degrees, so the gain is not positive")
    tau = float(np.sum(omega * np.tan(lag)) / np.sum(omega ** 2))
    gain = float(np.mean(np.abs(response[inside]) * np.sqrt(1 + (omega * tau) ** 2)))
    return gain, tau


def fit_units(values, frequency, gate, currents, loads):
    """The table rows: each inverter's gain and lag from the mean of its copies, the output copy's gain."""
    rows = []
    for index, code in enumerate(CODES):
        gm = values["gm"][index]
        if gm <= 0 or values["ib"][index] <= 0:
            raise SimulationError(f"units: code {code} has ib {values['ib'][index]:.4g} and gm {gm:.4g}")
        row = {"code": code, "ib": values["ib"][index], "gm": gm, "vsg": values["vsg"][index]}
        for inverter in INVERTERS:
            copies = [k for k, load in enumerate(loads) if load.startswith(f"load_{inverter}_")]
            fits = [one_pole(frequency, currents[k][index] / (gm * gate[index])) for k in copies]
            row[f"{inverter}_gain"] = float(np.mean([fit[0] for fit in fits]))
            row[f"{inverter}_lag"] = float(np.mean([fit[1] for fit in fits]))
        low = frequency <= FIT_BAND[0]
        out = currents[-1][index][low] / (gm * gate[index][low])
        row["out_gain"] = float(np.mean(out.real))
        rows.append(row)
    return rows


# NODE CAPACITANCE

def subcircuit(text, cell):
    """The lines of subcircuit CELL, from its .subckt line to its .ends."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise SimulationError(f"netlist: no subcircuit {cell}")
    stop = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if stop is None:
        raise SimulationError(f"netlist: {cell} has no .ends")
    return lines[start:stop + 1]


def opened_core(netlist):
    """The simulated core as ladder_core_nodes, with its integrator and inverter nets brought out as ports."""
    lines = subcircuit(netlist, "ladder_core")
    inner = {word for line in lines[1:-1] for word in line.split()[1:]}
    missing = [net for net in STATES[1:] + INVERTERS if net not in inner]
    if missing:
        raise SimulationError(f"netlist: the simulated core has no net {', '.join(missing)}")
    head = lines[0].split()
    head[1] = "ladder_core_nodes"
    return "\n".join([" ".join(head + STATES[1:] + INVERTERS)] + lines[1:])


def nodes_deck(netlist, code, supply):
    """The whole IP at CODE, every state and inverter net held by a capacitor and fed by a test current.

    The photodiode's own capacitor is left out, because the model's bench places it.
    """
    text = circuit(code, photodiode="ipd iin 0 dc 0 ac 0", supply=supply)
    old = core()[0]
    new = old.replace(" ladder_core", " " + " ".join(STATES[1:] + INVERTERS) + " ladder_core_nodes")
    photodiode = "cpd iin 0 10p"
    for line in (old, photodiode):
        if text.count(line + "\n") != 1:
            raise SimulationError(f"nodes: the filter bench no longer holds '{line}'")
    text = text.replace(old + "\n", new + "\n").replace(photodiode + "\n", "")
    held = STATES + INVERTERS
    lines = [opened_core(netlist), text, "* HOLDS AND TEST CURRENTS"]
    lines += [f"chold_{net} {net} 0 {HOLD_F:g}" for net in held]
    lines += [f"itest_{net} 0 {net} dc 0 ac 0" for net in STATES]
    low, high = NODE_FREQUENCIES[0], NODE_FREQUENCIES[-1]
    runs = []
    for net in STATES:
        runs.append(f"""alter chold_{net} = 1e-18
alter @itest_{net}[acmag] = 1
ac dec 1 {low:g} {high:g}
let ynode = 1 / v({net})
let cnode = imag(ynode) / (2 * pi * real(frequency))
let gnode = real(ynode)
""" + "".join(f"let reading = cnode[{k}]\necho node_{net}_c{k} = $&reading\n" for k in range(3)) + f"""let reading = gnode[1]
echo node_{net}_g = $&reading
alter @itest_{net}[acmag] = 0
alter chold_{net} = {HOLD_F:g}
""")
    control = "\n.control\nset num_threads=1\n" + "".join(runs) + ".endc\n"
    return "\n".join(lines) + "\n" + control


def node_capacitance(values):
    """C1..C5 from the node runs, each read at 100 kHz and checked against 10 kHz and 1 MHz."""
    result = []
    for index, net in enumerate(STATES, 1):
        readings = need(values, f"node_{net}_c0", f"node_{net}_c1", f"node_{net}_c2")
        middle = readings[1]
        if middle <= 0 or any(abs(value / middle - 1) > NODE_SPREAD for value in readings):
            raise SimulationError(f"nodes: {net} reads {', '.join(f'{value * 1e12:.4g}' for value in readings)} pF "
                                  "at 10 kHz, 100 kHz and 1 MHz")
        result.append(middle)
    return result


def node_loss(values, gm):
    """Each node's conductance beyond the unit's gm, in units of gm, at the code of the node runs.

    A node reading below gm by more than LOSS_FLOOR means the node runs and the unit disagree.
    """
    result = []
    for net in STATES:
        (conductance,) = need(values, f"node_{net}_g")
        loss = conductance / gm - 1
        if not math.isfinite(loss) or loss < -LOSS_FLOOR:
            raise SimulationError(f"nodes: {net} conducts {conductance * 1e6:.4g} uS against a unit gm of {gm * 1e6:.4g} uS")
        result.append(max(loss, 0.0))
    return result


# TABLE

def write_table(path, rows, constants, comment):
    """One row a code; CONSTANTS (node capacitance, sink count) are repeated on every row."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            full = dict(row, **constants)
            writer.writerow({key: f"{full[key]:.8g}" for key in COLUMNS})


def read_model_table(path):
    """Rows of a table written by write_table, by code; a missing column, code or number is an error."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"model table: {error}") from error
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or set(COLUMNS) - set(reader.fieldnames):
        raise ValueError(f"model table {path}: columns {reader.fieldnames}, {COLUMNS} expected")
    rows = {}
    for row in reader:
        try:
            values = {key: float(row[key]) for key in COLUMNS}
        except (TypeError, ValueError) as error:
            raise ValueError(f"model table {path}: {error}") from error
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"model table {path}: non-finite value at code {row['code']}")
        rows[int(values.pop("code"))] = values
    if sorted(rows) != list(CODES):
        raise ValueError(f"model table {path}: codes {sorted(rows)[:3]}.. do not cover 0..63")
    return rows


# MODEL

def compile_model(folder):
    """OpenVAF's build of the model in FOLDER; a missing compiler or output is an error."""
    compiler = shutil.which("openvaf")
    if not compiler:
        raise SimulationError("openvaf is not on the path")
    target = Path(folder) / "batten_ladder.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf: exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return target


def model_card(name, row):
    parameters = " ".join(f"{key}={row[key]:.8g}" for key in COLUMNS if key not in ("code",))
    return f".model {name} batten_ladder {parameters}"


def bench_loads(code, supply):
    """The photodiode and ADC lines of the filter bench, so the model sees the transistors' bench."""
    lines = circuit(code, supply=supply).splitlines()
    picked = [line for line in lines if line.split()[:1] and line.split()[0] in PHOTODIODE_LINES]
    if sorted(line.split()[0] for line in picked) != sorted(PHOTODIODE_LINES):
        raise SimulationError("model: the filter bench's photodiode or ADC lines are missing")
    return picked


def model_ac(osdi, row, code, supply, name="model_ac"):
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    body = "\n".join([model_card("ladder", row), f"vsupply vdd 0 {supply:.6g}",
                      "nladder iin iout vdd 0 ladder", PHOTODIODE] + bench_loads(code, supply)) + f"""
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}
let gain = db(i(vadc))
wrdata {data.name} gain
.endc
"""
    run_deck(name, body)
    table = read_table(data, 2)
    return table[:, 0], table[:, 1]


def response_figures(frequency, gain):
    return {"f3db_khz": f3db_khz(frequency, gain), "ripple_db": ripple_db(frequency, gain),
            "atten_db": attenuation_db(frequency, gain), "gain_db": dc_gain_db(frequency, gain),
            "atten_500k_db": attenuation_db(frequency, gain, at=500e3),
            "atten_1m_db": attenuation_db(frequency, gain, at=1e6)}


def edge_error_pct(model_khz, transistor_khz):
    if not (math.isfinite(model_khz) and math.isfinite(transistor_khz)) or transistor_khz <= 0 or model_khz <= 0:
        raise ValueError(f"edge error: edges {model_khz} and {transistor_khz} kHz")
    return 100 * abs(model_khz / transistor_khz - 1)


def characterise(code):
    """The table at every code and the node capacitance at CODE, written into the run folder."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    supply = vdd()
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    schematic = SCHEMATIC.read_text()
    adc = next(line for line in circuit(code, supply=supply).splitlines() if line.startswith("xadc "))

    (folder / UNIT_FILE).unlink(missing_ok=True)
    deck, loads = units_deck(schematic, supply, adc, netlist)
    log = run_deck("model_units", deck + units_control(loads))
    rows = fit_units(*read_units(log, folder / UNIT_FILE, loads), loads)

    log = run_deck("model_nodes", nodes_deck(netlist, code, supply))
    values = figures(log)
    constants = {f"c{index}": value for index, value in enumerate(node_capacitance(values), 1)}
    gm = next(row["gm"] for row in rows if row["code"] == code)
    constants.update({f"loss{index}": value for index, value in enumerate(node_loss(values, gm), 1)})
    constants["sinks"], constants["sources"] = sink_counts(schematic)
    write_table(folder / TABLE, rows, constants,
                f"corner {env['SIGNOFF_CORNER']}, node capacitance at code {code}; units from blocks/ladder_core.spice")
    return read_model_table(folder / TABLE)


def main():
    from filter import ac_run
    from trim import search_bias

    code, _ = search_bias()
    table = characterise(code)
    row = table[code]
    osdi = compile_model(environment()["SIGNOFF_DIR"])
    model = response_figures(*model_ac(osdi, row, code, vdd()))
    frequency, gain, _ = ac_run(code)
    transistors = response_figures(frequency, gain)

    emit("edge_error_pct", edge_error_pct(model["f3db_khz"], transistors["f3db_khz"]))
    for key in ("f3db_khz", "ripple_db", "atten_db", "atten_500k_db", "atten_1m_db", "gain_db"):
        emit(f"model_{key}", model[key])
        emit(key, transistors[key])
    emit("code", code)
    emit("ib_na", row["ib"] * 1e9)
    emit("gm_us", row["gm"] * 1e6)
    for inverter in INVERTERS:
        emit(f"{inverter}_gain", row[f"{inverter}_gain"])
        emit(f"{inverter}_lag_ns", row[f"{inverter}_lag"] * 1e9)
    emit("out_gain", row["out_gain"])
    for index in range(1, 6):
        emit(f"c{index}_pf", row[f"c{index}"] * 1e12)


if __name__ == "__main__":
    run_bench(main, "model")
