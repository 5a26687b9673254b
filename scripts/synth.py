#!/usr/bin/env python3
import argparse
import math

import numpy as np
from scipy import integrate, optimize, signal

ORDER = 5
RIPPLE_DB = 1.0
EDGE_HZ = 103e3
PHOTODIODE_PF = 10.0
FIT_BAND_HZ = (1.0, 300e3)
RIPPLE_BAND_HZ = (1.0, 90e3)

# DESIGN VALUES
# Inverter time constants measured at tt, code 27, on one built inverter with its cascoded pMOS feed,
# its copies into held nodes and wiring of 60 fF (INV2, INV4, three copies) and 40 fF (INV3, one copy).
# Each node carries its own devices' load (tt, code 27, schematic) and the extracted core's wiring,
# and both are taken off the plates. C_unit is the unit's gm at tt, code 27, times the time unit.
LAG_NS = (112.6, 74.0, 112.6)
UNIT_PF = 24.2
DEVICE_PF = (1.72, 1.99, 4.03, 1.99, 3.75)
WIRING_PF = (0.399, 0.518, 0.848, 0.551, 0.767)
NODE_PF = tuple(round(device + wire, 3) for device, wire in zip(DEVICE_PF, WIRING_PF))
# Tone peak over the least calibrated branch current (50 nA on about 0.4 uA at ff_cold), at which
# the fits are ranked by THD.
THD_MODULATION = 0.125
EQUAL_COST = 1.05

# CAPACITOR PLATES
# cap_cmim is 1.5 fF/um2 and 40 aF/um of edge. Every capacitor is whole unit plates and at most one
# smaller square trim plate.
PLATE_UM = 67.3
AREA_FF_UM2 = 1.5
EDGE_FF_UM = 0.04
TRIM_MIN_UM = 7.0


# PROTOTYPE

def prototype(order=ORDER, ripple_db=RIPPLE_DB):
    """Element values g1..g(n+1) of the doubly terminated lowpass, ripple edge at 1 rad/s."""
    beta = math.log(1.0 / math.tanh(ripple_db / (40.0 / math.log(10.0))))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [2 * a[0] / gamma]
    for k in range(1, order):
        g.append(4 * a[k - 1] * a[k] / (b[k - 1] * g[k - 1]))
    g.append(1.0 if order % 2 else 1.0 / math.tanh(beta / 4) ** 2)
    return g


def edge_ratio(order=ORDER, ripple_db=RIPPLE_DB):
    """-3 dB edge over the ripple edge."""
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)
    return math.cosh(math.acosh(1 / epsilon) / order)


def ripple_edge_hz(edge_hz=EDGE_HZ):
    return edge_hz / edge_ratio()


def chebyshev(s, order=ORDER, ripple_db=RIPPLE_DB):
    """Reference response from scipy's analog prototype, scaled to the ladder's DC gain of 1/2."""
    zeros, poles, gain = signal.cheb1ap(order, ripple_db)
    response = gain * np.prod([1 / (s - p) for p in poles], axis=0)
    return 0.5 * response


# CURRENT-MODE LADDER
# LC couplings of the state equations, g_j dX_j/dt = sum_k COUPLING[j][k] X_k, with the input at node 1 and the
# two terminations folded into the lossy first and last integrators.
COUPLING = np.array([
    [0, -1, 0, 0, 0],
    [1, 0, -1, 0, 0],
    [0, 1, 0, -1, 0],
    [0, 0, 1, 0, -1],
    [0, 0, 0, 1, 0],
])
# Signs with which the node table takes each state, x = (V1, -I2, -V3, I4, V5).
SIGNS = (1, -1, -1, 1, 1)
INVERTED = (1, 2, 3)  # states with an inverter (INV2, INV3, INV4)


def ladder(g, s, lag=(0.0, 0.0, 0.0), signs=SIGNS):
    """Output over input of the five lossy integrators with lagging NMOS inverters.

    s and lag are in units of the filter time unit, lag is (INV2, INV3, INV4). Each row reads
    (1 + g x) y = pulled - pushed, with y_j = signs_j X_j the diode current of node j. A coupling
    that the table takes with a positive sign is an inverter copy, which sinks from the node, so it
    needs an inverter of the state that feeds it. Every lossless state also takes its own inverter
    copy as its dummy term.
    """
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    signs = np.asarray(signs, dtype=float)
    product = signs[:, None] * COUPLING * signs[None, :]
    needed = {k for j, k in zip(*np.nonzero(product > 0))}
    if not needed <= set(INVERTED):
        raise ValueError(f"signs {tuple(signs)} need an inverter of state {min(needed - set(INVERTED)) + 1}")
    out = np.empty_like(s)
    for index, x in enumerate(s):
        inverter = dict(zip(INVERTED, (1 / (1 + x * t) for t in lag)))
        matrix = np.diag(1 + np.asarray(g, dtype=complex) * x)
        for k in INVERTED:
            matrix[k, k] -= inverter[k]
        for j, k in zip(*np.nonzero(product)):
            matrix[j, k] -= product[j, k] * (inverter[k] if product[j, k] > 0 else 1)
        drive = np.zeros(ORDER, dtype=complex)
        drive[0] = signs[0]
        out[index] = np.linalg.solve(matrix, drive)[4] * signs[4]
    return out


def time_unit_s():
    return 1 / (2 * math.pi * ripple_edge_hz())


def lag_units(lag_ns):
    """Inverter time constants in ns as fractions of the filter time unit."""
    return tuple(value * 1e-9 / time_unit_s() for value in lag_ns)


def band(low, high, points=400, ripple_hz=None):
    """Normalised jw over a log band given in hertz."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    return frequency, 1j * frequency / (ripple_hz or ripple_edge_hz())


def ripple_db(g, lag=(0.0, 0.0, 0.0)):
    frequency, s = band(*RIPPLE_BAND_HZ, points=2000)
    gain = 20 * np.log10(np.abs(ladder(g, s, lag)))
    return float(gain.max() - gain.min())


def edge_hz(g, lag=(0.0, 0.0, 0.0)):
    """Highest frequency 3 dB below DC, from a fine sweep."""
    frequency, s = band(1.0, 400e3, points=6000)
    gain = 20 * np.log10(np.abs(ladder(g, s, lag)))
    above = np.nonzero(gain >= gain[0] - 3.0)[0][-1]
    x0, x1 = math.log(frequency[above]), math.log(frequency[above + 1])
    y0, y1 = gain[above] - gain[0] + 3.0, gain[above + 1] - gain[0] + 3.0
    return math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))


# PREDISTORTION

def predistort(lag, g=None, signs=SIGNS, modulation=THD_MODULATION):
    """g1..g5 whose lagged ladder best matches the ideal Chebyshev magnitude in dB.

    The magnitude is the same for the ladder and its mirror image, and its passband is
    insensitive to the element values, so the fit has several equal minima, whose THD differs by up
    to a factor of two. We start from nine points around the prototype and keep, of the minima
    within EQUAL_COST of the best (they differ by under 0.001 dB of ripple), the one with the least THD of the log-domain model, taking the worse of a zero-mean
    tone and one on a DC equal to its peak, as a photodiode without restoration gives.
    """
    g = np.array(g or prototype()[:ORDER])
    frequency, s = band(*FIT_BAND_HZ)
    target = 20 * np.log10(np.abs(chebyshev(s)))

    def error(values):
        return 20 * np.log10(np.abs(ladder(values, s, lag, signs))) - target

    fits = []
    for outer in (-0.15, 0.0, 0.15):
        for inner in (-0.15, 0.0, 0.15):
            start = g * np.array([1 + outer, 1 + inner, 1, 1 - inner, 1 - outer])
            fit = optimize.least_squares(error, start, x_scale=g, xtol=1e-12, ftol=1e-12)
            if fit.success:
                fits.append((fit.cost, fit.x))
    if not fits:
        raise RuntimeError("predistortion fit failed from every start")

    best = min(cost for cost, values in fits)
    distinct = []
    for cost, values in sorted(fits, key=lambda item: item[0]):
        if cost <= best * EQUAL_COST + 1e-12 and not any(np.allclose(values, other, rtol=1e-3) for other in distinct):
            distinct.append(values)
    return [float(value) for value in min(distinct, key=lambda values: fit_thd_pct(values, signs, modulation))]


def fit_thd_pct(g, signs=SIGNS, modulation=THD_MODULATION):
    """Output THD of the log-domain ladder with element values G, the worse of the two drives."""
    zero_mean = log_domain_thd_pct(signs, modulation, g=list(g))[4]
    on_peak = log_domain_thd_pct(signs, modulation, g=list(g), offset=modulation)[4]
    return max(zero_mean, on_peak)


# LOG-DOMAIN DISTORTION

def log_domain_thd_pct(signs, modulation, frequency_hz=20e3, g=None, periods=40, offset=0.0):
    """THD in % of each state of the ideal ladder built from weak-inversion diodes.

    A diode with a capacitor on its gate follows tau dY/dt = Y/I_B (P - Y), so in units of I_B and of
    the time unit each state obeys g_j dx_j/dt = (1 + s_j x_j) f_j(x), where f_j is the LC ladder's
    right-hand side and s_j the sign with which the node table takes state j. MODULATION is the input
    peak over I_B and OFFSET the input's DC over I_B (positive draws current out of INT1, as a
    photodiode does). The distortion therefore depends on the signs, not on the linear response.
    """
    g = np.array(g or prototype()[:ORDER])
    signs = np.array(signs, dtype=float)
    omega = 2 * math.pi * frequency_hz * time_unit_s()

    def slope(t, x):
        v1, i2, v3, i4, v5 = x
        drive = offset + modulation * math.sin(omega * t)
        lc = np.array([drive - v1 - i2, v1 - v3, i2 - i4, v3 - v5, i4 - v5])
        return (1 + signs * x) * lc / g

    period = 2 * math.pi / omega
    stop = periods * period
    # Every state of the LC ladder carries half of the input at DC.
    start = np.full(ORDER, offset / 2)
    if np.any(1 + signs * start <= 0):
        raise ValueError(f"an offset of {offset} leaves a diode without current")
    solution = integrate.solve_ivp(slope, (0, stop), start, max_step=period / 200,
                                   rtol=1e-10, atol=1e-12, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"log-domain model: {solution.message}")
    samples = solution.sol(stop - 4 * period + np.arange(256) * 4 * period / 256)
    result = []
    for state in samples:
        spectrum = np.abs(np.fft.rfft(state - state.mean()))
        harmonics = math.sqrt(sum(spectrum[4 * order] ** 2 for order in range(2, 8)))
        result.append(100 * harmonics / spectrum[4])
    return result


def capacitors_pf(g, unit_pf, node_pf):
    """Capacitor to place at each integrator node, less what the node already carries."""
    values = [gj * unit_pf - own for gj, own in zip(g, node_pf)]
    values[0] -= PHOTODIODE_PF
    return values


def plate_pf(side_um):
    return (AREA_FF_UM2 * side_um ** 2 + EDGE_FF_UM * 4 * side_um) / 1e3


def trim_side_um(value_pf):
    """Side of the square plate of VALUE_PF, from the area and edge terms."""
    a, b, c = AREA_FF_UM2, 4 * EDGE_FF_UM, -value_pf * 1e3
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def plates(value_pf, side_um=PLATE_UM):
    """Whole unit plates and the side of one trim plate (0 for none) that make VALUE_PF.

    A remainder smaller than the smallest plate is dropped when below half of it and rounded up
    to it otherwise.
    """
    if value_pf <= 0:
        raise ValueError(f"capacitor of {value_pf:.3f} pF cannot be placed")
    unit = plate_pf(side_um)
    count = int(value_pf // unit)
    rest = value_pf - count * unit
    smallest = plate_pf(TRIM_MIN_UM)
    if rest < smallest / 2:
        return count, 0.0
    if rest < smallest:
        return count, TRIM_MIN_UM
    return count, round(trim_side_um(rest), 2)


def main():
    parser = argparse.ArgumentParser(description="Chebyshev ladder values and capacitors of the filter core")
    parser.add_argument("--lag-ns", type=float, nargs=3, default=LAG_NS,
                        metavar=("INV2", "INV3", "INV4"), help="inverter time constants in ns")
    parser.add_argument("--unit-pf", type=float, default=UNIT_PF, help="C_unit in pF")
    parser.add_argument("--node-pf", type=float, nargs=5, default=NODE_PF,
                        help="gate and wiring capacitance already on INT1..INT5 in pF")
    args = parser.parse_args()

    unit_s = time_unit_s()
    lag = lag_units(args.lag_ns)
    g = prototype()
    shaped = predistort(lag)

    print(f"ripple_edge_khz = {ripple_edge_hz() / 1e3:.4f}")
    print(f"edge_ratio = {edge_ratio():.5f}")
    print(f"time_unit_us = {unit_s * 1e6:.5f}")
    for name, value in zip(("inv2", "inv3", "inv4"), lag):
        print(f"lag_{name} = {value:.5f}")
    for index, value in enumerate(g, 1):
        print(f"g{index} = {value:.5f}")
    for index, value in enumerate(shaped, 1):
        print(f"g{index}_predistorted = {value:.5f}")
    print(f"ripple_ideal_db = {ripple_db(g[:ORDER]):.4f}")
    print(f"ripple_lagged_db = {ripple_db(g[:ORDER], lag):.4f}")
    print(f"ripple_predistorted_db = {ripple_db(shaped, lag):.4f}")
    print(f"edge_predistorted_khz = {edge_hz(shaped, lag) / 1e3:.3f}")
    for index, value in enumerate(capacitors_pf(shaped, args.unit_pf, args.node_pf), 1):
        count, trim = plates(value)
        print(f"c{index}_pf = {value:.3f}")
        print(f"c{index}_plates = {count}")
        print(f"c{index}_trim_um = {trim:.2f}")
    print(f"plate_pf = {plate_pf(PLATE_UM):.4f}")


if __name__ == "__main__":
    main()
