#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import ATTENUATION_AT, NOISE_BAND, RIPPLE_BAND, f3db_khz, rms_noise  # noqa: E402
from system import CODE_PINS, WAVE, WAVE_SIGNALS  # noqa: E402

CONFIG = ROOT / "signoff" / "batten_ladder.toml"
RECORDS = ROOT / "doc" / "records"
OUT = ROOT / "doc"
DEFAULT_RUN = ROOT / "build" / "signoff" / "batten_ladder"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PARTS = ["table", "ac", "noise", "calibration", "thd", "edge", "spread"]
NOISE_CORNER = "ss_hot"
WAVE_CORNER = "tt"
TARGET_KHZ = 103.0
DPI = 100

# Benches whose figures are not taken from the analog netlists of the configuration.
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic"}


class DatasheetError(RuntimeError):
    pass


# CONFIGURATION

def load_config(path=CONFIG):
    """Rows, corners, benches and drawn cells of a configuration with its included limits."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    parts = [tomllib.loads(path.read_text())]
    included = parts[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        limits = ROOT / name
        if not limits.is_file():
            raise DatasheetError(f"{path.name} includes {name}, which is missing")
        parts.insert(0, tomllib.loads(limits.read_text()))
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    for part in parts:
        for key in merged:
            merged[key] += part.get(key, [])
    if not merged["spec"] or not merged["corner"]:
        raise DatasheetError(f"{path.name} and its includes hold no [[spec]] rows or no corners")
    drawn = {cell["name"] for cell in merged["cell"] if cell.get("layout")}
    return {
        "rows": merged["spec"],
        "corners": [corner["name"] for corner in merged["corner"]],
        "supply": {corner["name"]: float(corner["vdd"]) for corner in merged["corner"]},
        "benches": {bench["name"]: bench for bench in merged["bench"]},
        "drawn": drawn,
    }


def row_by_name(config, name):
    for row in config["rows"]:
        if row["name"] == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def source_of(row, config):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench not in config["benches"]:
        return f"no bench {bench} yet"
    cells = config["benches"][bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    return "extracted core" if set(cells) & config["drawn"] else "schematic"


# VALUES OF A RUN

def read_values(path, run):
    """(row, where, value, run) of a values.csv that signoff wrote; leading # lines are a record's own label."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values at {path}")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    table = list(csv.reader(lines))
    if not table or table[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {table[0] if table else 'missing'}, {','.join(VALUES_HEADER)} expected")
    values = []
    for number, line in enumerate(table[1:], 2):
        if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}, line {number}: {line} is not a row, a place, a value, a unit and a netlist")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {line[2]!r} is no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: value {line[2]} is not finite")
        values.append((line[0], line[1], value, run))
    return values


def record_label(path):
    first = Path(path).read_text().splitlines()[:1]
    if first and first[0].startswith("#"):
        return first[0].lstrip("# ").strip()
    return None


def run_label(folder):
    folder = Path(folder)
    kind = "signoff run" if (folder / "report.json").is_file() else "signoff sim"
    try:
        shown = folder.resolve().relative_to(ROOT)
    except ValueError:
        shown = folder
    return f"{kind}, {shown}"


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    if not bars:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(bars)


def worst(row, values):
    """The (row, where, value, run) of ROW with the least margin, first of equals; None if it has none."""
    own = [entry for entry in values if entry[0] == row["name"]]
    return min(own, key=lambda entry: margin(row, entry[2])) if own else None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def figure_text(value, unit):
    text = f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"
    return f"{text} {unit}".strip()


def performance_rows(config, values):
    """One line of the performance table for each row of the configuration, in its order."""
    known = {row["name"] for row in config["rows"]}
    strangers = sorted({entry[0] for entry in values} - known)
    if strangers:
        raise DatasheetError(f"the values name rows that the configuration lacks: {', '.join(strangers)}")
    table = []
    for row in config["rows"]:
        found = worst(row, values)
        stretch = row.get("stretch", False)
        if found is None:
            figure, where, run, status = "none", "", "", "no figure in this run"
        else:
            _, where, value, run = found
            figure = figure_text(value, row.get("unit", ""))
            status = "met" if margin(row, value) >= 0 else "unmet"
            count = sum(entry[0] == row["name"] for entry in values)
            if count > 1:
                where += f" (worst of {count})"
        if stretch:
            status += ", stretch row"
        table.append({
            "name": row["name"],
            "about": row.get("about", row["name"]),
            "limit": limit_text(row),
            "worst": figure,
            "where": where,
            "source": source_of(row, config),
            "run": run,
            "status": status,
        })
    return table


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append((("   * -" if index == 0 else "     -") + f" {cell}").rstrip())
    return "\n".join(text) + "\n"


def performance_rst(table, label):
    runs = list(dict.fromkeys(line["run"] for line in table if line["run"]))
    header = ["Row", "Limit", "Worst", "Where", "Source", "Run", "Status"]
    lines = [[f"``{line['name']}``: {line['about']}", line["limit"], line["worst"], line["where"], line["source"],
              str(runs.index(line["run"]) + 1) if line["run"] else "", line["status"]] for line in table]
    legend = "\n".join(f"{index}. {run}" for index, run in enumerate(runs, 1))
    return (f".. Generated by scripts/datasheet.py from {label}. Regenerate it, do not edit it.\n\n"
            + list_table(header, lines, [40, 12, 10, 12, 10, 5, 11])
            + ("\nRuns:\n\n" + legend + "\n" if runs else ""))


# TABLES OF THE BENCHES

def run_folder(runs, bench, corner):
    """spec/BENCH/CORNER of exactly one of the run folders."""
    found = [Path(run) / "spec" / bench / corner for run in runs if (Path(run) / "spec" / bench / corner).is_dir()]
    if not found:
        raise DatasheetError(f"no run of bench {bench} at {corner} in {', '.join(str(run) for run in runs)}")
    if len(found) > 1:
        raise DatasheetError(f"bench {bench} at {corner} ran in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def made_by(runs, bench, corners, source):
    """Footer of a plot: where its numbers come from and the runs that made them."""
    roots = [run_folder(runs, bench, corner).parents[2] for corner in corners]
    kinds = {}
    for root in dict.fromkeys(roots):
        kind, _, path = run_label(root).partition(", ")
        kinds.setdefault(kind, []).append(path)
    return f"{source}. " + "; ".join(f"{kind}: {', '.join(paths)}" for kind, paths in kinds.items())


def numbers(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise DatasheetError(f"{path} holds {table.shape} numbers, {columns} columns expected")
    if not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path} holds non-finite values")
    return table


def ac_curves(runs, corners):
    """Corner to (code, frequency, gain in dB) from the ac bench's tables."""
    curves = {}
    for corner in corners:
        folder = run_folder(runs, "ac", corner)
        tables = sorted(folder.glob("ac_code*.txt"))
        if len(tables) != 1:
            raise DatasheetError(f"{folder}: {len(tables)} AC tables, one expected")
        code = int(re.fullmatch(r"ac_code(\d+)\.txt", tables[0].name)[1])
        table = numbers(tables[0], 2)
        curves[corner] = (code, table[:, 0], table[:, 1])
    return curves


def noise_curve(runs, corner=NOISE_CORNER):
    table = numbers(run_folder(runs, "noise", corner) / "noise_spectrum.txt", 2)
    return table[:, 0], table[:, 1]


def calibration_wave(runs, corner=WAVE_CORNER):
    """Time and the named signals of the system bench's waveform table."""
    table = numbers(run_folder(runs, "system", corner) / WAVE, 1 + len(WAVE_SIGNALS))
    if np.any(np.diff(table[:, 0]) < 0):
        raise DatasheetError(f"{WAVE}: time runs backwards")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(WAVE_SIGNALS, 1)}


def code_from_pins(signals, supply):
    """Code at every time point from the pin levels.

    The six pins switch a few picoseconds apart, so a point where any pin lies between 10 and 90 % of
    the supply keeps the code of the point before it.
    """
    levels = np.array([signals[f"v({pin})"] for pin in CODE_PINS])
    settled = np.all((levels < 0.1 * supply) | (levels > 0.9 * supply), axis=0)
    if not settled[0]:
        raise DatasheetError("the code pins are between levels at the first time point")
    bits = (levels > supply / 2).astype(int)
    code = np.sum(bits << np.arange(len(CODE_PINS))[:, None], axis=0)
    last = np.maximum.accumulate(np.where(settled, np.arange(len(code)), 0))
    return code[last]


def first_rise(time, signal, supply, name):
    above = signal > supply / 2
    if not above.any():
        raise DatasheetError(f"{name} never rises in {WAVE}")
    return time[np.argmax(above)]


# MODEL RECORDS

def read_record(path, wanted):
    """Label and columns of a model record: a # line naming its run, then a CSV header and numbers.

    WANTED maps each column that the datasheet needs to a test on the lowered header name, so that
    edge_khz and calibrated_edge_khz are told apart. Every wanted column must be found exactly once.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no model record at {path}")
    lines = path.read_text().splitlines()
    label = record_label(path)
    if label is None:
        raise DatasheetError(f"{path}: the first line must be a # comment that names its run")
    body = [line for line in lines[1:] if line.strip() and not line.startswith("#")]
    table = list(csv.reader(body))
    if len(table) < 2:
        raise DatasheetError(f"{path}: no values under the header")
    header = [name.strip().lower() for name in table[0]]
    columns = {}
    for key, test in wanted.items():
        matches = [index for index, name in enumerate(header) if test(name)]
        if len(matches) != 1:
            raise DatasheetError(f"{path}: {len(matches)} columns fit {key} in {table[0]}")
        columns[key] = matches[0]
    found = {key: [] for key in wanted}
    for number, line in enumerate(table[1:], 3):
        if len(line) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, {len(header)} expected")
        for key, index in columns.items():
            text = line[index].strip()
            if key == "corner":
                if not text:
                    raise DatasheetError(f"{path}, line {number}: no corner")
                found[key].append(text)
                continue
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: {key} {text!r} is no number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: {key} is not finite")
            found[key].append(value)
    return label, found


def has(*words, without=()):
    return lambda name: all(word in name for word in words) and not any(word in name for word in without)


def need_corners(path, present, corners):
    missing = [corner for corner in corners if corner not in present]
    if missing:
        raise DatasheetError(f"{path}: no values at {', '.join(missing)}")


def edge_code_record(path, corners):
    label, found = read_record(path, {"corner": has("corner"), "code": has("code"), "edge": has("edge")})
    need_corners(path, set(found["corner"]), corners)
    curves = {}
    for corner in corners:
        pairs = sorted((code, edge) for name, code, edge in zip(found["corner"], found["code"], found["edge"])
                       if name == corner)
        codes = [code for code, _ in pairs]
        if len(set(codes)) != len(codes) or len(codes) < 2:
            raise DatasheetError(f"{path}: {corner} needs two or more codes, each once")
        curves[corner] = (np.array(codes), np.array([edge for _, edge in pairs]))
    return label, curves


def spread_record(path, corners):
    label, found = read_record(path, {
        "corner": has("corner"),
        "uncalibrated_code": has("uncal", "code"),
        "uncalibrated_edge": has("uncal", "edge"),
        "calibrated_code": has("cal", "code", without=("uncal",)),
        "calibrated_edge": has("cal", "edge", without=("uncal",)),
    })
    need_corners(path, set(found["corner"]), corners)
    if len(found["corner"]) != len(set(found["corner"])):
        raise DatasheetError(f"{path}: a corner is listed twice")
    lines = {}
    for index, corner in enumerate(found["corner"]):
        lines[corner] = {key: found[key][index] for key in found if key != "corner"}
    return label, [(corner, lines[corner]) for corner in corners]


def thd_record(path, corners):
    label, found = read_record(path, {"corner": has("corner"), "amplitude": has("amplitude"), "thd": has("thd")})
    need_corners(path, set(found["corner"]), corners)
    curves = {}
    for corner in corners:
        pairs = sorted((amplitude, thd) for name, amplitude, thd in
                       zip(found["corner"], found["amplitude"], found["thd"]) if name == corner)
        if len(pairs) < 2 or any(thd < 0 for _, thd in pairs):
            raise DatasheetError(f"{path}: {corner} needs two or more amplitudes and no negative THD")
        curves[corner] = (np.array([amplitude for amplitude, _ in pairs]), np.array([thd for _, thd in pairs]))
    return label, curves


def spread_rst(lines, path, label):
    def spread(key):
        edges = [line[key] for _, line in lines]
        return f"{min(edges):.1f} to {max(edges):.1f} kHz ({100 * (max(edges) - min(edges)) / TARGET_KHZ:.1f} %)"

    header = ["Corner", "Uncalibrated code", "Uncalibrated edge (kHz)", "Calibrated code", "Calibrated edge (kHz)"]
    table = [[corner, f"{line['uncalibrated_code']:.0f}", f"{line['uncalibrated_edge']:.1f}",
              f"{line['calibrated_code']:.0f}", f"{line['calibrated_edge']:.1f}"] for corner, line in lines]
    table.append(["spread", "", spread("uncalibrated_edge"), "", spread("calibrated_edge")])
    return (f".. Generated by scripts/datasheet.py from {shown(path)} ({label}). Regenerate it, do not edit it.\n\n"
            + list_table(header, table))


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(figure, path, note):
    text = textwrap.fill(note, int(figure.get_figwidth() * 72 / (6.5 * 0.62)))  # characters of 6.5 pt across the figure
    lines = text.count("\n") + 1
    figure.text(0.01, 0.01, text, fontsize=6.5, color="dimgray", va="bottom")
    figure.tight_layout(rect=(0, (lines * 6.5 * 1.3 / 72 + 0.06) / figure.get_figheight(), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > 150_000:
        raise DatasheetError(f"{path} is {size // 1024} kB, more than the 150 kB a datasheet plot may take")
    print(f"{shown(path)}: {size // 1024} kB")


def plot_ac(curves, config, path, note):
    plt = pyplot()
    edge, attenuation, ripple = (row_by_name(config, name) for name in ("edge", "attenuation", "ripple"))
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(8.0, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    for corner, (code, frequency, gain) in curves.items():
        label = f"{corner}, code {code}, {f3db_khz(frequency, gain):.1f} kHz"
        whole.semilogx(frequency, gain, label=label)
        passband.semilogx(frequency, gain - gain[0])
    dc = np.mean([gain[0] for _, _, gain in curves.values()])
    for axes in (whole, passband):
        axes.axvspan(edge["min"] * 1e3, edge["max"] * 1e3, color="tab:green", alpha=0.12, lw=0)
    whole.plot([ATTENUATION_AT, 1e6], [dc - attenuation["min"]] * 2, color="k", ls="--", lw=1)
    whole.annotate(f"{attenuation['min']:g} dB below DC", (ATTENUATION_AT, dc - attenuation["min"]),
                   xytext=(0, 4), textcoords="offset points", fontsize=8)
    whole.set(xlim=(100, 1e6), ylim=(dc - 80, dc + 6), xlabel="Frequency (Hz)", ylabel="Current gain (dB)")
    whole.legend(fontsize=7, loc="lower left")
    passband.axvline(RIPPLE_BAND[1], color="k", ls=":", lw=1)
    passband.axhline(-3, color="k", ls=":", lw=1)
    passband.set(xlim=(1e3, 200e3), ylim=(-4, ripple["max"]), xlabel="Frequency (Hz)", ylabel="Gain against DC (dB)")
    passband.set_title(f"edge limits shaded, ripple band to {RIPPLE_BAND[1] / 1e3:g} kHz", fontsize=8)
    save(figure, path, note)
    plt.close(figure)


def plot_noise(frequency, density, config, path, note, corner=NOISE_CORNER):
    plt = pyplot()
    limit = row_by_name(config, "noise")["max"]
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    band_f, band_d = frequency[inside], density[inside]
    cumulative = [rms_noise(band_f[: index + 1], band_d[: index + 1], (band_f[0], band_f[index]))
                  if index >= 9 else np.nan for index in range(len(band_f))]
    total = rms_noise(frequency, density)
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    axes.loglog(frequency, density * 1e12, color="tab:blue", label="density")
    axes.set(xlabel="Frequency (Hz)", ylabel="Input noise (pA/rtHz)")
    axes.yaxis.set_major_locator(plt.matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(plt.matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(plt.matplotlib.ticker.NullFormatter())
    other = axes.twinx()
    other.semilogx(band_f, np.array(cumulative) * 1e9, color="tab:red", label="integrated from 10 Hz")
    other.axhline(limit, color="tab:red", ls="--", lw=1)
    other.set(ylabel="Integrated rms (nA)", ylim=(0, 1.2 * limit))
    other.grid(False)
    axes.set_title(f"{corner}: {total * 1e9:.2f} nA rms from {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1] / 1e3:g} kHz, "
                   f"limit {limit:g} nA", fontsize=9)
    lines = axes.get_lines() + other.get_lines()[:1]
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower left")
    save(figure, path, note)
    plt.close(figure)


def plot_calibration(time, signals, supply, path, note, corner=WAVE_CORNER):
    plt = pyplot()
    microseconds = time * 1e6
    code = code_from_pins(signals, supply)
    release = first_rise(microseconds, signals["v(rst_n)"], supply, "rst_n")
    at_done = first_rise(microseconds, signals["v(done)"], supply, "done")
    figure, (nodes, codes, output) = plt.subplots(3, 1, figsize=(7.0, 5.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2, 2]})
    nodes.plot(microseconds, signals["v(xdut.node)"], label="comparison node")
    nodes.plot(microseconds, signals["v(xdut.dummy)"], label="dummy node", lw=0.9)
    nodes.set(ylabel="Voltage (V)", ylim=(0.3, 0.65))
    nodes.legend(fontsize=8, loc="lower right")
    codes.step(microseconds, code, where="post", color="tab:purple", label="code")
    codes.set(ylabel="Code", ylim=(-2, 66), yticks=[0, 16, 32, 48, 63])
    done_axes = codes.twinx()
    done_axes.plot(microseconds, signals["v(done)"], color="tab:gray", lw=0.9, label="done")
    done_axes.set(ylabel="done (V)", ylim=(-0.1, supply * 1.2))
    done_axes.grid(False)
    codes.annotate(f"code {code[-1]} held, done {at_done - release:.1f} us after reset release", (at_done, code[-1]),
                   xytext=(0.25, 0.12), textcoords="axes fraction", fontsize=8,
                   arrowprops={"arrowstyle": "-", "lw": 0.6})
    output.plot(microseconds, signals["i(vadc)"] * 1e9, color="tab:green")
    output.set(xlabel="Time (us)", ylabel="iout (nA)", xlim=(0, microseconds[-1]))
    for axes in (nodes, codes, output):
        axes.axvline(release, color="k", ls=":", lw=0.8)
        axes.axvline(at_done, color="k", ls=":", lw=0.8)
    nodes.set_title(f"Whole circuit at {corner}, 50 nA tone at 20 kHz on iin", fontsize=9)
    save(figure, path, note)
    plt.close(figure)


def plot_thd(curves, config, path, note):
    plt = pyplot()
    limit = row_by_name(config, "thd")["max"]
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner, (amplitude, thd) in curves.items():
        axes.plot(amplitude, thd, marker=".", label=corner)
    axes.axhline(limit, color="k", ls="--", lw=1)
    for amplitude in (50, 100):
        axes.axvline(amplitude, color="k", ls=":", lw=0.8)
    axes.set(xlabel="Peak input at 20 kHz (nA)", ylabel="THD (%)", xlim=(0, None), ylim=(0, None))
    axes.set_title("THD of a 20 kHz sine against its amplitude", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, path, note)
    plt.close(figure)


def plot_edge(curves, spread, config, path, note):
    plt = pyplot()
    edge = row_by_name(config, "edge")
    calibrated = dict(spread)
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner, (codes, edges) in curves.items():
        (line,) = axes.plot(codes, edges, label=corner)
        point = calibrated[corner]
        axes.plot(point["uncalibrated_code"], point["uncalibrated_edge"], "o", mfc="none", color=line.get_color())
        axes.plot(point["calibrated_code"], point["calibrated_edge"], "o", color=line.get_color())
    axes.axhspan(edge["min"], edge["max"], color="tab:green", alpha=0.12, lw=0)
    axes.set(xlabel="DAC code", ylabel="-3 dB edge (kHz)", xlim=(0, 63))
    axes.set_title("Edge against code; open circles uncalibrated, filled calibrated", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, path, note)
    plt.close(figure)


# MAIN

EXTRACTED = "extracted core, other blocks schematic"


def make_table(args, config):
    if args.values:
        source = record_label(args.values) if args.values.is_file() else None
        source = source or str(args.values)
        values = read_values(args.values, source)
    else:
        values = [entry for run in args.runs for entry in read_values(run / "spec" / "values.csv", run_label(run))]
        source = "; ".join(run_label(run) for run in args.runs)
    path = args.out / "performance.rst"
    path.write_text(performance_rst(performance_rows(config, values), source))
    print(f"{shown(path)}: {len(config['rows'])} rows")


def make_transistor_plots(args, config, parts):
    runs, corners = args.runs, config["corners"]
    if "ac" in parts:
        note = made_by(runs, "ac", corners, f"AC after the trim search; {EXTRACTED}")
        plot_ac(ac_curves(runs, corners), config, args.out / "ac_corners.png", note)
    if "noise" in parts:
        note = made_by(runs, "noise", [NOISE_CORNER], f".noise after the trim search; {EXTRACTED}")
        plot_noise(*noise_curve(runs), config, args.out / "noise_ss_hot.png", note)
    if "calibration" in parts:
        note = made_by(runs, "system", [WAVE_CORNER], f"Whole-circuit transient with the logic in d_cosim; {EXTRACTED}")
        supply = config["supply"][WAVE_CORNER]
        plot_calibration(*calibration_wave(runs), supply, args.out / "calibration_tt.png", note)


def make_model_parts(args, config, parts):
    corners = config["corners"]
    thd_path, edge_path, spread_path = (args.records / f"model_{name}.csv" for name in ("thd", "edge_code", "spread"))
    if "thd" in parts:
        label, curves = thd_record(thd_path, corners)
        plot_thd(curves, config, args.out / "thd_amplitude.png", f"Model. {shown(thd_path)}: {label}")
    if "edge" not in parts and "spread" not in parts:
        return
    spread_label, spread = spread_record(spread_path, corners)
    if "spread" in parts:
        path = args.out / "spread.rst"
        path.write_text(spread_rst(spread, spread_path, spread_label))
        print(f"{shown(path)}: {len(spread)} corners")
    if "edge" in parts:
        label, curves = edge_code_record(edge_path, corners)
        note = f"Model. {shown(edge_path)}: {label}; {shown(spread_path)}: {spread_label}"
        plot_edge(curves, spread, config, args.out / "edge_code.png", note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from signoff runs and model records")
    parser.add_argument("runs", nargs="*", type=Path, default=[DEFAULT_RUN],
                        help="signoff run folders; several folders of single-bench runs are read together")
    parser.add_argument("--values", type=Path, help="values.csv for the performance table in place of the runs' own")
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--only", default=",".join(PARTS), help=f"some of {','.join(PARTS)}")
    args = parser.parse_args(argv)

    try:
        parts = [part for part in args.only.split(",") if part]
        if not parts or any(part not in PARTS for part in parts):
            raise DatasheetError(f"--only takes some of {', '.join(PARTS)}, not {args.only!r}")
        for run in args.runs:
            if not (run / "spec").is_dir():
                raise DatasheetError(f"{run} is no signoff run folder (it has no spec/)")
        config = load_config(args.config)
        args.out.mkdir(parents=True, exist_ok=True)

        if "table" in parts:
            make_table(args, config)
        make_transistor_plots(args, config, parts)
        make_model_parts(args, config, parts)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
