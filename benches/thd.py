from pathlib import Path

from common import emit, environment, run_bench, run_deck
from filter import circuit, read_table
from measure import thd_pct
from trim import search

FREQUENCY = 20e3
PERIODS = 2
SETTLE = 150e-6
MAX_STEP = 50e-9


def tone_transient(body, name, step, stop, reltol):
    """Run BODY with a Gear transient to STOP and return time and output current."""
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    control = f"""
.options method=gear reltol={reltol:g} abstol=1e-15
.control
set wr_singlescale
save i(vadc)
tran {step:g} {stop:g} 0 {step:g}
wrdata {data.name} i(vadc)
.endc
"""
    run_deck(name, body + control)
    table = read_table(data, 2)
    return table[:, 0], table[:, 1]


def distortion(code, peak, name):
    stop = SETTLE + PERIODS / FREQUENCY
    photodiode = f"ipd iin 0 dc 0 sin(0 {peak:g} {FREQUENCY:g})"
    # The restoration, cut from iin with its mode off, is left out of this deck: with it the transient
    # stopped at the memories' reset edge (timestep too small at 2.0002 us) at four corners.
    body = circuit(code, photodiode=photodiode, restoration_block=False)
    time, current = tone_transient(body, name, MAX_STEP, stop, 1e-5)
    return thd_pct(time, current, FREQUENCY, PERIODS)


def main():
    code = search()
    emit("thd_pct", distortion(code, 50e-9, "thd_50na"))
    emit("thd_100na_pct", distortion(code, 100e-9, "thd_100na"))
    emit("code", code)


if __name__ == "__main__":
    run_bench(main, "thd")
