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
# Inverter time constants measured at tt on the built NMOS inverter with its real loads (INV2 and INV4
# with two copies, INV3 with three), and each node's own gate, drain and wiring load. The wiring is the
# extracted core's (0.74 to 1.07 pF a node), which is taken off the trim plates. C_unit puts the
# core's 103 kHz edge at code 26 at tt, 57 at ss_hot and 5 at ff_cold, inside the DAC range by 5 to 6
# codes at both ends.
LAG_NS = (23.8, 27.8, 23.8)
UNIT_PF = 37.6
NODE_PF = (2.47, 3.24, 2.77, 3.32, 4.53)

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

def ladder(g, s, lag=(0.0, 0.0, 0.0)):
    """Output over input of the five lossy integrators with lagging NMOS inverters.

    s and lag are in units of the filter time unit, lag is (INV2, INV3, INV4).
    States are the diode currents y = (V1, -I2, V3, I4, V5). pMOS copies source into a node and
    the inverters' NMOS copies sink from it, so each row reads (1 + g x) y = pulled - pushed.
    """
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    out = np.empty_like(s)
    for index, x in enumerate(s):
        inv2, inv3, inv4 = (1 / (1 + x * t) for t in lag)
        matrix = np.array([
            [1 + g[0] * x, -inv2, 0, 0, 0],
            [1, 1 + g[1] * x - inv2, -inv3, 0, 0],
            [0, 1, 1 + g[2] * x - inv3, 1, 0],
            [0, 0, -inv3, 1 + g[3] * x - inv4, 1],
            [0, 0, 0, -inv4, 1 + g[4] * x],
        ])
        state = np.linalg.solve(matrix, np.array([1, 0, 0, 0, 0], dtype=complex))
        out[index] = state[4]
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

def predistort(lag, g=None):
    """g1..g5 whose lagged ladder best matches the ideal Chebyshev magnitude in dB.

    The magnitude is the same for the ladder and its mirror image, and its passband is
    insensitive to the element values, so the fit has several equal minima. We start from
    nine points around the prototype and keep the best fit nearest to it, and of a mirror
    pair the one with g2 below g4, so that the result is repeatable.
    """
    g = np.array(g or prototype()[:ORDER])
    frequency, s = band(*FIT_BAND_HZ)
    target = 20 * np.log10(np.abs(chebyshev(s)))

    def error(values):
        return 20 * np.log10(np.abs(ladder(values, s, lag))) - target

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
    good = [values for cost, values in fits if cost <= best * 1.001 + 1e-12]
    good.sort(key=lambda values: (round(float(np.linalg.norm(values / g - 1)), 6),
                                  values[1] > values[3]))
    return [float(value) for value in good[0]]


# LOG-DOMAIN DISTORTION

def log_domain_thd_pct(signs, modulation, frequency_hz=20e3, g=None, periods=40):
    """THD in % of each state of the ideal ladder built from weak-inversion diodes.

    A diode with a capacitor on its gate follows tau dY/dt = Y/I_B (P - Y), so in units of I_B and of
    the time unit each state obeys g_j dx_j/dt = (1 + s_j x_j) f_j(x), where f_j is the LC ladder's
    right-hand side and s_j the sign with which the node table takes state j. MODULATION is the input
    peak over I_B. The distortion therefore depends on the signs, not on the linear response.
    """
    g = np.array(g or prototype()[:ORDER])
    signs = np.array(signs, dtype=float)
    omega = 2 * math.pi * frequency_hz * time_unit_s()

    def slope(t, x):
        v1, i2, v3, i4, v5 = x
        drive = modulation * math.sin(omega * t)
        lc = np.array([drive - v1 - i2, v1 - v3, i2 - i4, v3 - v5, i4 - v5])
        return (1 + signs * x) * lc / g

    period = 2 * math.pi / omega
    stop = periods * period
    solution = integrate.solve_ivp(slope, (0, stop), np.zeros(ORDER), max_step=period / 200,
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
