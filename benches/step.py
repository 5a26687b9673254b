from pathlib import Path

import numpy as np

from common import SimulationError, emit, environment, run_bench, run_deck
from filter import circuit, read_table
from measure import RING_WINDOW, ring_pct
from trim import search

STEP = 50e-9
STEP_AT = 10e-6
RISE = 1e-9
MAX_STEP = 100e-9
FLOOR_SHARE = 0.1                  # the floor must stay under this share of the 0.1 % limit
LIMIT_PCT = 0.1


def response(code, size, name):
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    stop = STEP_AT + RING_WINDOW[1]
    photodiode = f"ipd iin 0 dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + RISE:g} {size:g})"

    # A ring of 0.1 % is 25 pA on a 1 uA output, so the tolerances are far below the
    # ngspice defaults and the floor run checks them. The output is written less its
    # operating point, so that the table's eight digits resolve the ring.
    control = f"""
.options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18
.control
set wr_singlescale
save i(vadc)
tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}
let output = i(vadc) - i(vadc)[0]
wrdata {data.name} output
.endc
"""
    # The restoration, cut from iin with its mode off, is left out of this deck, and the memories'
    # reset edge takes 2 ns: with the restoration in, or at ff_hot with a 200 ps edge, the transient
    # stopped at that edge (timestep too small at 2.0002 us).
    run_deck(name, circuit(code, photodiode=photodiode, restoration_block=False, edge=2e-9) + control)
    table = read_table(data, 2)
    return table[:, 0], table[:, 1]


def main():
    code = search()
    time, output = response(code, STEP, "step")
    ring = ring_pct(time, output, STEP_AT)

    # Same run without the step: its wander over the window, against the step run's
    # output step, is the numerical floor of the figure.
    quiet_time, quiet = response(code, 0.0, "step_floor")
    window = (quiet_time >= STEP_AT + RING_WINDOW[0]) & (quiet_time <= STEP_AT + RING_WINDOW[1])
    settled = (time >= STEP_AT + RING_WINDOW[0]) & (time <= STEP_AT + RING_WINDOW[1])
    resting = (time >= STEP_AT - 5e-6) & (time < STEP_AT)
    if min(np.count_nonzero(window), np.count_nonzero(settled), np.count_nonzero(resting)) < 2:
        raise SimulationError("too few time points to judge the numerical floor")
    step = abs(output[settled].mean() - output[resting].mean())
    floor = 100 * (quiet[window].max() - quiet[window].min()) / step
    if floor > FLOOR_SHARE * LIMIT_PCT:
        raise SimulationError(f"numerical floor {floor:.3g} % is too close to the limit")

    emit("ring_pct", ring)
    emit("ring_floor_pct", floor)
    emit("code", code)


if __name__ == "__main__":
    run_bench(main, "step")
