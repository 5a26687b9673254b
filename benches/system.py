import math
import shutil
from pathlib import Path

from common import IREF, SimulationError, emit, environment, figures, need, run_bench, run_deck, vdd
from filter import ac_response
from measure import f3db_khz
from noise import core_devices
from trim import search

ROOT = Path.cwd()
TOP = ROOT / "blocks" / "batten_ladder.spice"
LOGIC = ROOT / "build" / "rtl" / "cal_sar.vvp"

RAMP = 5e-6
RELEASE = 10e-6
STOP = 250e-6
TONE_PEAK = 50e-9
TONE_FREQUENCY = 20e3
SETTLE = 40e-6                    # filter settling after done before the tone is read
CODE_PINS = [f"code{bit}" for bit in range(6)]
GATES = ["iin", "int2", "int3", "int4", "int5"]  # INT1 to INT5 as the core names them
WAVE = "system_wave.txt"          # calibration waveforms for the datasheet
WAVE_SIGNALS = (["v(rst_n)", "v(done)"] + [f"v({pin})" for pin in CODE_PINS]
                + ["v(xdut.node)", "v(xdut.dummy)", "i(vadc)"])


def prepare_logic():
    """Put the compiled controller where d_cosim looks for it."""
    if not LOGIC.is_file():
        raise SimulationError(f"{LOGIC.relative_to(ROOT)} is missing (make rtl)")
    if not TOP.is_file():
        raise SimulationError(f"{TOP.relative_to(ROOT)} is missing")
    shutil.copyfile(LOGIC, Path(environment()["SIGNOFF_DIR"]) / LOGIC.name)


def pulses(times, level, edge):
    """PWL points of pulses from 0 to LEVEL, one for each (rise, fall) pair of TIMES."""
    points = "0 0"
    for rise, fall in times:
        points += f" {rise:.9g} 0 {rise + edge:.9g} {level} {fall:.9g} {level} {fall + edge:.9g} 0"
    return points


def fixture(supply, tone=0.0, recal=(), restore=False, dc=0.0, sample=()):
    """Bench around the top level: photodiode, reference, clock, reset, recal, restoration pins and ADC diode.

    recal and sample hold (rise, fall) times of pulses on those pins; restore sets the mode pin, and dc
    is the photodiode's mean current.
    """
    edge = 200e-12
    recal_points = pulses(recal, supply, edge)
    sample_points = pulses(sample, supply, edge)
    return f"""
.include {TOP}
.options method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 pwl(0 0 {RAMP:.9g} {supply})

* PHOTODIODE
ipd iin 0 sin({dc:.9g} {tone:.9g} {TONE_FREQUENCY:.9g})
cpd iin 0 10p
rpd iin 0 1g

* REFERENCE
* The reference rises with the supply, as a bench reference powered from vdd would.
iref vdd iref pwl(0 0 {RAMP:.9g} {IREF:g})
rref vdd iref 100meg
cref vdd iref 1p

* CLOCK, RESET, RECAL AND RESTORATION
vclock clock_source 0 pulse(0 {supply} 0.5u {edge} {edge} {0.5e-6 - edge:.9g} 1u)
vreset reset_source 0 pwl(0 0 {RELEASE:.9g} 0 {RELEASE + edge:.9g} {supply})
vrecal recal_source 0 pwl({recal_points})
xclock clk clock_source vdd 0 sg13g2_buf_1
xreset rst_n reset_source vdd 0 sg13g2_buf_1
xrecal recal recal_source vdd 0 sg13g2_buf_1
vrestore restore_source 0 {supply if restore else 0}
vsample sample_source 0 pwl({sample_points})
xrestore restore restore_source vdd 0 sg13g2_buf_1
xsample sample sample_source vdd 0 sg13g2_buf_1

* DEVICE
xdut iin iout iref clk rst_n recal restore sample code0 code1 code2 code3 code4 code5 done cal_limit restore_ready
+ vdd 0 batten_ladder

* ADC INPUT MIRROR
vadc iout adc 0
xadc adc adc 0 0 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def code_measures(at, suffix=""):
    return "\n".join(f"meas tran {pin}_level{suffix} find v({pin}) at={at:.9g}" for pin in CODE_PINS)


def read_code(values, supply, suffix=""):
    """Code from the pin voltages; a pin between the rails is an error, not a bit."""
    code = 0
    for bit, pin in enumerate(CODE_PINS):
        (level,) = need(values, f"{pin}_level{suffix}")
        if level > 0.9 * supply:
            code |= 1 << bit
        elif level > 0.1 * supply:
            raise SimulationError(f"{pin} at {level:.3f} V is no logic level")
    return code


# START-UP
# The five integrator diodes are found by connectivity (gate and drain on the state's node, source on
# vdd), because the drawn core arrives with renumbered devices, one for each finger. Each diode's current when done rises is
# compared with its value one tone period later, at the same phase of the tone, so that the tone
# cancels and only the settling of the bias is left.

def integrator_diodes(netlist_text):
    """Instances of the pMOS diode on each integrator gate, in the order of GATES.

    Every diode must come as the same number of devices, so that a finger lost to another net fails.
    """
    found = {gate: [] for gate in GATES}
    for name, (model, nets) in core_devices(netlist_text).items():
        if model != "sg13_lv_pmos" or len(nets) != 4:
            continue
        drain, gate, source = nets[:3]
        if gate in found and {drain, source} == {gate, "vdd"}:
            found[gate].append(name)
    counts = {len(names) for names in found.values()}
    if 0 in counts or len(counts) != 1:
        listed = ", ".join(f"{gate} ({len(names)})" for gate, names in found.items())
        raise SimulationError(f"integrator diodes not found alike on every gate: {listed}")
    return [sorted(found[gate]) for gate in GATES]


def diode_current(devices):
    return " + ".join(f"@n.xdut.xcore.{device}.nsg13_lv_pmos[ids]" for device in devices)


def startup_error_pct(at_done, settled):
    """Largest error of the diode currents at done against their settled values, in %."""
    if len(at_done) != len(GATES) or len(settled) != len(GATES):
        raise SimulationError(f"{len(at_done)} and {len(settled)} diode currents, {len(GATES)} expected")
    if any(value == 0 for value in settled):
        raise SimulationError("a settled integrator diode current is zero")
    return max(100 * abs(done - end) / abs(end) for done, end in zip(at_done, settled))


def startup_commands(diodes, supply):
    lines = ["let t_settled = t_done + {:.9g}".format(1 / TONE_FREQUENCY),
             f"meas tran t_prebias when v(xdut.start_b)={supply / 2:.9g} rise=1"]
    for index, (gate, diode) in enumerate(zip(GATES, diodes), 1):
        node = gate if gate == "iin" else f"xdut.xcore.{gate}"
        lines += [f"let diode{index} = {diode_current(diode)}",
                  f"meas tran diode{index}_done find diode{index} at=$&t_done",
                  f"meas tran diode{index}_settled find diode{index} at=$&t_settled",
                  f"meas tran gate{index}_prebias find v({node}) at=$&t_prebias"]
    return "\n".join(lines)


def startup_saves(diodes):
    return " ".join([f"@n.xdut.xcore.{device}.nsg13_lv_pmos[ids]" for diode in diodes for device in diode]
                    + ["v(xdut.start_b)"] + [f"v({gate if gate == 'iin' else 'xdut.xcore.' + gate})" for gate in GATES])


def main():
    supply = vdd()
    prepare_logic()
    diodes = integrator_diodes(Path(environment()["SIGNOFF_NETLIST"]).read_text())
    window = STOP - 1 / TONE_FREQUENCY
    control = f"""
.control
save {" ".join(WAVE_SIGNALS)} {startup_saves(diodes)}
tran 20n {STOP:.9g} 0 200n
meas tran t_release when v(rst_n)={supply / 2:.9g} rise=1
meas tran t_done when v(done)={supply / 2:.9g} rise=1
{startup_commands(diodes, supply)}
{code_measures(STOP - 1e-6)}
let omega = 2*pi*{TONE_FREQUENCY:.9g}
let tone_sin = i(vadc)*sin(omega*time)
let tone_cos = i(vadc)*cos(omega*time)
meas tran tone_s integ tone_sin from={window:.9g} to={STOP:.9g}
meas tran tone_c integ tone_cos from={window:.9g} to={STOP:.9g}
let t_mean_end = t_done + {1 / TONE_FREQUENCY:.9g}
meas tran i_done avg i(vadc) from=$&t_done to=$&t_mean_end
meas tran i_end avg i(vadc) from={window:.9g} to={STOP:.9g}
print tone_s
print tone_c
print i_done
print i_end
set wr_singlescale
wrdata {WAVE} {" ".join(WAVE_SIGNALS)}
.endc
"""
    log = run_deck("system", fixture(supply, tone=TONE_PEAK) + control)
    values = figures(log)

    t_release, t_done = need(values, "t_release", "t_done")
    if t_done + SETTLE > window:
        raise SimulationError(f"done at {t_done * 1e6:.1f} us leaves no settled tone period")
    code = read_code(values, supply)
    tone_s, tone_c, i_done, i_end = need(values, "tone_s", "tone_c", "i_done", "i_end")
    amplitude = 2 * TONE_FREQUENCY * math.hypot(tone_s, tone_c)

    emit("cal_time_us", (t_done - t_release) * 1e6)
    emit("code", code)
    emit("tone_gain_db", 20 * math.log10(amplitude / TONE_PEAK))
    emit("bias_settle_pct", 100 * (i_done - i_end) / i_end)
    at_done = need(values, *(f"diode{index}_done" for index in range(1, 6)))
    settled = need(values, *(f"diode{index}_settled" for index in range(1, 6)))
    emit("startup_pct", startup_error_pct(at_done, settled))
    for gate, level in zip(GATES, need(values, *(f"gate{index}_prebias" for index in range(1, 6)))):
        emit(f"prebias_vsg_{gate}_mv", 1e3 * (supply - level))
    emit("f3db_khz", f3db_khz(*ac_response(code)))
    emit("code_delta", abs(code - search()))


if __name__ == "__main__":
    run_bench(main, "system")
