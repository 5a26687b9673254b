import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import synth  # noqa: E402
from common import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "model_schematic.spice").read_text()


def pole(frequency, gain, tau):
    return gain / (1 + 2j * np.pi * frequency * tau)


FREQUENCY = np.logspace(3, 8, 51)


# INVERTER FIT

def test_one_pole_known_answer():
    gain, tau = model.one_pole(FREQUENCY, pole(FREQUENCY, 0.985, 40e-9))
    assert gain == pytest.approx(0.985, rel=1e-6)
    assert tau == pytest.approx(40e-9, rel=1e-6)


def test_one_pole_tells_lags_apart():
    slow = model.one_pole(FREQUENCY, pole(FREQUENCY, 1.0, 60e-9))[1]
    fast = model.one_pole(FREQUENCY, pole(FREQUENCY, 1.0, 30e-9))[1]
    assert slow / fast == pytest.approx(2.0, rel=1e-6)


def test_one_pole_rejects_inverted_response():
    with pytest.raises(ValueError, match="gain is not positive"):
        model.one_pole(FREQUENCY, -pole(FREQUENCY, 1.0, 40e-9))


def test_one_pole_rejects_garbled_input():
    response = pole(FREQUENCY, 1.0, 40e-9)
    response[20] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        model.one_pole(FREQUENCY, response)
    with pytest.raises(ValueError):
        model.one_pole(FREQUENCY[:-1], pole(FREQUENCY, 1.0, 40e-9))
    with pytest.raises(ValueError, match="fewer than 4"):
        model.one_pole(FREQUENCY[:5], pole(FREQUENCY[:5], 1.0, 40e-9))


# EDGE ERROR

def test_edge_error_known_answer():
    assert model.edge_error_pct(103.0, 100.0) == pytest.approx(3.0)
    assert model.edge_error_pct(50.0, 100.0) == pytest.approx(50.0)


def test_edge_error_is_a_magnitude_against_the_transistors():
    assert model.edge_error_pct(97.0, 100.0) == pytest.approx(3.0)
    assert model.edge_error_pct(100.0, 97.0) == pytest.approx(100 * 3 / 97)


@pytest.mark.parametrize("edges", [(float("nan"), 100.0), (100.0, 0.0), (-1.0, 100.0)])
def test_edge_error_rejects_bad_edges(edges):
    with pytest.raises(ValueError):
        model.edge_error_pct(*edges)


# SCHEMATIC LIFTING

def test_lift_maps_nets_and_keeps_sizes():
    line = model.lift(SCHEMATIC, "xint2_diode", {"int2": "feed"}, rename="xunit")
    assert line == "xunit feed feed vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u"
    assert model.lift(SCHEMATIC, "xinv2_diode_r", {}) == "xinv2_diode_r inv2_diode_source 0 0 rhigh w=1u l=92u"


def test_lift_of_a_missing_instance_fails():
    with pytest.raises(SimulationError, match="no instance xinv9_diode"):
        model.lift(SCHEMATIC, "xinv9_diode", {})


def test_inverter_lines_meter_every_copy():
    lines, loads = model.inverter_lines(SCHEMATIC, "inv2")
    assert loads == ["load_inv2_iin"]
    assert "xint2_to_inv2 int2_to_inv2_drain feed vdd vdd sg13_lv_pmos w=160u l=2u ng=8" in lines
    assert any(line.startswith("xinv2_to_int1_cascode load_inv2_iin icasc") for line in lines)
    assert "vload_inv2_iin load_inv2_iin_diode load_inv2_iin 0" in lines


def test_sink_and_source_count():
    assert model.sink_counts(SCHEMATIC) == (2, 2)


def test_unequal_sinks_fail():
    with pytest.raises(SimulationError, match="INT4"):
        model.sink_counts(SCHEMATIC.replace("xsink_int4_2 ", "xspare_int4_2 "))


def test_wiring_joins_pieces_and_skips_inner_capacitors():
    total = model.wiring((CASES / "model_nodes_wiring.spice").read_text())
    assert total["inv2"] == pytest.approx(30e-15)
    assert total["iin"] == pytest.approx(20e-15)
    assert total["int3"] == pytest.approx(12e-15)


def test_opened_core_needs_every_state_net():
    with pytest.raises(SimulationError, match="no net"):
        model.opened_core((CASES / "model_nodes_wiring.spice").read_text())


# NODE CAPACITANCE

def node_values(**changes):
    values = {f"node_{net}_c{k}": 40e-12 * (index + 1) for index, net in enumerate(model.STATES) for k in range(3)}
    values.update(changes)
    return values


def test_node_capacitance_known_answer():
    assert model.node_capacitance(node_values()) == pytest.approx([40e-12, 80e-12, 120e-12, 160e-12, 200e-12])


def test_node_capacitance_rejects_spread_and_missing_readings():
    with pytest.raises(SimulationError, match="int3"):
        model.node_capacitance(node_values(node_int3_c2=100e-12))
    values = node_values()
    del values["node_int5_c1"]
    with pytest.raises(SimulationError, match="node_int5_c1"):
        model.node_capacitance(values)


def test_node_loss_known_answer_and_floor():
    values = {f"node_{net}_g": 24e-6 * (1 + 0.01 * index) for index, net in enumerate(model.STATES)}
    assert model.node_loss(values, 24e-6) == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04])
    values["node_int4_g"] = 12e-6
    with pytest.raises(SimulationError, match="int4"):
        model.node_loss(values, 24e-6)
    del values["node_iin_g"]
    with pytest.raises(SimulationError, match="node_iin_g"):
        model.node_loss(values, 24e-6)


# TABLE

def row(code):
    values = {key: 1.0 + code / 100 for key in model.COLUMNS}
    values["code"] = code
    return values


def test_table_round_trip(tmp_path):
    path = tmp_path / "table.csv"
    rows = [{key: value for key, value in row(code).items() if not key.startswith("c") or key == "code"}
            for code in model.CODES]
    constants = {f"c{index}": index * 1e-11 for index in range(1, 6)}
    model.write_table(path, rows, dict(constants, sinks=2, sources=3), "test")
    table = model.read_model_table(path)
    assert table[63]["gm"] == pytest.approx(1.63)
    assert table[0]["c3"] == pytest.approx(3e-11)
    assert table[40]["sinks"] == 2
    assert table[40]["sources"] == 3


def test_table_garbled_or_short_fails(tmp_path):
    with pytest.raises(ValueError):
        model.read_model_table(CASES / "model_table_garbled.csv")
    with pytest.raises(ValueError, match="model table"):
        model.read_model_table(tmp_path / "missing.csv")


# VERILOG-A MODEL AGAINST THE SYNTHESIS

def test_model_matches_the_synthesis(tmp_path):
    """The compiled model with unit gains and the synthesis' lags gives the synthesis' edge."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    osdi = model.compile_model(tmp_path)
    g = [2.2, 1.1, 3.0, 1.1, 2.1]
    lag_ns = (40.0, 50.0, 40.0)
    gm, ib = 24e-6, 0.8e-6
    unit_s = synth.time_unit_s()
    parameters = dict(ib=ib, gm=gm, vsg=0.28, out_gain=1.0, sinks=2, sources=2, loss1=0, loss2=0, loss3=0, loss4=0, loss5=0,
                      inv2_gain=1.0, inv3_gain=1.0, inv4_gain=1.0,
                      inv2_lag=lag_ns[0] * 1e-9, inv3_lag=lag_ns[1] * 1e-9, inv4_lag=lag_ns[2] * 1e-9)
    parameters.update({f"c{index}": value * unit_s * gm for index, value in enumerate(g, 1)})
    card = ".model ladder batten_ladder " + " ".join(f"{key}={value:.10g}" for key, value in parameters.items())
    (tmp_path / "model.sp").write_text(f"""* model against synthesis
{card}
vsupply vdd 0 1.2
nladder iin iout vdd 0 ladder
ipd iin 0 dc 0 ac 1
vout iout 0 0
.control
pre_osdi {osdi}
set wr_singlescale
ac dec 200 1 1meg
let gain = db(i(vout))
wrdata response.txt gain
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "response.txt")
    frequency, gain = table[:, 0], table[:, 1]
    from measure import f3db_khz
    expected = synth.edge_hz(g, synth.lag_units(lag_ns)) / 1e3
    assert f3db_khz(frequency, gain) == pytest.approx(expected, rel=2e-3)
    assert gain[0] == pytest.approx(20 * math.log10(0.5), abs=1e-3)
