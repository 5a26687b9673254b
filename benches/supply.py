from common import SimulationError, emit, figures, need, run_bench, run_deck
from filter import BLOCKS, circuit
from trim import search

STOP = 20e-6
AVERAGE_FROM = 10e-6


def main():
    code = search()
    measures = "\n".join(f"meas tran idd_{block} avg i(vmeter_{block}) from={AVERAGE_FROM:g} to={STOP:g}"
                         for block in BLOCKS)
    control = f"""
.options method=gear reltol=1e-4
.control
save {" ".join(f"i(vmeter_{block})" for block in BLOCKS)} i(vsupply)
tran 10n {STOP:g} 0 50n
meas tran idd_total avg i(vsupply) from={AVERAGE_FROM:g} to={STOP:g}
{measures}
print idd_total {" ".join(f"idd_{block}" for block in BLOCKS)}
.endc
"""
    log = run_deck("supply", circuit(code, photodiode="ipd iin 0 0") + control)
    values = figures(log)
    (total,) = need(values, "idd_total")
    blocks = need(values, *(f"idd_{block}" for block in BLOCKS))

    # ngspice counts a source's current from its plus node through the source, so the
    # current drawn from vdd reads negative.
    if total >= 0:
        raise SimulationError(f"vsupply delivers {total:.4g} A, a drawn current reads negative")
    if abs(sum(blocks) + total) > 1e-3 * abs(total):
        raise SimulationError("the block currents do not add up to the total")
    emit("idd_ua", -total * 1e6)
    for block, current in zip(BLOCKS, blocks):
        emit(f"idd_{block}_ua", current * 1e6)
    emit("code", code)


if __name__ == "__main__":
    run_bench(main, "supply")
