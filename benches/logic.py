import re
import subprocess
from pathlib import Path

from common import SimulationError, emit, run_bench, run_folder

ROOT = Path.cwd()
RTL = [ROOT / "rtl" / "cal_sar.sv", ROOT / "rtl" / "cal_sar_cosim.sv"]
TESTBENCHES = [
    ("bench_failures", "cal_sar_tb"),
    ("reset_unknowns", "cal_sar_reset_tb"),
]


def read_count(log, name):
    """The one 'name = N' line of a testbench log, N a whole number of zero or more."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(name)]
    if len(lines) != 1:
        raise SimulationError(f"{len(lines)} lines give {name}, expected exactly one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise SimulationError(f"unreadable result line: {lines[0]!r}")
    return int(match[1])


def simulate(top, folder):
    """Compile one testbench with the RTL in Icarus, run it and return its log."""
    source = ROOT / "tb" / f"{top}.sv"
    image = folder / f"{top}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(source.parent), "-s", top, "-o", str(image), *map(str, RTL),
         str(source)],
        capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.is_file():
        raise SimulationError(f"{top}: iverilog exit {compile_run.returncode}: {compile_run.stderr.strip()[:400]}")

    sim_run = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    log = sim_run.stdout + sim_run.stderr
    (folder / f"{top}.log").write_text(log)
    if sim_run.returncode != 0:
        raise SimulationError(f"{top}: vvp exit {sim_run.returncode}: {log.strip()[-400:]}")
    return log


def main():
    folder = run_folder()
    results = [(name, read_count(simulate(top, folder), name)) for name, top in TESTBENCHES]
    for name, value in results:
        emit(name, value)


if __name__ == "__main__":
    run_bench(main, "logic")
