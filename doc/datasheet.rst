batten-ladder datasheet
=======================

batten-ladder is a self-calibrating anti-aliasing filter for the photodiode channel of an optical
sensor on IHP SG13G2. It is a fifth-order 1 dB Chebyshev lowpass in current mode, with its -3 dB edge
at 103 kHz. The photodiode current enters at ``iin``, and the filtered current leaves at ``iout`` into
the diode-connected input mirror of the ADC. The DC current gain is one half (-6.02 dB).

The filter is the lossy-integrator form of a doubly terminated LC ladder. Each of its five integrators
is a weak-inversion sg13_lv pMOS mirror with a cap_cmim capacitor on its gate node, and three NMOS
current inverters make the two inductor states. The photodiode's own 10 pF is part of the first
capacitor. Every branch runs near 0.8 uA, set by a 6-bit current DAC from the reference current.

The time constant C/gm moves with process and temperature, so the IP calibrates itself after reset.
A replica integrator is stepped once a trial, a StrongARM latch compares its response with a fixed
fraction of the step, and a successive-approximation controller settles one DAC bit a trial. The code
is then held and appears on six output pins.

::

     dc_restore (restore, sample, restore_ready): sources the photodiode's mean current
           |
           v
               +----------------------- ladder_core ------------------------+
    iin  ----->| INT1 -> INT2/INV2 -> INT3/INV3 -> INT4/INV4 -> INT5 --------+-----> iout
    (10 pF PD) |   five pMOS lossy integrators, three current inverters    |
               |   cascoded thick-oxide NMOS sinks on nbias and ncasc       |
               +-------------------------------^----------------------------+
                                               | nbias (low-passed), ncasc
    iref --> bias_dac --idac--> mirror_tree ---+-- rbias, sbias --> replica --node/dummy--> strongarm
                ^ code[5:0]          ^ fast                        ^ reset, step          | decision
                |                    |                             |                      v
                +--------------------+--------- cal_sar (RTL) <----+---------- clk, rst_n, recal
                                              code[5:0], done, cal_limit

Pins
----

The pins are those of ``blocks/batten_ladder.spice``, in its order. Logic levels are CMOS levels
between ``vss`` and ``vdd``. The outputs are driven by sg13g2_buf_1 cells.

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Pin
     - Direction
     - Level
     - Function
   * - ``iin``
     - input
     - current, node about 0.28 V below vdd
     - Photodiode current, drawn out of the pin. The node is the gate of the first integrator, so the
       photodiode capacitance (10 pF) adds to C1.
   * - ``iout``
     - output
     - current, about 0.8 uA standing
     - Filtered current sourced into the ADC's diode-connected NMOS input (about 0.3 V). It carries
       half of the input current on top of the branch bias.
   * - ``iref``
     - input
     - 0.8 uA into the pin, 0.13 to 0.41 V
     - Reference current for the bias DAC, sunk by an NMOS diode.
   * - ``clk``
     - input
     - logic
     - 1 MHz calibration clock. In hold it only samples ``recal``.
   * - ``rst_n``
     - input
     - logic, active low
     - Asserted asynchronously, released on the second clock edge. Starts a calibration.
   * - ``recal``
     - input
     - logic, rising edge
     - Restarts the calibration from hold. The held code does not follow temperature, and the edge
       falls by 0.2 to 0.3 % per degree as the die warms, so pulse ``recal`` after the die temperature
       has moved by more than about 8 C since the last calibration (see Calibration).
   * - ``restore``
     - input
     - logic, active high
     - Turns the DC restoration on. Low, the restoration is cut from ``iin`` and the IP is the filter
       alone.
   * - ``sample``
     - input
     - logic, rising edge
     - Opens the restoration's sampling window for 256 clock cycles (three cycles of latency). The DC
       is sampled again on every rising edge, for example with the light source off.
   * - ``code0`` .. ``code5``
     - output
     - logic
     - Calibrated DAC code, ``code0`` is the LSB. Mid-scale (32) during start-up.
   * - ``done``
     - output
     - logic
     - High while the code is held.
   * - ``cal_limit``
     - output
     - logic
     - Set with ``done`` when the code ended at 0 or 63, where the edge may lie outside the range that
       the DAC can correct.
   * - ``restore_ready``
     - output
     - logic
     - High while the restoration holds its sample. Low through the calibration, 256 cycles past
       ``done`` and 256 cycles after each sample request, while the output is not the filter's.
   * - ``vdd``
     - supply
     - 1.1 to 1.3 V
     - Supply of the filter, bias, replica, latch and logic.
   * - ``vss``
     - supply
     - 0 V
     - Ground. In simulation the logic's bridges are referred to node 0, so ``vss`` must be ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply ``vdd``
     - 1.1 to 1.3 V
   * - Temperature
     - 0 to 70 C
   * - Reference current into ``iref``
     - 0.8 uA, from a 100 MOhm source with 1 pF, rising with the supply
   * - Calibration clock ``clk``
     - 1 MHz, 50 % duty cycle, 200 ps edges, through an sg13g2_buf_1
   * - Input signal
     - zero-mean photodiode current, 50 nA peak at 20 kHz for the distortion limit, with ``restore``
       low; with ``restore`` high, 2 uA of DC under the same tone
   * - Source
     - photodiode of 10 pF with 1 GOhm in parallel
   * - Load
     - diode-connected sg13_lv_nmos, W/L 4u/8u

These are the conditions of the testbenches (``benches/filter.py`` and ``benches/system.py``). The
verification corners are tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C), ss_hot (1.1 V, 70 C), ff_cold
(1.3 V, 0 C) and ff_hot (1.3 V, 70 C), with slow passives at the slow corners and fast ones at the
fast corners. Every corner calibrates at its own temperature. Mismatch runs use fixed seeds at tt.

Calibration
-----------

The controller (``rtl/cal_sar.sv``) runs a successive-approximation search from mid-scale. Each of
the six trials resets the replica at the trial code, steps its bias current and lets the latch decide
four clock cycles after the step. A node below the dummy node means that the replica is too fast, so
the trial bit is cleared. Otherwise it stays set.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock cycles
     - Time after reset release
     - Action
   * - Reset synchroniser
     - 2
     - 0 to 1.5 us
     - ``rst_n`` passes two flip-flops
   * - Start-up
     - 16
     - 1.5 to 17.5 us
     - core gates pre-biased, replica and memories settle at code 32
   * - Trials 1 to 6
     - 6 x 20
     - 17.5 to 137.5 us
     - one bit each, code5 first
   * - Bypass tail
     - 4
     - 137.5 to 141.5 us
     - bias low-pass still bypassed, so that the core follows the final code
   * - Settle
     - 2
     - 141.5 to 143.5 us
     - ``done`` and ``cal_limit`` set at 143.5 us

The times hold for the testbench, which releases ``rst_n`` half a clock period before a rising edge.
Within a trial the memories of the comparison and dummy nodes sample for 14 cycles, open one cycle
before the step, and the latch is strobed at the fourth edge after the step.

In hold the code stays on the pins, the step, the 5/8 copy, the memory switches and the latch clock
are off, and the replica diode stays biased. The filter path then contains no clocked circuit. A
rising edge on ``recal`` passes a two-stage synchroniser and restarts the whole sequence from
start-up, with ``done`` low until the new code is held. The codes reached in the whole-circuit
transient of the last signoff run were 28 (tt), 26 (ss_cold), 56 (ss_hot), 9 (ff_cold) and
29 (ff_hot).

The calibration holds the edge at the temperature and supply where it ran. The held code does not
follow temperature: gm = I/(n U_T) falls as the die warms, so at a held code the edge falls by 0.2 to
0.3 % per degree. On the model, code 27 gives 103.6 kHz at ss_cold and 82.8 kHz at ss_hot (-0.29 % per
degree), and 126.1 and 105.5 kHz at ff_cold and ff_hot (-0.23 % per degree), each pair at one supply
and 70 C apart (model records, table under Calibration range). The edges calibrated in the CI run of commit 08ff41b lie 2.5 %
below 110 kHz (107.33 kHz, ff_hot) and 5.7 % above 97 kHz (102.49 kHz), so at 0.3 % per degree a die
that cools by about 8 C after its calibration can take the edge above 110 kHz. Pulse ``recal`` after
the die temperature has moved by more than about 8 C since the last calibration.

.. figure:: calibration_tt.png

   Calibration of the whole circuit at tt, with the logic in ngspice through d_cosim and a 50 nA tone
   on ``iin``. The comparison node and the dummy node (top), the code and ``done`` (middle) and the
   output current (bottom). The run is named under the plot.

DC restoration
--------------

A photodiode only draws current out of ``iin``, so its signal always sits on DC. Without the
restoration the ladder runs INT1, INT3, INT4 and INT5 at I_B plus half of the DC and INT2 at I_B less
half, and the edge rises by about 2.6 % for every 100 nA at tt and by about 3 % at ff_cold. With
``restore`` high, a sampled current memory sources the photodiode's mean current back into ``iin``. It
samples while ``restore_ready`` is low and holds on 21.6 pF of cap_cmim while it is high.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Largest DC with the edge inside 97 to 110 kHz, ``restore`` low
     - Not stated. At the held code, 137 nA takes the edge above 110 kHz at ff_hot (110.81 kHz, code
       29) and ff_cold (111.59 kHz, code 9), and 90 nA already gives 110.18 kHz at ff_cold. No smaller
       DC was run at ff_cold, so a photodiode that carries DC needs ``restore`` high.
     - whole circuit from a supply ramp, then AC with ``restore`` low, extracted core, run outside CI
   * - Largest DC with the edge within 1 % of its zero-DC value, ``restore`` high
     - 4 uA or more (tt, ss_hot, ff_hot)
     - restore bench, extracted core
   * - Sampling window
     - the calibration, then 256 clock cycles past ``done``, and 256 cycles after each rising edge of
       ``sample``
     - controller
   * - Loop phase margin while sampling, 2 uA
     - 68.3 to 69.2 degrees
     - restore bench, loop gain by double injection
   * - DC left at ``iin`` when the window closes, from a supply ramp
     - 0.05 nA or less (ss_cold, ff_hot)
     - restore_system bench, whole circuit
   * - Droop of the held source at 2 uA
     - -21.0 nA/s (ff_hot), -3.9 nA/s (tt), -0.09 nA/s (ss_hot)
     - restore bench, hold-node leakage over its capacitance
   * - Static offset of the restored point
     - -13 to -39 nA, the same at zero DC and 2 uA
     - restore bench

About 38 nA at ``iin`` moves the edge by 1 % at tt, so at 70 C the DC must be sampled again at least
once a second, and after every change of ambient light. While the window is open the output is not
the filter's (the loop takes out everything below about 20 kHz), so ``restore_ready`` marks the
samples to be discarded. The figures with ``restore`` high come from the restore and restore_system
benches of the CI run of commit 08ff41b (extracted core, other blocks schematic). The figures at
ss_cold with 2 uA and at ff_cold are missing, because the restore bench finds no operating point of
the closed sampling loop there, and the rows stand open in ``signoff/pending``.

Performance
-----------

Every figure is taken after calibration with the code held. The filter core is simulated as
extracted from its drawn layout (Magic, capacitance only) and every other block as its schematic.
This is the meaning of "extracted core" in the Source column. Rows whose bench does not contain the
core say "schematic". A row measured over mismatch names its sample. The decision noise is an
estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent
in a transient. The input noise needs no such estimate, since the filter path has no clocked circuit
in hold.

.. include:: performance.rst

We list the unmet rows plainly:

- The 100 nA THD row is a stretch row and is missed (1.74 % at ff_cold). The 50 nA row is met with
  little margin (0.86 %).
- The comparison node's current memory sits 56 mV inside the kit's vdsat at ff_hot, so the project's
  own ``node_headroom`` row is unmet. Three attempts are recorded in ``doc/design_notes.rst``.

The drawn core is LVS clean and covers 0.299 mm2. Its DRC runs the kit's deck without the density
rules and fails MIM.gR, the kit's recommended total of 174800 um2 of MIM for a whole chip, because the
core holds 223696 um2 of cap_cmim. The replica and tree add 76089 and 14700 um2. Density rules are
left to the chip and were not run (Metal5 near 89 % and TopMetal1 near 83 % in the core alone, against
maxima of 60 and 70 %), and antennas are not checked. Every open item stands in ``signoff/pending``.

Frequency response
~~~~~~~~~~~~~~~~~~

.. figure:: ac_corners.png

   Current gain from ``iin`` to ``iout`` at the five corners, each at the code of its own trim search
   (left), and the passband against DC (right). The edge limits are shaded and the attenuation limit
   is dashed. Extracted core, with the run named under the plot.

Noise
~~~~~

.. figure:: noise_ss_hot.png

   Input-referred noise density at ss_hot, the worst corner, with the photodiode source noiseless,
   and its integral from 10 Hz. Extracted core, with the run named under the plot.

In the run named under the plot the integrator pMOS devices give most of the noise power at ss_hot
(1.99 nA2 of about 2.6 nA2). The inverters with their resistors give 0.29 nA2, the tree 0.16 nA2,
the ADC diode 0.14 nA2 and the sinks 0.03 nA2.

Distortion
~~~~~~~~~~

.. figure:: thd_amplitude.png

   THD of a 20 kHz sine against its peak amplitude from 10 to 200 nA at every corner, from the
   Verilog-A model. The record is named under the plot.

Calibration range
~~~~~~~~~~~~~~~~~

The table gives the edge at the uncalibrated code beside the edge at the calibrated code at every
corner, both from the Verilog-A model. Held at the code that tt picks (27), the edge spreads from
82.8 kHz (ss_hot) to 126.1 kHz (ff_cold). At each corner's own code it lies between 101.9 and
106.4 kHz on the model, and between 102.5 and 107.4 kHz on the transistors at the code that the logic
reached in the whole-circuit transient.

The model takes its parameters at every corner from block simulations of the unit integrator through
the DAC and tree, of the inverters with their drain loads, and of the extracted core's node
capacitances. In the signoff run its edge agrees with the transistors' AC at the same code within
0.03 % (tt), 0.09 % (ss_cold), 0.03 % (ss_hot), 0.13 % (ff_cold) and 0.17 % (ff_hot).

.. include:: spread.rst

.. figure:: edge_code.png

   -3 dB edge against DAC code at every corner, from the Verilog-A model. Open circles are the
   uncalibrated edges and filled circles the calibrated ones. The limits of the edge are shaded.

Layout
------

.. figure:: ladder_core_layout.png

   The drawn filter core (``layout/ladder_core.tcl``), 0.299 mm2. The cap_cmim plate array lies above
   the mirror, inverter and sink rows. Active, poly, Metal3, Metal4 and the MIM outline are shown.

Regenerating the figures
------------------------

The plots and tables above are made by ``scripts/datasheet.py`` from a signoff run folder and the
model records in ``doc/records``:

::

    signoff run signoff/batten_ladder.toml
    make datasheet DATASHEET_RUN=build/signoff/batten_ladder

The script stops on a missing file, corner or table. The layout picture is made by
``scripts/layout_png.py`` from ``build/layout/ladder_core.gds``.
