from common import SimulationError, emit, run_bench
from filter import ac_run
from measure import attenuation_db, dc_gain_db, f3db_khz, ripple_db
from trim import search_bias

SAME_CHIP_V = 10e-6  # bias nodes of the trim and AC decks; one seed drew 0.4 mV apart before the decks agreed


def main():
    code, searched = search_bias()
    frequency, gain, measured = ac_run(code)
    delta = max(abs(first - second) for first, second in zip(searched, measured))
    if delta > SAME_CHIP_V:
        raise SimulationError(f"iref and rbias differ by {delta * 1e6:.3g} uV between the trim and AC decks, "
                              "so they drew two chips")
    emit("gain_db", dc_gain_db(frequency, gain))
    emit("ripple_db", ripple_db(frequency, gain))
    emit("atten_db", attenuation_db(frequency, gain))
    emit("atten_500k_db", attenuation_db(frequency, gain, at=500e3))
    emit("atten_1m_db", attenuation_db(frequency, gain, at=1e6))
    emit("f3db_khz", f3db_khz(frequency, gain))
    emit("code", code)
    emit("iref_v", measured[0])
    emit("rbias_v", measured[1])
    emit("bias_delta_uv", delta * 1e6)


if __name__ == "__main__":
    run_bench(main, "ac")
