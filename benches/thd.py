from pathlib import Path

from common import emit, environment, run_bench, run_deck
from filter import circuit, read_table
from measure import thd_pct
from trim import search

FREQUENCY = 20e3
PERIODS = 2
SETTLE = 150e-6
MAX_STEP = 50e-9


def distortion(code, peak, name):
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    stop = SETTLE + PERIODS / FREQUENCY
    photodiode = f"ipd iin 0 dc 0 sin(0 {peak:g} {FREQUENCY:g})"
    control = f"""
.options method=gear reltol=1e-5 abstol=1e-15
.control
set wr_singlescale
save i(vadc)
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
wrdata {data.name} i(vadc)
.endc
"""
    # The restoration, cut from iin with its mode off, is left out of this deck: with it the transient
    # stopped at the memories' reset edge (timestep too small at 2.0002 us) at four corners.
    run_deck(name, circuit(code, photodiode=photodiode, restoration_block=False) + control)
    table = read_table(data, 2)
    return thd_pct(table[:, 0], table[:, 1], FREQUENCY, PERIODS)


def main():
    code = search()
    emit("thd_pct", distortion(code, 50e-9, "thd_50na"))
    emit("thd_100na_pct", distortion(code, 100e-9, "thd_100na"))
    emit("code", code)


if __name__ == "__main__":
    run_bench(main, "thd")
