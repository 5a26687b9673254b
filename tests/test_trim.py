import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from common import SimulationError  # noqa: E402
from scipy.special import sici  # noqa: E402
from trim import (NOISE_LOW, PROBE, PROBE_RISE, STROBE_RISE, WINDOW, band_power, decision_noise, mos_devices,  # noqa: E402
                  node_devices, node_results, ringing_pct, saturated, spectrum, tree_devices,
                  window_power)

CASES = Path(__file__).resolve().parent / "cases"
NODE = ["output2", "memory", "memory_cascode"]
TOP = {"tree": ["copy", "sink"], "dac": ["base"]}


def values(**changes):
    result = {f"{trial}_headroom_{name}": 0.1 for trial in ("first", "final") for name in NODE}
    result.update({f"top_{block}_{name}": 0.2 for block, names in TOP.items() for name in names})
    result.update(centre_strobe=0.001, below_strobe=0.004, above_strobe=-0.002, lsb_codes=2,
                  drift_step=0.0, drift_probe=0.0, drift_strobe=0.0003,
                  probe_probe=0.0, probe_strobe=PROBE * (STROBE_RISE - PROBE_RISE) / 0.5e-12,
                  recovery_first=0.0013, recovery_repeat=0.0007, iref_v=0.3, rbias_v=0.7)
    result.update(changes)
    return result


def results(**changes):
    return node_results(values(**changes), NODE, TOP)


def test_lsb_and_drift():
    result, _ = results()
    assert result["lsb_mv"] == pytest.approx(3.0)
    assert result["drift_lsb"] == pytest.approx(0.1)
    assert result["final_headroom_memory_mv"] == pytest.approx(100.0)


def test_node_capacitance_nets_out_the_drift():
    result, _ = results()
    expected = PROBE * (STROBE_RISE - PROBE_RISE) / (PROBE * (STROBE_RISE - PROBE_RISE) / 0.5e-12 - 0.0003)
    assert result["node_pf"] == pytest.approx(1e12 * expected)


def test_recovery_against_a_trial_from_the_operating_point():
    result, _ = results()
    assert result["recovery_first_lsb"] == pytest.approx(0.1)
    assert result["recovery_repeat_lsb"] == pytest.approx(-0.1)
    result, _ = results(recovery_first=0.0004, recovery_repeat=-0.0017)
    assert result["recovery_lsb"] == pytest.approx(0.9)
    result, _ = results(recovery_first=-0.0017, recovery_repeat=0.0004)
    assert result["recovery_lsb"] == pytest.approx(0.9)


def test_missing_recovery_fails():
    broken = values()
    del broken["recovery_repeat"]
    with pytest.raises(SimulationError):
        node_results(broken, NODE, TOP)


def test_least_headroom_over_both_trials_either_order():
    result, limits = results(first_headroom_output2=0.02, final_headroom_memory_cascode=0.05)
    assert result["node_headroom_mv"] == pytest.approx(20.0)
    assert limits["node"] == "first_headroom_output2"
    result, limits = results(first_headroom_output2=0.05, final_headroom_memory_cascode=-0.03)
    assert result["node_headroom_mv"] == pytest.approx(-30.0)
    assert limits["node"] == "final_headroom_memory_cascode"


def test_memory_headroom_leaves_out_its_cascode():
    result, _ = results(first_headroom_memory_cascode=-0.05, final_headroom_memory=0.04)
    assert result["memory_headroom_mv"] == pytest.approx(40.0)


def test_tree_and_dac_headroom_either_order():
    result, limits = results(top_tree_copy=0.12, top_tree_sink=0.09, top_dac_base=0.011)
    assert result["tree_headroom_mv"] == pytest.approx(90.0)
    assert limits["tree"] == "top_tree_sink"
    assert result["dac_headroom_mv"] == pytest.approx(11.0)
    result, limits = results(top_tree_copy=0.09, top_tree_sink=0.12)
    assert limits["tree"] == "top_tree_copy"


def test_node_rising_with_code_fails():
    with pytest.raises(SimulationError):
        results(below_strobe=-0.002, above_strobe=0.004)


def test_missing_value_fails():
    broken = values()
    del broken["drift_probe"]
    with pytest.raises(SimulationError):
        node_results(broken, NODE, TOP)


def test_missing_headroom_fails():
    broken = values()
    del broken["final_headroom_output2"]
    with pytest.raises(SimulationError):
        node_results(broken, NODE, TOP)


# NETLIST

def netlist():
    return (CASES / "replica_units.spice").read_text()


def test_devices_read_with_units_and_continuations():
    devices = {device.name: device for device in mos_devices(netlist(), "replica")}
    assert devices["xsink1"].model == "sg13_hv_nmos"
    assert devices["xsink1"].length == pytest.approx(12e-6)
    assert devices["xmemory"].width == pytest.approx(1e-6)
    assert (devices["xmemory"].drain, devices["xmemory"].gate) == ("memory_drain", "memory_gate")
    assert "cwire_node" not in devices and "xnode" not in devices


def test_saturated_leaves_out_switches_rails_diodes_and_source_units():
    names = {device.name for device in saturated(mos_devices(netlist(), "replica"))}
    assert {"xoutput2", "xoutput4", "xsink1", "xsink3", "xmemory", "xmemory_cascode"} <= names
    assert not names & {"xoutput1", "xoutput3", "xsink2", "xsink4", "xdiode2", "xswitch", "xlong", "xdiode1"}


def test_node_devices_by_group():
    names = [device.short for device in node_devices(mos_devices(netlist(), "replica"))]
    assert names == ["output2", "output4", "output_cascode", "memory", "memory_cascode"]


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        mos_devices(netlist(), "mirror_tree")


def test_garbled_device_fails():
    with pytest.raises(SimulationError):
        mos_devices(netlist().replace("w=1u l=16u", "w=1u"), "replica")
    with pytest.raises(SimulationError):
        mos_devices(netlist().replace("l=16u", "l=sixteen"), "replica")


TIME = np.linspace(0, 20e-6, 401)
START = 2e-6


def response(zeta, overshoot_zero=0.0):
    """Step at START: second-order with damping ZETA, or first order with a zero when ZETA is None."""
    t = np.clip(TIME - START, 0, None)
    if zeta is None:
        tau = 1e-6
        return 1 - np.exp(-t / tau) + overshoot_zero * (t / tau) * np.exp(-t / tau) * np.e
    omega = 2 * np.pi * 200e3
    root = np.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * omega * t) * (np.cos(root * omega * t) + zeta / root * np.sin(root * omega * t))


def test_monotonic_settling_gives_zero():
    assert ringing_pct(TIME, response(None), START) == 0.0


def test_overshoot_from_a_zero_is_not_ringing():
    assert ringing_pct(TIME, response(None, overshoot_zero=0.7), START) == 0.0


def test_underdamped_loop_swings_back():
    # The first undershoot of a second-order step response is exp(-2 pi zeta / sqrt(1 - zeta^2)).
    zeta = 0.3
    expected = 100 * np.exp(-2 * np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert ringing_pct(TIME, response(zeta), START) == pytest.approx(expected, rel=0.05)


def test_falling_step_is_judged_alike():
    zeta = 0.3
    assert ringing_pct(TIME, -response(zeta), START) == pytest.approx(ringing_pct(TIME, response(zeta), START))


def test_no_response_fails():
    with pytest.raises(SimulationError):
        ringing_pct(TIME, np.zeros_like(TIME), START)


def test_record_without_points_before_the_step_fails():
    with pytest.raises(SimulationError):
        ringing_pct(TIME[TIME >= START], response(0.3)[TIME >= START], START)


# DECISION NOISE
FREQUENCY = np.geomspace(1e3, 1e9, 121)
WHITE = 1e-13  # A/rtHz


def flat(level, frequency=FREQUENCY):
    return frequency, np.full_like(frequency, level)


def test_band_power_of_a_white_density():
    assert band_power(*flat(1e-6), 1e5) == pytest.approx(1e-12 * (1e9 - 1e5), rel=1e-3)


def test_window_power_of_a_white_current():
    # (T / pi) times the integral of sin^2(x) / x^2 from pi f_low T up, which is pi/2 - Si(2a) + sin^2(a)/a.
    a = np.pi * NOISE_LOW * WINDOW
    expected = WHITE ** 2 * WINDOW / np.pi * (np.pi / 2 - sici(2 * a)[0] + np.sin(a) ** 2 / a)
    assert window_power(*flat(WHITE), WINDOW, NOISE_LOW) == pytest.approx(expected, rel=0.01)


def test_window_power_follows_the_density():
    frequency, density = flat(WHITE)
    corner = np.where(frequency < 1e5, 3 * WHITE, WHITE)
    low = window_power(frequency, density, WINDOW, NOISE_LOW)
    assert window_power(frequency, corner, WINDOW, NOISE_LOW) > 4 * low


def spectra(node=WHITE, dummy=WHITE, node_step=WHITE, dummy_step=WHITE, gate=1e-7):
    result = {name: flat(level) for name, level in
              dict(node=node, dummy=dummy, node_step=node_step, dummy_step=dummy_step).items()}
    result.update(memory=flat(gate), dummy_memory=flat(gate))
    return result


GM = {"memory": 5e-6, "dummy_memory": 5e-6}


def test_decision_noise_terms():
    node_cap, lsb = 2.5e-12, 1.4e-3
    result = decision_noise(spectra(), GM, node_cap, lsb)
    held = 5e-6 * 1e-7 * (1e9 - NOISE_LOW) ** 0.5 * WINDOW / (node_cap * lsb)
    assert result["noise_sampled_node_lsb"] == pytest.approx(held, rel=1e-3)
    window = window_power(*flat(WHITE), WINDOW, NOISE_LOW) ** 0.5 / (node_cap * lsb)
    assert result["noise_window_dummy_lsb"] == pytest.approx(window, rel=1e-6)
    assert result["decision_noise_lsb"] == pytest.approx((2 * (held ** 2 + window ** 2)) ** 0.5, rel=1e-3)


def test_decision_noise_counts_the_dummy_apart():
    result = decision_noise(spectra(dummy=2 * WHITE, dummy_step=2 * WHITE), GM, 2.5e-12, 1.4e-3)
    assert result["noise_window_dummy_lsb"] == pytest.approx(2 * result["noise_window_node_lsb"])
    gm = {"memory": 5e-6, "dummy_memory": 10e-6}
    result = decision_noise(spectra(), gm, 2.5e-12, 1.4e-3)
    assert result["noise_sampled_dummy_lsb"] == pytest.approx(2 * result["noise_sampled_node_lsb"])


def test_decision_noise_takes_the_noisier_step_state_either_order():
    base = decision_noise(spectra(), GM, 2.5e-12, 1.4e-3)["noise_window_node_lsb"]
    for levels in ({"node": 2 * WHITE}, {"node_step": 2 * WHITE}):
        result = decision_noise(spectra(**levels), GM, 2.5e-12, 1.4e-3)
        assert result["noise_window_node_lsb"] == pytest.approx(2 * base)


def test_decision_noise_missing_run_fails():
    broken = spectra()
    del broken["dummy_step"]
    with pytest.raises(KeyError):
        decision_noise(broken, GM, 2.5e-12, 1.4e-3)


def test_record_above_the_lower_limit_fails():
    with pytest.raises(SimulationError):
        window_power(*flat(WHITE, np.geomspace(1e5, 1e9, 81)), WINDOW, NOISE_LOW)


def test_garbled_spectrum_fails():
    with pytest.raises(SimulationError):
        spectrum(CASES / "noise_garbled.txt")
    with pytest.raises(SimulationError):
        spectrum(CASES / "noise_missing.txt")


def test_tree_leaves_out_the_start_up_sink():
    tree = mos_devices((CASES / "tree_start.spice").read_text(), "mirror_tree")
    assert [device.short for device in tree_devices(tree)] == ["copy", "sink_cascode", "sink"]
