import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from common import SimulationError  # noqa: E402
from filter import read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RIPPLE_EDGE = 103e3 / 1.0338


def chebyshev_db(frequency):
    """Doubly terminated 5th-order 1 dB Chebyshev, half gain at DC."""
    b, a = signal.cheby1(5, 1.0, 2 * math.pi * RIPPLE_EDGE, analog=True)
    _, response = signal.freqs(b, a, 2 * math.pi * frequency)
    return 20 * np.log10(0.5 * np.abs(response))


def sweep(points_per_decade=200, stop=1e6):
    return np.logspace(0, math.log10(stop), int(points_per_decade * math.log10(stop)) + 1)


# AC FIGURES

def test_chebyshev_figures():
    frequency = sweep()
    gain = chebyshev_db(frequency)
    epsilon = math.sqrt(10 ** 0.1 - 1)
    at_300k = 10 * math.log10(1 + epsilon ** 2 * math.cosh(5 * math.acosh(300e3 / RIPPLE_EDGE)) ** 2)
    assert measure.dc_gain_db(frequency, gain) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.ripple_db(frequency, gain) == pytest.approx(1.0, abs=0.01)
    assert measure.f3db_khz(frequency, gain) == pytest.approx(103.0, rel=1e-3)
    assert measure.attenuation_db(frequency, gain) == pytest.approx(at_300k, abs=0.05)
    assert at_300k == pytest.approx(64.8, abs=0.1)


def test_ripple_picks_peak_to_peak_in_either_order():
    frequency = sweep()
    bump = 0.3 * np.exp(-((np.log10(frequency) - 2) / 0.2) ** 2)
    dip = -0.5 * np.exp(-((np.log10(frequency) - 4) / 0.2) ** 2)
    late_bump = 0.3 * np.exp(-((np.log10(frequency) - 4) / 0.2) ** 2)
    early_dip = -0.5 * np.exp(-((np.log10(frequency) - 2) / 0.2) ** 2)
    first = -6 + bump + dip
    second = -6 + early_dip + late_bump
    assert measure.ripple_db(frequency, first) == pytest.approx(0.8, abs=1e-3)
    assert measure.ripple_db(frequency, second) == pytest.approx(0.8, abs=1e-3)


def test_ripple_ignores_the_stopband():
    frequency = sweep()
    gain = np.where(frequency < 95e3, -6.0, -60.0)
    assert measure.ripple_db(frequency, gain) == pytest.approx(0.0, abs=1e-9)


def test_edge_is_the_last_crossing():
    frequency = sweep()
    level = np.log10(frequency)
    fall = -20 * np.clip(level - 5, 0, None)
    expected = 10 ** (5 + 3 / 20) / 1e3
    early_notch = -4.0 * np.exp(-((level - 3) / 0.1) ** 2)
    assert measure.f3db_khz(frequency, -6 + early_notch + fall) == pytest.approx(expected, rel=2e-3)
    late_notch = -4.0 * np.exp(-((level - 5.6) / 0.1) ** 2)
    assert measure.f3db_khz(frequency, -6 + late_notch + fall) == pytest.approx(expected, rel=2e-3)


def test_edge_of_a_highpass_fails():
    frequency = sweep()
    rising = -6 + 20 * np.clip(np.log10(frequency) - 4, 0, None)
    with pytest.raises(measure.MeasureError):
        measure.f3db_khz(frequency, rising)


def test_attenuation_sign():
    frequency = sweep()
    assert measure.attenuation_db(frequency, chebyshev_db(frequency)) > 60
    rising = -6 + 20 * np.clip(np.log10(frequency) - 4, 0, None)
    assert measure.attenuation_db(frequency, rising) == pytest.approx(-20 * math.log10(30), abs=0.05)


def test_attenuation_at_stop_band_points():
    frequency = sweep()
    gain = chebyshev_db(frequency)
    epsilon = math.sqrt(10 ** 0.1 - 1)
    for point in (500e3, 1e6):
        expected = 10 * math.log10(1 + epsilon ** 2 * math.cosh(5 * math.acosh(point / RIPPLE_EDGE)) ** 2)
        assert measure.attenuation_db(frequency, gain, at=point) == pytest.approx(expected, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.attenuation_db(frequency[frequency < 9e5], gain[frequency < 9e5], at=1e6)


# TRANSIENT FIGURES

def tone(harmonics, frequency=20e3, periods=5, offset=1e-6):
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, periods / frequency, 6000))
    time[0], time[-1] = 0.0, periods / frequency
    value = offset + 25e-9 * np.sin(2 * math.pi * frequency * time)
    for order, share in harmonics.items():
        value += share * 25e-9 * np.sin(2 * math.pi * order * frequency * time + 0.3 * order)
    return time, value


def test_thd_known_answer():
    time, value = tone({2: 0.01, 3: 0.005})
    assert measure.thd_pct(time, value, 20e3, periods=2) == pytest.approx(100 * math.hypot(0.01, 0.005), rel=0.01)


def test_thd_counts_up_to_the_tenth_harmonic():
    time, value = tone({10: 0.02, 11: 0.5})
    assert measure.thd_pct(time, value, 20e3, periods=2) == pytest.approx(2.0, rel=0.02)


def test_thd_needs_whole_periods():
    time, value = tone({2: 0.01}, periods=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(time, value, 20e3, periods=2)


def step_response(size, ring, step_at=10e-6, stop=260e-6):
    time = np.linspace(0, stop, 26001)
    after = np.clip(time - step_at, 0, None)
    settle = 1 - np.exp(-after / 15e-6) * np.cos(2 * math.pi * 60e3 * after)
    wobble = ring * np.sin(2 * math.pi * 100e3 * time) * (time > step_at)
    return time, 1e-6 + size * np.where(time >= step_at, settle, 0.0) + wobble


def test_ring_known_answer_and_sign():
    for size in (25e-9, -25e-9):
        time, value = step_response(size, 10e-12)
        assert measure.ring_pct(time, value, 10e-6) == pytest.approx(100 * 20e-12 / 25e-9, rel=0.02)


def test_ring_window_must_be_recorded():
    time, value = step_response(25e-9, 0.0, stop=200e-6)
    with pytest.raises(measure.MeasureError):
        measure.ring_pct(time, value, 10e-6)


# NOISE

def test_noise_white_and_flicker():
    frequency = np.logspace(1, 5, 201)
    white = np.full_like(frequency, 1e-12)
    assert measure.rms_noise(frequency, white) == pytest.approx(1e-12 * math.sqrt(1e5 - 10), rel=1e-3)
    flicker = np.sqrt(1e-22 / frequency)
    assert measure.rms_noise(frequency, flicker) == pytest.approx(math.sqrt(1e-22 * math.log(1e4)), rel=1e-3)


def test_noise_band_must_be_covered():
    frequency = np.logspace(1, 4.5, 100)
    with pytest.raises(measure.MeasureError):
        measure.rms_noise(frequency, np.full_like(frequency, 1e-12))


# BROKEN INPUT

@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_ragged.txt", "missing.txt"])
def test_unreadable_tables_fail(name):
    with pytest.raises(SimulationError):
        read_table(CASES / name, 2)


def test_short_sweep_fails():
    table = read_table(CASES / "ac_short.txt", 2)
    frequency, gain = table[:, 0], table[:, 1]
    for figure in (measure.ripple_db, measure.f3db_khz, measure.attenuation_db):
        with pytest.raises(measure.MeasureError):
            figure(frequency, gain)


@pytest.mark.parametrize("frequency, gain", [
    ([], []),
    ([1.0, 2.0, 3.0], [-6.0, -6.0]),
    ([1.0, 1.0, 3.0], [-6.0, -6.0, -6.0]),
    ([1.0, 2.0, 3.0], [-6.0, float("nan"), -6.0]),
    ([1.0, 2.0, 3.0], ["a", "b", "c"]),
])
def test_garbled_curves_fail(frequency, gain):
    with pytest.raises(measure.MeasureError):
        measure.f3db_khz(frequency, gain)
