import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import synth  # noqa: E402

# Matthaei, Young and Jones, Microwave Filters, Impedance-Matching Networks, and Coupling
# Structures, Table 4.05-2(b), n = 5, 1 dB ripple.
TABLE = [2.1349, 1.0911, 3.0009, 1.0911, 2.1349, 1.0000]


def test_prototype_matches_table():
    assert synth.prototype(5, 1.0) == pytest.approx(TABLE, abs=1e-4)


def test_edge_ratio():
    assert synth.edge_ratio(5, 1.0) == pytest.approx(1.0338, abs=1e-4)
    assert synth.ripple_edge_hz() == pytest.approx(103e3 / 1.0338, rel=1e-4)


def test_ladder_is_the_chebyshev_response():
    frequency, s = synth.band(1.0, 1e6, points=300)
    ladder = np.abs(synth.ladder(synth.prototype()[:5], s))
    assert ladder == pytest.approx(np.abs(synth.chebyshev(s)), rel=1e-6)
    assert ladder[0] == pytest.approx(0.5, rel=1e-6)


def test_ideal_ladder_figures():
    g = synth.prototype()[:5]
    assert synth.ripple_db(g) == pytest.approx(1.0, abs=0.005)
    assert synth.edge_hz(g) == pytest.approx(103e3, rel=1e-3)


def test_predistortion_holds_ripple_at_measured_lag():
    lag = synth.lag_units(synth.LAG_NS)
    shaped = synth.predistort(lag)
    plain = synth.prototype()[:5]
    assert synth.ripple_db(shaped, lag) <= 1.1
    assert synth.ripple_db(plain, lag) > synth.ripple_db(shaped, lag) + 0.03
    assert synth.edge_hz(shaped, lag) == pytest.approx(103e3, rel=5e-3)


def test_predistortion_at_a_large_lag():
    lag = (0.03, 0.03, 0.03)
    assert synth.ripple_db(synth.prototype()[:5], lag) > 1.6
    assert synth.ripple_db(synth.predistort(lag), lag) <= 1.1


def test_capacitors_less_photodiode_and_node():
    values = synth.capacitors_pf([2.0, 1.0, 3.0, 1.0, 2.0], 50.0, [1.0, 2.0, 3.0, 4.0, 5.0])
    assert values == pytest.approx([100 - 1 - 10, 48, 147, 46, 95])


def test_zero_lag_ladder_is_the_lc_ladder():
    # Node tables solved by hand at one frequency: (1 + g x) y = pulled - pushed on each node,
    # for x = (V1, -I2, -V3, I4, V5) and for the earlier (V1, -I2, V3, I4, V5).
    g = synth.prototype()[:5]
    x = 0.7j
    drive = np.array([1, 0, 0, 0, 0], dtype=complex)
    y = np.linalg.solve(np.array([
        [1 + g[0] * x, -1, 0, 0, 0],
        [1, g[1] * x, 1, 0, 0],
        [0, -1, g[2] * x, -1, 0],
        [0, 0, 1, g[3] * x, 1],
        [0, 0, 0, -1, 1 + g[4] * x],
    ]), drive)
    assert synth.ladder(g, x)[0] == pytest.approx(y[4], rel=1e-9)
    earlier = np.linalg.solve(np.array([
        [1 + g[0] * x, -1, 0, 0, 0],
        [1, g[1] * x, -1, 0, 0],
        [0, 1, g[2] * x, 1, 0],
        [0, 0, -1, g[3] * x, 1],
        [0, 0, 0, -1, 1 + g[4] * x],
    ]), drive)
    assert synth.ladder(g, x, signs=(1, -1, 1, 1, 1))[0] == pytest.approx(earlier[4], rel=1e-9)


def test_lag_acts_where_the_table_puts_each_inverter():
    # INV3 feeds only its own dummy term in this table, so its lag leaves INT1..INT2 couplings alone
    # and moves the response less than the same lag on INV2, which feeds three nodes.
    g = synth.prototype()[:5]
    x = np.array([0.5j, 1.0j])
    plain = synth.ladder(g, x)
    inv2 = synth.ladder(g, x, (0.05, 0.0, 0.0))
    inv3 = synth.ladder(g, x, (0.0, 0.05, 0.0))
    assert np.max(np.abs(inv2 - plain)) > 2 * np.max(np.abs(inv3 - plain)) > 0


def test_a_table_that_needs_an_inverter_of_state_one_fails():
    with pytest.raises(ValueError, match="state 1"):
        synth.ladder(synth.prototype()[:5], 0.5j, signs=(1, 1, 1, 1, 1))


def test_each_inverter_lag_raises_ripple():
    # INV3 feeds only its own dummy term, so its lag raises the ripple least.
    g = synth.prototype()[:5]
    assert synth.ripple_db(g, (0.03, 0.0, 0.0)) > 1.05
    assert synth.ripple_db(g, (0.0, 0.0, 0.03)) > 1.05
    assert 1.005 < synth.ripple_db(g, (0.0, 0.03, 0.0)) < 1.05


def test_plate_value():
    assert synth.plate_pf(100.0) == pytest.approx(15.0 + 0.016)
    assert synth.trim_side_um(synth.plate_pf(42.0)) == pytest.approx(42.0)


def test_plates_whole_and_trim():
    unit = synth.plate_pf(synth.PLATE_UM)
    assert synth.plates(3 * unit) == (3, 0.0)
    count, trim = synth.plates(3 * unit + synth.plate_pf(30.0))
    assert (count, trim) == (3, pytest.approx(30.0, abs=0.01))
    assert synth.plates(unit / 2)[0] == 0


def test_plates_round_a_sliver():
    unit = synth.plate_pf(synth.PLATE_UM)
    small = synth.plate_pf(synth.TRIM_MIN_UM)
    assert synth.plates(2 * unit + 0.3 * small) == (2, 0.0)
    assert synth.plates(2 * unit + 0.7 * small) == (2, synth.TRIM_MIN_UM)


def test_plates_reject_a_negative_capacitor():
    with pytest.raises(ValueError):
        synth.plates(-1.0)
    with pytest.raises(ValueError):
        synth.plates(0.0)


def test_log_domain_distortion_follows_the_state_signs():
    # Node table of the core, x = (V1, -I2, V3, I4, V5), against the first cut's (V1, -I2, -V3, I4, V5),
    # for a 50 nA tone on 0.78 uA of bias.
    present = synth.log_domain_thd_pct((1, -1, 1, 1, 1), 0.064)
    first_cut = synth.log_domain_thd_pct((1, -1, -1, 1, 1), 0.064)
    assert present[4] == pytest.approx(0.68, abs=0.02)
    assert first_cut[4] == pytest.approx(0.15, abs=0.02)


def test_log_domain_distortion_with_the_photodiode_dc():
    # A 50 nA tone on 50 nA of DC against the zero-mean tone, same table and element values.
    g = [1.33031, 1.09884, 2.69562, 1.06165, 3.28460]
    zero_mean = synth.log_domain_thd_pct(synth.SIGNS, 0.125, g=g)[4]
    on_peak = synth.log_domain_thd_pct(synth.SIGNS, 0.125, g=g, offset=0.125)[4]
    assert zero_mean == pytest.approx(0.251, abs=0.01)
    assert on_peak == pytest.approx(0.116, abs=0.01)
    with pytest.raises(ValueError):
        synth.log_domain_thd_pct(synth.SIGNS, 0.5, offset=2.5)


def test_predistortion_keeps_the_fit_of_least_distortion():
    # Of the four fits of equal magnitude at the measured lags, the one with g1 below g5 has about half
    # the THD of its mirror image.
    lag = synth.lag_units(synth.LAG_NS)
    shaped = synth.predistort(lag)
    assert shaped == pytest.approx([1.330, 1.099, 2.696, 1.062, 3.285], abs=0.01)
    mirror = list(reversed(shaped))
    assert synth.ripple_db(mirror, lag) == pytest.approx(synth.ripple_db(shaped, lag), abs=0.02)
    assert synth.fit_thd_pct(shaped) < 0.5 * synth.fit_thd_pct(mirror)


def test_log_domain_distortion_scales_with_the_tone():
    small = synth.log_domain_thd_pct((1, -1, 1, 1, 1), 0.032)[4]
    large = synth.log_domain_thd_pct((1, -1, 1, 1, 1), 0.064)[4]
    assert large / small == pytest.approx(2.0, rel=0.05)
