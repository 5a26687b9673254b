#!/usr/bin/env python3
import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402

from common import ERROR, figures  # noqa: E402
from measure import MeasureError, attenuation_db, dc_gain_db, f3db_khz, ripple_db, thd_pct  # noqa: E402
from model import CODES, compile_model, model_card, read_model_table  # noqa: E402

CONFIG = "signoff/batten_ladder.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
THD_CORNERS = CORNERS
AMPLITUDES_NA = [10, 20, 30, 50, 70, 100, 150, 200]
TONE_HZ = 20e3
SETTLE = 150e-6
PERIODS = 4
MAX_STEP = 20e-9
PHOTODIODE_PF = 10
OUT = ROOT / "build" / "model_records"
RECORDS = ROOT / "doc" / "records"


# BENCH AT EACH CORNER

def run_bench(corner):
    """The model bench at CORNER: its printed figures and table, or the reason it gave none."""
    folder = OUT / corner
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
                             "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{corner}.log").write_text(result.stdout + result.stderr)
    run = folder / "spec" / "model" / corner
    log = run / "command.log"
    values = figures(log.read_text()) if log.exists() else {}
    if "code" not in values or "f3db_khz" not in values:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        return None, None, f"model bench failed: {last[0][:200]}"
    try:
        return values, read_model_table(run / "model_table.csv"), ""
    except ValueError as error:
        return None, None, f"model table unreadable: {error}"


def supply(corner):
    """The corner's supply, from the header that signoff wrote for the bench."""
    header = OUT / corner / "spec" / "model" / corner / "header.spice"
    match = re.search(r"^\.param vdd=([0-9.]+)", header.read_text(), re.M) if header.exists() else None
    if not match:
        raise RuntimeError(f"{corner}: no supply in {header}")
    return float(match[1])


# MODEL DECKS

def simulate(name, body, osdi):
    folder = OUT / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* batten-ladder model {name}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log) or "failed!" in log:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}")
    return folder


def instance(index, row, source, supply):
    """One model with its photodiode capacitance and an ammeter at its output."""
    return [model_card(f"ladder{index}", row),
            f"nladder{index} iin{index} iout{index} vdd 0 ladder{index}",
            f"ipd{index} iin{index} 0 {source}",
            f"cpd{index} iin{index} 0 {PHOTODIODE_PF}p",
            f"rpd{index} iin{index} 0 1g",
            f"vout{index} iout{index} 0 0"]


def edge_sweep(corner, table, osdi, supply):
    """Edge, ripple, attenuation and DC gain of the model at every code."""
    lines = [f"vsupply vdd 0 {supply:g}"]
    for code in CODES:
        lines += instance(code, table[code], "dc 0 ac 1", supply)
    vectors = " ".join(f"db(i(vout{code}))" for code in CODES)
    control = f"""
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
ac dec 200 1 1meg
wrdata edge_{corner}.txt {vectors}
.endc"""
    folder = simulate(f"edge_{corner}", "\n".join(lines) + control, osdi)
    table_data = np.loadtxt(folder / f"edge_{corner}.txt", ndmin=2)
    if table_data.shape[1] != len(CODES) + 1:
        raise RuntimeError(f"edge_{corner}: {table_data.shape[1]} columns")
    frequency = table_data[:, 0]
    result = {}
    for code in CODES:
        gain = table_data[:, code + 1]
        try:
            result[code] = (f3db_khz(frequency, gain), ripple_db(frequency, gain),
                            attenuation_db(frequency, gain), dc_gain_db(frequency, gain), "")
        except MeasureError as error:
            result[code] = (None, None, None, None, f"failed: {error}")
    return result


def thd_sweep(corner, row, osdi, supply):
    """THD of the model at the corner's code against the photodiode's peak current."""
    lines = [f"vsupply vdd 0 {supply:g}", ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear"]
    for index, amplitude in enumerate(AMPLITUDES_NA):
        lines += instance(index, row, f"dc 0 sin(0 {amplitude}n {TONE_HZ:g})", supply)
    stop = SETTLE + PERIODS / TONE_HZ
    vectors = " ".join(f"i(vout{index})" for index in range(len(AMPLITUDES_NA)))
    control = f"""
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
wrdata thd_{corner}.txt {vectors}
.endc"""
    folder = simulate(f"thd_{corner}", "\n".join(lines) + control, osdi)
    data = np.loadtxt(folder / f"thd_{corner}.txt", ndmin=2)
    time = data[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    return {amplitude: thd_pct(time[keep], data[keep, index + 1], TONE_HZ, periods=PERIODS)
            for index, amplitude in enumerate(AMPLITUDES_NA)}


# RECORDS

def provenance(corners):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records"], cwd=ROOT,
                           capture_output=True, text=True)
    tag = commit.stdout.strip() or "unknown"
    if dirty.stdout.strip():
        tag += " with uncommitted changes"
    date = datetime.date.today().isoformat()
    command = " ".join(["python3 scripts/model_records.py"] + sys.argv[1:])
    return (f"# made by {command} (make model-records) on {date} at commit {tag}; "
            f"source = model (Verilog-A, parameters from the model bench at each corner); corners = {' '.join(corners)}")


def write(name, header, rows, corners):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with open(RECORDS / name, "w", newline="") as handle:
        handle.write(provenance(corners) + "\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description="Long records of the filter on its Verilog-A model")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--reuse", action="store_true", help="read the model bench runs already in build/model_records")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(OUT)
    benches = {}
    for corner in args.corners:
        if args.reuse:
            run = OUT / corner / "spec" / "model" / corner
            try:
                benches[corner] = (figures((run / "command.log").read_text()),
                                   read_model_table(run / "model_table.csv"), "")
            except (OSError, ValueError) as error:
                benches[corner] = (None, None, f"no earlier run: {error}")
        else:
            print(f"model bench at {corner}", flush=True)
            benches[corner] = run_bench(corner)

    supplies = {corner: supply(corner) for corner in args.corners if benches[corner][1] is not None}
    edges, failures = {}, 0
    edge_rows = []
    for corner in args.corners:
        values, table, reason = benches[corner]
        if table is None:
            edge_rows.append([corner, "", "", "", "", "", reason])
            failures += 1
            continue
        try:
            edges[corner] = edge_sweep(corner, table, osdi, supplies[corner])
        except RuntimeError as error:
            edge_rows.append([corner, "", "", "", "", "", f"failed: {error}"])
            failures += 1
            continue
        for code in CODES:
            edge, ripple, attenuation, gain, status = edges[corner][code]
            failures += bool(status)
            edge_rows.append([corner, code, number(edge, 3), number(ripple), number(attenuation, 2), number(gain),
                              status or "ok"])
    write("model_edge_code.csv", ["corner", "code", "edge_khz", "ripple_1_to_90khz_db", "atten_300khz_db", "dc_gain_db",
                                  "status"],
          edge_rows, args.corners)

    spread_rows = []
    typical = benches.get("tt", (None, None, ""))[0]
    tt_code = int(typical["code"]) if typical else None
    for corner in args.corners:
        values, table, reason = benches[corner]
        if corner not in edges:
            spread_rows.append([corner, tt_code if tt_code is not None else "", "", "", "", "", reason or "edge sweep failed"])
            continue
        code = int(values["code"])
        uncalibrated = edges[corner][tt_code][0] if tt_code is not None else None
        status = "ok" if tt_code is not None else "no tt code"
        spread_rows.append([corner, tt_code if tt_code is not None else "", number(uncalibrated, 3), code,
                            number(edges[corner][code][0], 3), number(values["f3db_khz"], 3), status])
    write("model_spread.csv", ["corner", "uncalibrated_code", "edge_uncalibrated_khz", "calibrated_code", "edge_calibrated_khz",
                               "transistor_edge_khz", "status"], spread_rows, args.corners)

    thd_rows = []
    for corner in [corner for corner in THD_CORNERS if corner in args.corners]:
        values, table, reason = benches[corner]
        if table is None:
            thd_rows.append([corner, "", "", "", reason])
            failures += 1
            continue
        code = int(values["code"])
        try:
            result = thd_sweep(corner, table[code], osdi, supplies[corner])
        except (RuntimeError, ValueError, OSError) as error:
            thd_rows.append([corner, code, "", "", f"failed: {error}"])
            failures += 1
            continue
        thd_rows += [[corner, code, amplitude, number(value), "ok"] for amplitude, value in result.items()]
    write("model_thd.csv", ["corner", "code", "amplitude_na", "thd_pct", "status"], thd_rows, args.corners)

    print(f"records written to {RECORDS.relative_to(ROOT)}, {failures} failed entries")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
