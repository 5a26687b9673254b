import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from common import SimulationError  # noqa: E402
from system import integrator_diodes, read_code, startup_error_pct  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def levels(code, supply, suffix=""):
    return {f"code{bit}_level{suffix}": supply * ((code >> bit) & 1) for bit in range(6)}


@pytest.mark.parametrize("code", [0, 1, 27, 32, 62, 63])
def test_code_from_pins(code):
    assert read_code(levels(code, 1.1), 1.1) == code


def test_bit_order():
    assert read_code(levels(1, 1.2), 1.2) == 1
    assert read_code(levels(32, 1.2), 1.2) == 32


def test_suffix():
    values = levels(5, 1.3, "_first") | levels(40, 1.3, "_second")
    assert read_code(values, 1.3, "_first") == 5
    assert read_code(values, 1.3, "_second") == 40


def test_mid_rail_pin_fails():
    values = levels(27, 1.2)
    values["code3_level"] = 0.6
    with pytest.raises(SimulationError):
        read_code(values, 1.2)


def test_missing_pin_fails():
    values = levels(27, 1.2)
    del values["code5_level"]
    with pytest.raises(SimulationError):
        read_code(values, 1.2)


# START-UP

def test_diodes_found_by_connectivity():
    netlist = (CASES / "core_extracted.spice").read_text()
    assert integrator_diodes(netlist) == [["x0"], ["x1"], ["x2"], ["x3"], ["x4"]]


def test_diodes_drawn_as_fingers():
    netlist = (CASES / "core_extracted.spice").read_text()
    fingers = "\n".join(f"X{90 + index} {gate} {gate} vdd vdd sg13_lv_pmos w=20u l=2u"
                         for index, gate in enumerate(["iin", "int2", "int3", "int4", "int5"]))
    netlist = netlist.replace(".ends", fingers + "\n.ends", 1)
    assert integrator_diodes(netlist) == [["x0", "x90"], ["x1", "x91"], ["x2", "x92"], ["x3", "x93"], ["x4", "x94"]]


def test_a_missing_or_doubled_diode_fails():
    netlist = (CASES / "core_extracted.spice").read_text()
    with pytest.raises(SimulationError, match="int5"):
        integrator_diodes(netlist.replace("X4 int5 int5 vdd", "X4 int5 int4 vdd"))
    with pytest.raises(SimulationError, match="int3"):
        integrator_diodes(netlist.replace("X13 int3 vdd cap_cmim w=67.3u l=67.3u",
                                          "X13 vdd int3 int3 vdd sg13_lv_pmos w=160u l=2u"))


def test_startup_error_known_answer():
    settled = [8e-7, 8e-7, 8e-7, 8e-7, 8e-7]
    assert startup_error_pct([8e-7] * 5, settled) == 0
    assert startup_error_pct([8e-7, 8e-7, 7.6e-7, 8e-7, 8e-7], settled) == pytest.approx(5.0)


def test_startup_error_takes_the_worst_either_way():
    settled = [1e-6] * 5
    assert startup_error_pct([0.98e-6, 1.03e-6, 1e-6, 1e-6, 1e-6], settled) == pytest.approx(3.0)
    assert startup_error_pct([1.03e-6, 0.98e-6, 1e-6, 1e-6, 1e-6], settled) == pytest.approx(3.0)
    assert startup_error_pct([1e-6, 1e-6, 1e-6, 1e-6, 0.97e-6], settled) == pytest.approx(3.0)


def test_startup_error_needs_five_currents():
    with pytest.raises(SimulationError):
        startup_error_pct([1e-6] * 4, [1e-6] * 5)
    with pytest.raises(SimulationError):
        startup_error_pct([1e-6] * 5, [1e-6, 1e-6, 0.0, 1e-6, 1e-6])
