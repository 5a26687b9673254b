import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from common import SimulationError  # noqa: E402
from measure import MeasureError  # noqa: E402
from restore import (droop_na_per_s, edge_shift_pct, held_noise_band, largest_dc_inside,  # noqa: E402
                     loop_gain_tables, phase_margin_deg, tian_loop_gain)

CASES = Path(__file__).resolve().parent / "cases"
VOLTAGE = CASES / "restore_loop_voltage.txt"
CURRENT = CASES / "restore_loop_current.txt"


# EDGE SHIFT

def test_edge_shift_known_answer_and_both_orders():
    assert edge_shift_pct(105.0, 100.0) == pytest.approx(5.0)
    assert edge_shift_pct(95.0, 100.0) == pytest.approx(5.0)
    assert edge_shift_pct(100.0, 105.0) == pytest.approx(100 * 5 / 105)


def test_edge_shift_rejects_a_missing_edge():
    with pytest.raises(MeasureError):
        edge_shift_pct(float("nan"), 100.0)
    with pytest.raises(MeasureError):
        edge_shift_pct(100.0, 0.0)


# LOOP GAIN

def test_tian_matches_the_return_ratio_of_the_case_loop():
    # gm (R1 || Ry) = 1 mS (10 kOhm || 100 kOhm); the direct return ratio of the same deck at 1 MHz
    # is 5.2424 - 4.4917j.
    frequency, gain = loop_gain_tables(VOLTAGE, CURRENT)
    assert frequency[0] == pytest.approx(1e3)
    assert gain[0].real == pytest.approx(1e-3 * 1e4 * 1e5 / 1.1e5, rel=1e-4)
    k = int(np.argmin(abs(frequency - 1e6)))
    assert gain[k] == pytest.approx(5.242428 - 4.491702j, rel=1e-4)


def test_tian_swapped_runs_do_not_give_the_loop():
    frequency, gain = loop_gain_tables(CURRENT, VOLTAGE)
    assert abs(gain[0] - 9.0909) > 1


def test_tian_rejects_missing_and_garbled_tables():
    with pytest.raises(SimulationError):
        loop_gain_tables(CASES / "restore_loop_missing.txt", CURRENT)
    with pytest.raises(SimulationError):
        loop_gain_tables(CASES / "restore_loop_garbled.txt", CURRENT)
    with pytest.raises(MeasureError):
        loop_gain_tables(CASES / "restore_loop_short.txt", CURRENT)
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])


def single_pole_integrator(frequency, crossover, pole):
    s = 1j * frequency
    return (crossover / s) * math.hypot(1, crossover / pole) / (1 + s / pole)


def test_phase_margin_known_answer():
    frequency = np.logspace(0, 7, 1401)
    margin, crossover = phase_margin_deg(frequency, single_pole_integrator(frequency, 10e3, 20e3))
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.05)
    assert crossover == pytest.approx(10e3, rel=2e-3)


def test_phase_margin_needs_a_crossover():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, 0.5 / (1j * frequency))
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, 1e6 / (1j * frequency))
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency[::-1], 1e2 / (1j * frequency))


# FROZEN SAMPLES, DROOP AND RANGES

def test_held_noise_known_answer():
    # Beyond the re-sample rate the held steps fall as sinc^2, so from 10 Hz up at 1 Hz about
    # 1 / (pi^2 * 10) of the power is left.
    band = held_noise_band(1e-9, 1.0)
    assert band == pytest.approx(1e-9 * math.sqrt(1 / (math.pi ** 2 * 10)), rel=0.02)
    assert held_noise_band(1e-9, 4.0) == pytest.approx(2 * band, rel=0.05)
    with pytest.raises(MeasureError):
        held_noise_band(1e-9, 0.0)


def test_droop_known_answer_and_sign():
    assert droop_na_per_s(60e-6, 10e-15, 20e-12) == pytest.approx(30.0)
    assert droop_na_per_s(60e-6, -10e-15, 20e-12) == pytest.approx(-30.0)
    with pytest.raises(MeasureError):
        droop_na_per_s(60e-6, 10e-15, 0.0)


def test_dc_range_interpolates_in_either_order():
    currents = [0.0, 100e-9, 200e-9, 300e-9]
    edges = [103.0, 106.0, 109.5, 112.0]
    assert largest_dc_inside(currents, edges) == pytest.approx(220e-9)
    assert largest_dc_inside(currents[::-1], edges[::-1]) == pytest.approx(220e-9)
    assert largest_dc_inside(currents, [103.0, 100.0, 97.5, 96.5]) == pytest.approx(250e-9)


def test_dc_range_share_of_reference_and_bad_input():
    assert largest_dc_inside([0.0, 2e-6, 4e-6], [100.0, 100.5, 101.5], reference=100.0,
                             share_pct=1.0) == pytest.approx(3e-6)
    assert largest_dc_inside([0.0, 1e-6], [100.0, 100.2]) == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        largest_dc_inside([0.0, 1e-6], [111.0, 112.0])
    with pytest.raises(MeasureError):
        largest_dc_inside([0.0, 1e-6], [100.0, float("nan")])
    with pytest.raises(MeasureError):
        largest_dc_inside([0.0], [100.0])
