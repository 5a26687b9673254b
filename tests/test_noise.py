import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from common import SimulationError  # noqa: E402
from noise import check_sum, classify, core_devices, device_totals, noise_groups  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "core_extracted.spice").read_text()
LISTING = (CASES / "noise2_listing.txt").read_text()


def test_devices_from_a_flat_netlist():
    devices = core_devices(NETLIST)
    assert len(devices) == 16
    assert devices["x3"] == ("sg13_lv_pmos", ["int4", "int4", "vdd", "vdd"])
    assert devices["x1"][1] == ["vdd", "int2", "int2", "vdd"]
    assert devices["x10"] == ("rhigh", ["a3", "vss", "vss"])


def test_groups_by_model_and_nets():
    devices = core_devices(NETLIST)
    groups = {name: classify(*device) for name, device in devices.items()}
    assert {name for name, group in groups.items() if group == "sinks"} == {"x11", "x12"}
    assert {name for name, group in groups.items() if group == "inverters"} == {"x8", "x9", "x10"}
    assert groups["x0"] == groups["x6"] == groups["x7"] == groups["x13"] == "integrators"
    assert {name for name, group in groups.items() if group == "source"} == {"x14", "x15"}


def test_device_totals_leave_out_parts():
    totals = device_totals(LISTING)
    assert totals["xcore.x0.nsg13_lv_pmos"] == 3e-10
    assert totals["xcore.x10.nr1"] == 1e-10
    assert totals["rpd"] == 1e-12
    assert not any("flicker" in path or "idid" in path or "thermal" in path or "body" in path for path in totals)
    assert "" not in totals and "inoise_total" not in totals


def test_group_powers_add_up():
    groups = noise_groups(device_totals(LISTING), core_devices(NETLIST))
    assert groups["integrators"] == pytest.approx(9e-20, rel=1e-6)
    assert groups["inverters"] == pytest.approx(5e-20, rel=1e-6)
    assert groups["sinks"] == pytest.approx(1.0001e-20, rel=1e-6)
    assert groups["tree"] == pytest.approx(1e-20)
    assert groups["dac"] == pytest.approx(2.5e-21)
    assert groups["adc"] == pytest.approx(1e-20)
    assert groups["source"] == pytest.approx(4e-20, rel=1e-6)
    check_sum(groups, 4.609772e-10)


def test_sum_off_the_input_noise_fails():
    groups = noise_groups(device_totals(LISTING), core_devices(NETLIST))
    with pytest.raises(SimulationError):
        check_sum(groups, 2 * 4.609772e-10)
    with pytest.raises(SimulationError):
        check_sum(groups, 0.5 * 4.609772e-10)


def test_a_missing_group_fails():
    listing = "\n".join(line for line in LISTING.splitlines() if "hv_nmos" not in line and "x11" not in line)
    with pytest.raises(SimulationError, match="sinks"):
        noise_groups(device_totals(listing), core_devices(NETLIST))


def test_an_entry_with_no_core_device_fails():
    with pytest.raises(SimulationError):
        noise_groups(device_totals(LISTING + "inoise_total_n.xcore.x99.nsg13_lv_pmos = 1e-10\n"),
                     core_devices(NETLIST))


def test_garbled_netlists_fail():
    with pytest.raises(SimulationError):
        core_devices(NETLIST.replace("sg13_hv_nmos", "sg13_hv_nmox"))
    with pytest.raises(SimulationError):
        core_devices(NETLIST.replace(".subckt ladder_core", ".subckt other_core"))
    with pytest.raises(SimulationError):
        core_devices(NETLIST.replace(".ends ladder_core", ""))


def test_floating_node_resistors_are_their_own_group():
    listing = LISTING + "inoise_total_r.xcore.rfloat0 = 2e-10\ninoise_total_r.xcore.rfloat0_thermal = 2e-10\n"
    groups = noise_groups(device_totals(listing), core_devices(NETLIST))
    assert groups["floating"] == pytest.approx(4e-20)
    assert groups["integrators"] == pytest.approx(9e-20, rel=1e-6)
