from pathlib import Path

import numpy as np

from common import IREF, SimulationError, environment, figures, need, run_deck, vdd

AC_POINTS_PER_DECADE = 200
AC_START = 1.0
AC_STOP = 1e6
PHOTODIODE = "ipd iin 0 dc 0 ac 1"
BLOCKS = ["core", "dac", "tree", "replica", "latch", "restore"]
RESTORE_OFF = {"mode": "0", "sample": "0", "start": "0", "boost": "0"}


def code_bits(code):
    if not 0 <= code <= 63 or int(code) != code:
        raise SimulationError(f"code {code} is outside 0..63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


def blocks():
    """Instance lines of the IP's blocks, in the order that every deck of a mismatch sample uses.

    The kit draws each device's mismatch in the order in which the deck instantiates it, so the
    trim deck and the filter decks place the same blocks first and in this order, then the core and
    the restoration, and every bench element after them. A seed then gives one chip in every deck.
    """
    return [
        "* DEVICE",
        "xdac iref code0 code1 code2 code3 code4 code5 idac vdd_dac 0 bias_dac",
        "xtree idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd_tree 0 mirror_tree",
        "xreplica rbias sbias ncasc reset reset_b step step_b node dummy vdd_replica 0 replica",
        "xlatch node dummy strobe decision decision_b vdd_latch 0 strongarm",
    ]


def core():
    return ["xcore iin iout nbias ncasc icasc pcasc pstart start_b vdd_core 0 ladder_core"]


def restoration():
    """The DC restoration, placed after the core so that a seed keeps drawing the same chip."""
    return ["xrestore iin nbias ncasc pcasc restore_mode restore_sample restore_start restore_boost vdd_restore 0 "
            "dc_restore"]


def circuit(code, photodiode=PHOTODIODE, supply=None, restore=None, restoration_block=True, edge=200e-12):
    """SPICE lines for the whole IP at CODE, with the bench's photodiode, reference and ADC.

    PHOTODIODE is the source element between iin and 0, so that each bench picks its own
    stimulus. The replica is held (memories open, no step) and the latch idles, as the
    controller leaves them after calibration. RESTORE gives the source values of the
    restoration's mode, sample, start and boost inputs, each a SPICE source value in volts; by
    default the mode is off. RESTORATION_BLOCK False leaves the restoration out of the deck, and EDGE
    is the rise and fall time of the bench's control edges.
    """
    supply = vdd() if supply is None else supply

    # The bias line hangs on gigaohm pseudo-resistors, so the operating point must resolve
    # currents far below the default abstol of 1 pA.
    lines = [".options abstol=1e-15", ""]
    lines += ["* SUPPLY", f"vsupply vdd 0 {supply:.6g}", f"vbench bench 0 {supply:.6g}"]
    present = [block for block in BLOCKS if restoration_block or block != "restore"]
    lines += [f"vmeter_{block} vdd vdd_{block} 0" for block in present]
    lines.append("")
    lines += blocks() + core() + (restoration() if restoration_block else [])
    lines.append("")

    # The reference and the drive cells hang on their own bench rail, so that the
    # supply current of vsupply is the IP's alone.
    lines += ["* REFERENCE", f"iref bench iref {IREF:g}", "rref bench iref 100meg", "cref bench iref 1p", ""]

    lines.append("* CODE AND CONTROLS")
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vcode{bit} code_source{bit} 0 {level * supply:.6g}")
        lines.append(f"xcode{bit} code{bit} code_source{bit} bench 0 sg13g2_buf_1")
    lines += ["vfast fast_source 0 0", "xfast fast fast_source bench 0 sg13g2_buf_1",
              f"vstart start_source 0 {supply:.6g}", "xstart start_b start_source bench 0 sg13g2_buf_1"]
    restore = restore or RESTORE_OFF
    if set(restore) != set(RESTORE_OFF):
        raise SimulationError(f"restoration inputs {sorted(restore)}, {sorted(RESTORE_OFF)} expected")
    for pin, value in (restore.items() if restoration_block else []):
        lines.append(f"vrestore_{pin} restore_{pin}_source 0 {value}")
        lines.append(f"xrestore_{pin} restore_{pin} restore_{pin}_source bench 0 sg13g2_buf_1")

    # The memories sample for the first microseconds and then hold, so that no gate floats.
    lines += [
        f"vreset reset_source 0 pwl(0 {supply:.6g} 2u {supply:.6g} {2e-6 + edge:.9g} 0)",
        "xreset reset reset_source bench 0 sg13g2_buf_1",
        "xreset_b reset_b reset_source bench 0 sg13g2_inv_1",
        "vstep step_source 0 0",
        "xstep step step_source bench 0 sg13g2_buf_1",
        "xstep_b step_b step_source bench 0 sg13g2_inv_1",
        "vstrobe strobe_source 0 0",
        "xstrobe strobe strobe_source bench 0 sg13g2_buf_1",
        "* The output latch would start from its symmetric, metastable point and draw a",
        "* crowbar current, so it is set to a held decision as the controller leaves it.",
        f".ic v(decision)=0 v(decision_b)={supply:.6g}",
        "",
        "* PHOTODIODE",
        photodiode,
        "cpd iin 0 10p",
        "rpd iin 0 1g",
        "",
        "* ADC INPUT MIRROR",
        "vadc iout adc 0",
        "xadc adc adc 0 0 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Numbers written by wrdata; a short, ragged or non-numeric table is an error."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path.name}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] < columns:
        raise SimulationError(f"{path.name} holds {table.shape} numbers, {columns} columns expected")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds non-finite values")
    return table


def ac_run(code, name=None):
    """AC of iout over the photodiode current at CODE: frequency in Hz, gain in dB, and the bias nodes."""
    name = name or f"ac_code{int(code)}"
    folder = Path(environment()["SIGNOFF_DIR"])
    data = folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    control = f"""
.control
set wr_singlescale
op
let iref_v = v(iref)
let rbias_v = v(rbias)
print iref_v
print rbias_v
ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}
let gain = db(i(vadc))
wrdata {data.name} gain
.endc
"""
    log = run_deck(name, circuit(code) + control)
    table = read_table(data, 2)
    frequency, gain = table[:, 0], table[:, 1]
    expected = AC_POINTS_PER_DECADE * round(np.log10(AC_STOP / AC_START)) + 1
    if len(frequency) != expected:
        raise SimulationError(f"{data.name}: {len(frequency)} points, {expected} expected")
    return frequency, gain, need(figures(log), "iref_v", "rbias_v")


def ac_response(code, name=None):
    """Frequency in Hz and gain in dB of iout over the photodiode current at CODE."""
    frequency, gain, _ = ac_run(code, name)
    return frequency, gain
