import re
from pathlib import Path

from common import SimulationError, emit, environment, run_bench, run_deck
from filter import circuit, read_table
from measure import NOISE_BAND, rms_noise
from trim import search

POINTS_PER_DECADE = 50
LISTED = 6
CORE = "ladder_core"
CORE_INSTANCE = "xcore"
GROUPS = ["integrators", "source", "inverters", "sinks", "tree", "dac", "adc"]
STATES = {"iin", "int2", "int3", "int4", "int5"}
PMOS_GATES = STATES | {"pcasc", "start_b"}  # integrator mirrors, their cascodes and the pre-bias switches
FLOATING = re.compile(r"rfloat\d+$")
OUTSIDE = {"xtree": "tree", "xdac": "dac", "xadc": "adc"}
MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_nmos", "rhigh", "cap_cmim"}
TOTAL = re.compile(r"^\s*inoise_total\s*=\s*([-+0-9.eE]+)\s*$", re.M)
ENTRY = re.compile(r"^\s*inoise_total_(?:[a-z]\.)?(\S+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
SUM_TOLERANCE = 0.02


# CORE DEVICES FROM THE NETLIST
# The drawn core arrives as a flat extraction with renumbered devices, so a device is known by its model
# and its nets, never by its name. Net pieces of an RC extraction (NET__3) count as NET.

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(";")[0].split("$ ")[0])
    return lines


def net(name):
    return re.sub(r"__\d+$", "", name.lower())


def core_devices(netlist_text, cell=CORE):
    """Instance name to (model, nets) for every device of CELL's subcircuit."""
    devices = {}
    inside = False
    for line in logical_lines(netlist_text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            inside = True
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            return devices
        if keyword[0] not in "xm":
            continue
        words = [token.lower() for token in tokens if "=" not in token]
        models = [index for index, word in enumerate(words) if word in MODELS]
        if not models:
            raise SimulationError(f"{cell}: device {tokens[0]} has no known model")
        devices[keyword] = (words[models[0]], [net(word) for word in words[1:models[0]]])
    raise SimulationError(f"no subcircuit {cell} in the netlist" if not inside else f"{cell} has no .ends")


def classify(model, nets):
    """Noise group of one core device from its model and connectivity."""
    if model == "sg13_lv_pmos":
        # The INT3 source and its diode are the only pMOS whose gate is on none of these nets.
        return "integrators" if nets[1] in PMOS_GATES else "source"
    if model == "cap_cmim":
        return "integrators"
    if model == "sg13_hv_nmos":
        return "sinks"
    if model == "sg13_lv_nmos":
        return "sinks" if nets[1] in ("ncasc", "nbias") else "inverters"
    if model == "rhigh":
        return "inverters"
    raise SimulationError(f"no noise group for model {model}")


# NOISE LISTING

def device_totals(log):
    """Integrated input noise of every device in a noise2 listing, by instance path.

    OSDI and resistor entries also list their parts (NAME_flicker, NAME_thermal and so on), which are
    in other units. A part is recognised as its device's path with a suffix and is left out.
    """
    entries = {path: float(value) for path, value in ENTRY.findall(log)}
    return {path: value for path, value in entries.items()
            if not any(path.startswith(other + "_") for other in entries if other != path)}


def group_of(path, devices):
    parts = path.split(".")
    if parts[0] == CORE_INSTANCE:
        # ngspice adds rfloat resistors of its own to nodes with no DC path, such as the
        # extracted rhigh bodies, which carry only capacitance. They are counted, not hidden.
        if len(parts) == 2 and FLOATING.match(parts[1]):
            return "floating"
        if len(parts) < 2 or parts[1] not in devices:
            raise SimulationError(f"noise entry {path} names no device of {CORE}")
        return classify(*devices[parts[1]])
    return OUTSIDE.get(parts[0], "bench")


def noise_groups(totals, devices):
    """Noise power of each group; a group with no device is an error."""
    groups = {}
    for path, value in totals.items():
        group = group_of(path, devices)
        groups[group] = groups.get(group, 0.0) + value ** 2
    missing = [group for group in GROUPS if group not in groups]
    if missing:
        raise SimulationError(f"no device found for the noise group(s) {', '.join(missing)}")
    return groups


def check_sum(groups, in_rms):
    power = sum(groups.values())
    if in_rms <= 0 or abs(power ** 0.5 - in_rms) > SUM_TOLERANCE * in_rms:
        raise SimulationError(f"device noise adds up to {power ** 0.5 * 1e9:.4g} nA, "
                              f"the input noise is {in_rms * 1e9:.4g} nA")


def device_label(path):
    return "_".join(part[1:] if part.startswith("x") else part for part in path.split(".")[:-1] or [path])


def main():
    code = search()
    env = environment()
    devices = core_devices(Path(env["SIGNOFF_NETLIST"]).read_text())
    folder = Path(env["SIGNOFF_DIR"])
    data = folder / "noise_spectrum.txt"
    if data.exists():
        data.unlink()

    # ipd is the noiseless photodiode source. Its 1 GOhm shunt keeps its own thermal
    # noise (4 fA/rtHz), as a real photodiode's would.
    control = f"""
.control
set wr_singlescale
noise v(adc) ipd dec {POINTS_PER_DECADE} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
setplot noise1
wrdata {data.name} inoise_spectrum
setplot noise2
print all
.endc
"""
    log = run_deck("noise", circuit(code) + control)
    table = read_table(data, 2)
    in_rms = rms_noise(table[:, 0], table[:, 1])

    totals = device_totals(log)
    groups = noise_groups(totals, devices)
    check_sum(groups, in_rms)
    emit("in_rms_na", in_rms * 1e9)
    for group in GROUPS + sorted(set(groups) - set(GROUPS)):
        emit(f"noise_{group}_na2", groups[group] * 1e18)
    for path, value in sorted(totals.items(), key=lambda item: -item[1])[:LISTED]:
        emit(f"noise_{device_label(path)}_na", value * 1e9)
    emit("code", code)


if __name__ == "__main__":
    run_bench(main, "noise")
