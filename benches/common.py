import os
import re
import subprocess
import sys
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|unable to open|undefined parameter|"
                   r"too (few|many) parameters", re.I | re.M)
IREF = 0.8e-6  # reference current from the bench
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The signoff run folder and its corner; a bench outside signoff cannot run."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run_folder():
    """The signoff run folder of a bench that simulates no corner."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("not run by signoff: SIGNOFF_DIR unset")
    return Path(folder)


def vdd():
    return float(environment()["SIGNOFF_VDD"])


def run_deck(name, body, timeout=1800):
    """Write NAME.sp in the run folder around BODY, run ngspice, return the log text.

    The body holds the circuit and a .control block. Any ngspice error or a
    failed measure raises, because a figure from a broken run is worthless.
    """
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(f"* batten-ladder {name}\n"
                    f".include {env['SIGNOFF_HEADER']}\n"
                    f".include {env['SIGNOFF_NETLIST']}\n"
                    f"{body}\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line) or "failed!" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: " + "; ".join(bad[:5]))
    return log


def figures(log):
    """Every 'name = number' line of a log, the last value of each name."""
    return {match[1]: float(match[2]) for match in VALUE.finditer(log)}


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return [values[name] for name in names]


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_bench(main, name):
    """Run a bench's main; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
