Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.
Figures are from the schematic in ngspice at the corner named.

Filter core
-----------

- **nbias collapsed once the bypass opened.** The thin-oxide sink units (2u/16u) leak 27 pA (tt) to
  150 pA (ff_hot) of gate current each. Through the gigaohm pseudo-resistors of the nbias low-pass the
  22 gates pulled nbias from 0.41 V to 0.28 V at tt, and the edge fell to 27 kHz. The sinks are now
  thick-oxide sg13_hv_nmos units (4u/4u), which draw no gate current, under a thin-oxide cascode on a
  new ``ncasc`` line. The replica and the tree use the same cascoded unit.
- **The tone reached nbias with the bypass open.** The drains of the 22 sinks coupled the 20 kHz tone
  onto the high-impedance nbias line (0.28 mV at tt), and the tone gain read -6.08 dB against -6.70 dB
  with the bypass closed. The sink cascodes hold the sink drains still, and the tone gain is now
  -6.78 dB at tt.
- **Edge spread over mismatch.** With 4u/4u thick-oxide sinks the edge over 30 seeds at tt spread from
  94.6 to 109.5 kHz, because the mismatch of a few sinks sets each integrator's bias and the replica's
  single sink sets its gm. The sink unit grew to 12u/12u (144 um2), and the spread is now 98.6 to
  107.8 kHz.
- **Bypass switch off at ss_cold.** nbias sits at a thick-oxide Vgs (up to 0.78 V), where the NMOS
  bypass had no gate drive left. nbias then crept up through the low-pass from power-up, the bias was
  9 % short at done and the tone gain read -2.7 dB at ss_cold. The bypass is a transmission gate.
- **DC gain of -6.38 dB.** The output conductance of the uncascoded sinks (0.09 uS against a gm of
  31.7 uS) lost 0.36 dB. A 4 % trim device on the output first restored it, and the cascoded sinks
  then made it unnecessary, so it was removed (-6.11 dB at tt).
- **A wider output device carried less current.** The kit's model depends on finger width, so a
  166.8u device with 20.85u fingers gave less current than the 160u unit. Devices that must match keep
  the unit's finger width.
- **The predistortion fit jumped between solutions.** The magnitude fit has mirror-pair minima of
  equal cost. ``scripts/synth.py`` starts from nine points and keeps the best fit nearest the
  prototype, with g2 below g4.
- **Ringing hidden by the output format.** ``wrdata`` writes eight digits, which buried a 0.1 % residual
  on a microampere of bias. The step bench writes the output less its operating-point value.
- **Input noise above 2 nA.** The kit's weak-inversion pMOS at 1 uA gives about 1.8 times 2qI of white
  noise, partly from a gate-current term, so the core alone gives about 2.2 nA at tt. The inverters
  carry half of it. This row is open. The figures so far, all from the schematic at ss_hot:

  .. list-table::
     :header-rows: 1

     * - Netlist
       - Run
       - Noise
     * - thin-oxide 2u/16u sinks, ideal bias line
       - plain ngspice, bench fixture
       - 2.87 nA
     * - thick-oxide 4u/4u cascoded sinks
       - signoff run
       - 2.99 nA
     * - thick-oxide 12u/12u cascoded sinks
       - signoff run
       - 2.79 nA

     * - revised core: NMOS inverters, two sinks, I_B of 0.8 uA
       - ``signoff sim ... noise --corner ss_hot``
       - 1.62 nA

  None of the first three was a change aimed at noise. Running the inverters at half the branch current
  gave 2.45 nA in a plain ngspice run with an ideal bias line, which is not enough on its own. The
  revised core below meets the row.

Revised filter core
-------------------

We rebuilt the core with NMOS inverters (a degenerated unit under its own cascode line ``icasc``), the
pMOS copies into the inverter diodes and the output copy cascoded from ``pcasc``, two sink units at
INT3 and a branch current of 0.8 uA. Figures are from plain ngspice decks on the schematic unless a
``signoff sim`` run is named.

- **A weak-inversion inverter unit has no room for its cascode.** A diode whose gate sits on its
  cascode's drain needs Vgs for both devices. The sg13_lv_nmos unit of W/L 10 to 15 has a Vgs of
  0.08 V at ff_hot (0.6 uA, source at the rhigh drop), so its unit sat 0.1 V into triode and the
  inverter gain read 1.46. Tying the diode's gate to its own drain instead kept every device
  saturated but lost 4 % of gain at every corner, because the diode's drain moves with the signal
  and the kit's lv NMOS has a gm/gds of only 24 at that Vds. The unit is now 1u/4u (W/L 0.25),
  whose Vgs is 0.28 V at ff_hot and code 0, under a 4u/2u cascode, with 136 kOhm of rhigh (1u by
  92u). The icasc diode is four cascodes wide, which sets the diode cascode's Vds near 0.06 V and
  its copies' unit drains 5 to 28 mV above the diode's. gm R is 1.3 at tt (gm/ID 12), and the drop is
  0.19 V at ss_cold, code 63.
- **Inverter lag and gain.** Measured on one inverter with its pMOS cascoded feed, its real copies
  and 30 fF of wiring, at the current expected after calibration (0.78, 0.80, 1.0, 0.64 and 0.78 uA from
  tt to ff_hot, 0.6 uA at the crossing; AC gain at 10 kHz, lag from the phase at 100 kHz):

  .. list-table::
     :header-rows: 1

     * - Corner
       - INV2, INV4 (two copies)
       - INV3 (three copies)
       - Copy over input
     * - tt
       - 23.8 ns
       - 27.8 ns
       - 0.998
     * - ss_cold
       - 25.8 ns
       - 29.8 ns
       - 0.998
     * - ss_hot
       - 25.7 ns
       - 29.8 ns
       - 0.997
     * - ff_cold
       - 21.8 ns
       - 25.7 ns
       - 0.999
     * - ff_hot
       - 22.9 ns
       - 27.1 ns
       - 1.001
     * - ff, 1.1 V, 70 C, code 0
       - 25.3 ns
       - 30.0 ns
       - 1.003

  ``scripts/synth.py`` takes the tt values. Inside the core at tt the inverter passes 0.994 of its
  input, because the diode's unit drain still moves by the signal over the cascode's gm.
- **DC gain of -6.21 dB.** The inverters (0.994) and the pMOS copies lose about 2 % along the ladder
  at every corner. A 20u/20u device beside the output copy adds it back. The DC gain is now -5.99 to
  -6.06 dB at the calibrated codes of the five corners. A narrow 3.2u/2u device did the same at tt
  but tracked the corners by 1.7 %. Over the 30 mismatch samples of ``signoff sim ... ac --corner tt``
  the DC gain spans -6.21 to -5.84 dB (sigma 0.087 dB) and the ripple 0.92 to 1.08 dB, at the codes of
  the present replica (54 to 62).
- **pcasc sink out of headroom.** At ss_cold, code 63, the pcasc stack leaves its line at 0.26 V.
  An inverter unit copy with its resistor and cascode sat in triode there and the stack ran 10 %
  short. The sink is a plain 10u/1u mirror, which is saturated from 0.12 V.
- **A wider pcasc diode raised its Vsg.** Widening the 16u/2u single-finger diode to 32u or 64u, or
  narrowing it to 8u, raised the copies' Vsd, against the square law. The diode stays at 16u/2u
  against 8u/2u cascodes. A cascoded copy's Vsd is then 0.21 V (ff_hot, code 0) to 0.33 V (ss_cold,
  code 63), against 0.18 and 0.36 V on its diode.
- **Pre-bias too slow from one diode.** Four integrator gates other than INT3 hold about 230 pF, which
  one diode at I_DAC charges in 80 to 100 us. pstart is now sixteen unit diodes with a sink of 16
  I_DAC that is on only while ``cal_start`` is high. When the pre-bias opens, 17.5 us after reset
  release, the gates sit at 279 to 281 mV of Vsg at tt and 330 to 347 mV at ss_cold, and startup_pct
  is 0.27 % (``signoff sim ... system --corner tt``) and 0.26 % (``--corner ss_cold``).
- **THD three times the estimate.** At the calibrated codes the 50 nA tone gives 0.75 % at tt (code
  26) and 0.91 % at ff_cold (code 5), and 1.83 % at 100 nA at ff_cold, against about 0.24 % and
  0.5 % expected. The inverters pass the second harmonic unchanged. It grows along the ladder, from
  0.23 % of the fundamental in INT1's diode current to 0.75 % in INT5's (tt). The cause is the sign
  with which the node table takes each state. A weak-inversion diode with its capacitor scales its
  time constant by 1/(1 + y/I_B), so a state taken as -V3 instead of V3 flips the sign of its second
  harmonic. ``log_domain_thd_pct`` in ``scripts/synth.py`` integrates the ideal ladder with this law:
  at 50 nA on 0.78 uA the present table x = (V1, -I2, V3, I4, V5) gives 0.68 % at the output and the
  first cut's (V1, -I2, -V3, I4, V5) gives 0.15 %, close to both transistor figures. The first cut's
  signs with NMOS inverters need INV2 and INV4 to feed INT3 beside INV3's dummy term, two sinks each
  at INT2 and INT4 and a pMOS source of 2 I_B at INT3. This is open: the row at 50 nA holds with 9 %
  margin at ff_cold, and the 100 nA stretch row misses.
- **Input noise.** ``signoff sim ... noise --corner ss_hot`` gives 1.62 nA and ``--corner tt`` 1.54 nA,
  both at the codes that the replica reaches while its C_R is still sized for a 1 uA reference (63 and
  58, above the calibrated ones). At ss_hot
  the groups are, in nA2: integrator pMOS 1.97, inverters with their resistors 0.28, sinks 0.03, tree
  0.17, DAC 0.004 and ADC diode 0.15. The largest devices are the cascoded copies into INV4 (0.62 nA)
  and the output copy (0.58 nA). A plain run at ss_hot and code 57 gives 1.61 nA.

Headroom (Vds less the kit's vdsat, smallest of each group) from the operating point of the DAC, tree
and core at a fixed code:

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold, code 63
     - ff_hot, code 0
     - ff, 1.1 V, 70 C, code 0
   * - integrator pMOS diodes and copies
     - 0.26 V
     - 0.065 V
     - 0.064 V
   * - cascoded pMOS copies (unit)
     - 0.24 V
     - 0.087 V
     - 0.077 V
   * - pMOS cascodes into the inverter diodes
     - 0.022 V (Vsd 0.14 V)
     - 0.62 V
     - 0.43 V
   * - inverter diode units
     - 0.22 V
     - 0.043 V
     - 0.043 V
   * - inverter copy units
     - 0.22 V
     - 0.072 V
     - 0.067 V
   * - inverter diode cascodes
     - -0.050 V (Vds 0.064 V)
     - -0.073 V (Vds 0.061 V)
     - -0.073 V (Vds 0.061 V)
   * - inverter copy cascodes
     - 0.061 V
     - 0.68 V
     - 0.49 V
   * - sink units
     - 0.080 V
     - 0.093 V
     - 0.087 V
   * - tree copy into icasc
     - -0.011 V
     - 0.55 V
     - 0.35 V

An inverter copy's unit drain sits 8 mV (ss_cold, code 63) to 28 mV (ff_hot, code 0) above its diode's,
at a Vds of 0.22 V or more. The kit's vdsat is 4 to 5 UT in weak inversion, so the plan's 0.1 V over
vdsat is not reached by the diode cascodes (inside a diode, by design), the pMOS cascodes at ss_cold and
code 63, the sinks and the tree's icasc copy, which then carries 0.9 % less current. Every device
carries its branch current.

Calibration blocks
------------------

- **DAC 21 % high.** The weak-inversion units change their current by 5 % for 0.1 V of drain voltage.
  Every unit is now cascoded from a stacked reference, so each drain sits at the reference unit's own.
- **Step source out of headroom at ff_hot.** A pMOS step into the replica's diode node had no room. The
  step now enters below the sink's cascode, where the drain sits near 0.2 V.
- **Dummy node 3.3 mV off.** A dummy current taken from the step line did not track the replica's
  output. The dummy now gets its current from a twin of the replica diode.
- **Comparison node leaked through its memory.** A plain cascode left the node near 60 MOhm at tt and
  27 MOhm at ff_hot. The memory cascode is regulated, and the node stays above 1 GOhm.
- **Replica recovery between trials.** With 10 reset cycles the replica and the memory were still
  settling from the previous trial's step. The whole circuit ended 4 codes above the trim search at tt
  (2.7 LSB at the node). A trial is now 20 cycles with 14 of reset, and the start-up is 16 cycles, so
  done rises 143.5 us after reset release, inside the 150 us of the specification.
- **Latch offset of 2.4 mV sigma** with a strong tail. A weak tail raises the first stage's gain and
  brought it to about 0.6 mV.
- **Metastable output latch.** The NOR latch sat at its metastable point after the operating point,
  and its Miller load gave the first decision a 5 mV offset. It is now an inverter-buffered NAND latch.
  Benches without a strobe set the latch output with ``.ic`` because it still draws 18 uA at its
  metastable point.
- **pMOS cascodes out of saturation at ss_hot.** The node's peak pushed them 55 mV into triode. The node
  capacitance was raised to 0.6 pF and the cascode bias retuned. The LSB is therefore 2.8 to 3.7 mV and
  not 4.5 mV.
- **Memory loop stability.** The regulated cascode closes a loop that the plan did not have. A 20 nA
  step into the node with the memory sampling first showed a 69 % node overshoot at ss_hot. The
  waveform showed no ringing. The memory switch has only 0.5 V of gate drive at ss_hot, so its
  resistance lets the node run ahead of the 7.35 pF hold capacitor, and both then settle
  monotonically. A second measure, a dip of the node below its final value, read a node that was still
  rising as ringing at tt. The stability row now counts only a swing back past the final value after
  the first overshoot, on the node and on the memory gate, which an underdamped loop shows and a zero
  does not.
- **rbias slowed by the core's line.** With nbias hung on the replica's diode, rbias settled with a
  3 us time constant. The core has its own diode in the tree.

Tools
-----

- A ``meas`` whose name equals a node name overwrites that node's vector in ngspice. Measures carry a
  ``_level`` suffix.
- ``$isunknown`` of a concatenation returns 1 in Icarus when every bit is known. Unknown outputs must be
  tested with a reduction against ``1'bx``.
- ``*`` starts a comment only at the beginning of a SPICE line. Inline comments use ``;``.
