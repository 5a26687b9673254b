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
  margin at ff_cold, and the 100 nA stretch row misses. Less capacitance, below, proposes that table.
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

- **A mismatch sample was two chips.** The kit draws each device's mismatch (``agauss`` on Vth,
  mobility, W and L) in the order in which the deck instantiates it, from the ``.option seed`` that
  signoff writes for each sample (sample N gets seed N). The trim deck placed its code buffers before
  the blocks and the filter decks placed the core first, so one seed gave the DAC and tree different
  devices in the two decks (iref read 0.299574 V against 0.299198 V in sample 1). Every deck of a sample
  now starts with the same instances, DAC, tree, replica and latch, with the core last and every bench
  element after them. The filter decks therefore hold the replica as the controller leaves it. In
  ``signoff sim signoff/batten_ladder.toml ac --corner tt --samples 2`` sample 1 reads iref
  0.29939763 V and rbias 0.6991928 V in both the trim and the AC deck, and sample 2 0.29928495 V and
  0.7012860 V. The ac bench fails when the two decks differ by more than 10 uV on either node.
- **Single devices in the replica's matched pairs.** A device with fingers (ng) or m is one mismatch
  draw, so the replica's sink, its diode and output copy, and its step source and 5/8 copy each
  added 0.5 to 1.1 % to the calibrated edge over mismatch (2.1 % sigma over 30 samples). Each is now
  two strings of two of the old device, which keeps W/L at four times the area. The extra gate area
  on the replica's node moved the search from code 27 to 42 at tt, so C_R was retrimmed to four full
  plates and a 64 um trim plate. It is trimmed for the present core, on which the edge at tt is
  102.42 kHz at code 26 and 103.26 kHz at code 27, so 103 kHz lies at code 26.7. The search now
  crosses at code 27.4 and ends at 27. The edge over the 30 samples at tt
  (``signoff sim signoff/batten_ladder.toml ac --corner tt --samples 30``) now spreads from 98.3 to
  106.1 kHz with a sigma of 1.84 %, against 2.1 % before. The tree's two single diodes are still one
  draw each.
- **Headroom was read at the strobe of the final code**, when the node is back near rest. The trim
  bench now prints the least vds - vdsat of every comparison-node device over the whole first trial
  (code 32) and the whole final trial. A series pair is judged by its drain-side unit, which reads
  lower than the pair in weak inversion. The first window run showed three faults (schematic, trim
  deck of this netlist before the fixes below):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Device
       - Least vds - vdsat
       - Cause
     * - ff_cold
       - memory cascode, first trial
       - -16 mV
       - code 32 is far too fast there and pulls the node down
     * - ss_hot
       - output and copy cascodes, final trial
       - 33 to 35 mV
       - the node's peak one time constant after the step
     * - ff_hot
       - memory, both trials
       - -59 mV
       - standing, its drain sits at the amplifier's Vgs

  The node and dummy capacitors were doubled to 1.2 pF, which halves the swing, and the cascode bias
  device was lengthened to 5.5 um to give the four-unit sources their series drop. The first trial at
  ff_cold then leaves 26 mV on the memory cascode and ss_hot 66 mV on the pMOS cascodes. The LSB at
  the node falls to 1.6 to 2.0 mV, so the latch offset of about 0.6 mV is now 0.3 to 0.4 LSB.

  The memory at ff_hot stays 61 mV inside the kit's vdsat and is open. The long lv NMOS has a Vth
  of only 0.13 V there, so Vgs less the vdsat of memory and cascode leaves 44 mV in all. The
  amplifier's Vgs also falls by 21 mV from ff_cold to ff_hot, while the memory's vdsat rises by 67 mV.
  A larger amplifier Vgs would need at least 61 mV more at ff_hot and at most 26 mV more at ff_cold,
  so no amplifier size meets both. The drain is regulated in sampling and hold alike, so the memory
  holds its current, and the node stays above 1 GOhm.

- **Decision noise above 1 LSB.** The trim bench's .noise estimate of the noise that the memories
  sample and hold read 1.53 to 1.82 LSB over the five corners. A larger node capacitance alone does
  not help, because the LSB at the node falls with it. The step was raised from I_B/4 to I_B/2 (step
  source and 5/8 copy at twice the width, cascodes alike), and the node and dummy capacitors to 2.4 pF,
  so the swing and the headroom stay as they were while the signal per code doubles. C_R was
  retrimmed to four plates and a 1.09 pF trim plate for code 27 at tt. The runs, all
  ``signoff sim signoff/batten_ladder.toml trim`` on the schematic:

  .. list-table::
     :header-rows: 1

     * - Netlist
       - Decision noise, LSB rms
       - Least node headroom
       - Memory loop swing back
     * - step I_B/4, node 1.2 pF
       - 1.53 (ff_cold) to 1.82 (ss_hot)
       - -61 mV (ff_hot), 26 mV elsewhere
       - 0.003 %
     * - step I_B/2, node 2.4 pF
       - 0.79 (ff_cold) to 0.95 (ss_hot), 0.84 at tt
       - -61 mV (ff_hot), 23 mV elsewhere
       - 1.08 % (ss_hot)

  The estimate covers the sampled part only. The node's own shot noise integrated over the window
  scales alike and is not in the figure. The extra step current costs about 0.4 uA. The whole-circuit
  code against the trim search was not rerun with this netlist.

- **Decision noise counted in full.** The figure above left out the noise that each node integrates
  while it is open, and it counted the dummy as a copy of the node, although the dummy's twin diode had
  no capacitor and passed its own and its sink's noise unfiltered. The trim bench now gives four parts,
  each from .noise, so the row is an estimate:

  * the held current error of each memory, its gm times the gate noise while it samples,
    held for the 5 us from the memory opening to the strobe;
  * the short-circuit current noise of node and dummy (a current source into each as the input of
    .noise) weighted by (sin(pi f T) / (pi f))^2 over the same window, with the step off and on, and
    the larger of the two taken.

  Both are counted from 1/(2 pi T) = 31.8 kHz and added in power. Slower noise is learnt by the memory
  before it opens and cancels in what the node integrates. Node and dummy share the node's measured
  capacitance. We then made two attempts at the 1 LSB row, all at an iref of 0.8 uA and run with
  ``signoff sim signoff/batten_ladder.toml trim`` on the schematic:

  .. list-table::
     :header-rows: 1

     * - Netlist
       - Corner, code
       - Held (node, dummy)
       - Integrated (node, dummy)
       - Total, LSB rms
     * - step I_B/2, 2.4 pF node, C_R for 1 uA
       - tt, 55
       - 0.66, 0.79
       - 0.54, 0.61
       - 1.31
     * - 14.7 pF on the twin's gate, C_R of three plates and a 34 um trim plate
       - tt, 29
       - 0.56, 0.61
       - 0.49, 0.52
       - 1.09
     * -
       - ss_hot, 58
       - 0.60, 0.65
       - 0.55, 0.59
       - 1.20
     * - replica and both nodes at 2 I_B, hold and node capacitors doubled, 29.4 pF on the twin,
         C_R of six plates and a 33 um trim plate
       - tt, 25
       - 0.44, 0.48
       - 0.40, 0.42
       - 0.87
     * -
       - ss_hot, 53
       - 0.49, 0.53
       - 0.45, 0.48
       - 0.97
     * -
       - ss_cold, 24
       - 0.66 (combined)
       - 0.58 (combined)
       - 0.88
     * -
       - ff_cold, 7
       - 0.62 (combined)
       - 0.52 (combined)
       - 0.81
     * -
       - ff_hot, 26
       - 0.64 (combined)
       - 0.60 (combined)
       - 0.88

  The first row is the previous netlist, whose search at 0.8 uA ran to code 55 at tt and 63 at
  ss_hot, so it is not a trimmed figure. The third netlist is the present one. It adds about 4 uA of
  supply at tt (another I_B in the replica, its output copy, the twin and the dummy, and half an I_B in
  the step and its copy) and 64 pF of cap_cmim (114 pF in all). The finger width mattered here: the doubled cascodes were
  first drawn as single 32 um fingers, which carry less current per width in the kit's model, and the
  output pair then sat 37 mV inside its vdsat at tt (code 41). Two 16 um fingers restored it.

- **Recovery from the previous trial.** The trim bench started every trial from the operating point, so
  the 14 reset cycles were never tested. It now runs two trials with the logic's timing (strobe for the
  whole cycle before reset, the code changed as reset closes) and prints the error at the second strobe
  against a single trial at the same code, once after code 32 and once after the same code. On the
  present netlist (runs as in the table above):

  .. list-table::
     :header-rows: 1

     * - Corner
       - After code 32
       - After the same code
     * - tt
       - 0.62 LSB
       - 0.66 LSB
     * - ss_hot
       - 0.55 LSB
       - 0.59 LSB
     * - ss_cold
       - 0.43 LSB
       - 0.41 LSB
     * - ff_cold
       - 0.42 LSB
       - 0.33 LSB
     * - ff_hot
       - 0.99 LSB
       - 1.09 LSB

  The node always reads high, so the error is mostly a common offset of the trials after the first.
  A plain ngspice run of the previous netlist at tt (code 55 twice) shows the cause. The replica's gate
  is back within 1 uV when the memory opens, but the memory gate is still 55 uV low, which is 0.27 nA.
  Once reset closes the memory follows the replica's output back from about 55 % of its current, with
  a time constant (2 us) close to the replica's own (1.64 us), and two such poles in a row settle as
  (1 + t/tau) exp(-t/tau). The latch's kickback at the end of the strobe (node down 36 mV, dummy up
  18 mV) and the charge sharing with the hold capacitor settle within a few microseconds, so returning
  the node to rest before reset would mend only a small part (not tried). A faster memory loop raises the held noise, since
  both scale with gm/C, and the replica itself leaves about 0.1 LSB after 14 cycles. The fix needs a
  phase that the controller does not give (the replica helped back during the first reset cycles), or
  more reset cycles, which the 150 us does not allow. This is open.

- **Memory headroom at ff_hot.** The memory stays 56 mV inside its vdsat at ff_hot on the present
  netlist. An operating point of the previous netlist at ff_hot and code 54 shows why no resizing
  mends it. In sampling the node sits at the memory's Vgs (0.497 V), and memory and cascode must share
  it, but the memory's vdsat (0.322 V, at a Vth of 0.126 V) and the cascode's (0.130 V) leave only
  45 mV between them. A narrower memory raises Vgs and vdsat almost alike (vdsat is 0.87 of the
  overdrive), and a wider one lowers both. A source resistor lifts the node and the drain together.
  The node must therefore rest above the memory's gate while it samples, and the pMOS cascodes have
  about 115 mV to give at ss_hot. The doubled node capacitance and the longer cascode bias above were
  the first two attempts at this row.

  The third attempt sampled the memory through a level shift, and it was not adopted. A resistor
  (rhigh 0.5u by 42u, about 140 kOhm at tt) sat between the node and the memory switch, and a cascoded
  string of two sink units pulled I_B/2 through it in sampling and hold alike. The memory then learnt
  and held the node current less the same I_B/2, and the node rested 37 mV (ff_cold) to 77 mV (ss_hot)
  above the memory's gate. The memory carried 1.5 I_B, and its amplifier went from 0.5u to 0.4u (one
  finger) to lift the memory's drain by about 35 mV. A 0.22 pF plate on the shift node took the
  switch's channel charge. Every part was repeated on the dummy node. Three netlists failed on the way, each found with
  ``signoff sim signoff/batten_ladder.toml trim`` and plain ngspice decks of the same trials:

  * a 400 kOhm resistor for I_B/4 with 5.4 pF across it and 8 pF of hold capacitance. The capacitor
    kept the hold capacitor in the loop, but with the resistor it forms a slow pole-zero pair, and the
    second trial read 5 LSB low at ss_hot;
  * a 230 kOhm resistor for I_B/2 with nothing across it. The resistor parts the node from the hold
    capacitor, gm R reached 2.7 at ss_hot (res_wcs and code 56), the loop rang (4.1 % on the
    memory_stability figure) and the second trial read 6.8 LSB low there;
  * the same without the plate on the shift node. The switch's charge pulled the shift cascode 70 mV
    into triode for a moment when the memory opened (-49 mV at ff_hot).

  The resistor was therefore made as small as ff_cold allows, where the first trial pulls the node
  about 20 mV down against the memory cascode. The trim bench on the schematic, adopted netlist against
  the level shift (the previous figures at tt, ss_cold, ss_hot and ff_cold come from the last
  ``signoff run`` of that netlist, at ff_hot from a rerun):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code
       - Node headroom
       - Decision noise
       - Recovery
       - Memory loop swing back
     * - tt
       - 27, 28
       - 20.7, 21.0 mV
       - 0.87, 0.83 LSB
       - 0.67, 0.30 LSB
       - 0, 0 %
     * - ss_cold
       - 26, 26
       - 22.1, 21.9 mV
       - 0.89, 0.84 LSB
       - 0.42, 0.87 LSB
       - 0, 1.18 %
     * - ss_hot
       - 55, 56
       - 21.2, 21.1 mV
       - 0.98, 0.91 LSB
       - 0.61, 0.63 LSB
       - 0, 0.25 %
     * - ff_cold
       - 8, 9
       - 13.8, 6.5 mV
       - 0.81, 0.76 LSB
       - 0.43, 0.36 LSB
       - 0, 0 %
     * - ff_hot
       - 28, 28
       - -56.0, 17.2 mV
       - 0.84, 0.77 LSB
       - 1.05, 0.76 LSB
       - 0, 0 %

  With the level shift the least headroom was the memory cascode in the first trial at ff_cold and the
  memory itself at ff_hot, every code stayed within one of the previous search, and the held noise fell
  because the memory runs at less current. The loop settled more slowly at ss_cold, where the resistor
  is largest, so recovery there doubled. The four crossings met every row with it (17.0 mV least at
  ff 1.1 V 70 C, trim_agrees 0 there). Two faults then stopped it:

  * the whole ``signoff run`` on it could not finish the step bench. ngspice stopped with "Timestep
    too small" at the end of the reset edge (2.0002 us) at two of the five corners (tt among them),
    at 7 of the 20 mismatch samples, and the trim search of tt sample 20 stopped the same way at 15.0 us. A copy of
    the step deck ran through with the old replica, and with the level shift less its 0.22 pF plate,
    but not with a 1 pF plate, which points to the plate on the switched node, and the plate cannot go
    because of the third failure above;
  * a review with 20 fixed seeds at tt (operating point, memories sampling) found the node-dummy
    offset sigma raised from 1.21 to 2.13 mV, or 0.9 to 1.6 LSB. The resistor's drop mismatches by
    about 1.1 % of 55 mV, and the memory at 1.5 I_B turns the output copy's mismatch into more Vgs. It
    would add an estimated 1.2 % to the calibrated edge's 1.84 % sigma.

  The replica is therefore back at the netlist before this attempt, and the row stays open with
  -56 mV at ff_hot. A wider resistor (2u by 168u, about 0.27 % sigma) and a shift sink from four units
  would answer the offset, and a switched node that ngspice can take would need another way to absorb
  the switch charge (for example a larger dummy switch); neither was tried.

- **C_R at 0.8 uA.** With C_R trimmed for 1 uA the search at 0.8 uA ran to code 55 at tt and to 63 at
  ss_hot. The present C_R (six plates and a 33 um trim plate, 45.7 pF for the doubled replica) ends the
  search at code 25 at tt, 24 at ss_cold, 53 at ss_hot, 7 at ff_cold and 26 at ff_hot, which leaves 10 codes at the top and 7 at
  the bottom. It was trimmed on the first cut of the mirror tree and the core, so it moves by about a
  plate when the revised ones land.

- **C_R retrim against the ripple band.** Since the trim plates took off the extracted wiring, the
  calibrated edge sits 1 to 4 % above 103 kHz. We tried a C_R smaller by about 1.5 % (trim plate
  24.5 um in place of 33 um) with ``signoff sim signoff/batten_ladder.toml ac`` at the five corners
  (extracted core, trim search). The searched codes fell by one to two and the edges moved from
  101.85 to 106.62 kHz to 100.89 to 105.19 kHz, but the ripple at ss_cold rose from 1.05 to 1.22 dB
  and at ss_hot from 1.03 to 1.09 dB. At every corner the last passband peak stands 0.32 to 0.51 dB
  above DC, at 92 to 98 kHz, so a lower edge brings it into the 1 to 90 kHz band. Over mismatch at tt
  that would push the 1.33 dB worst sample towards the 1.5 dB limit, so the plate was left at 33 um.
  The edge can be centred once the last peak's excess is taken out of the ladder (predistortion with
  the extracted core's own lags and gains).


Corner crossings
----------------

``make crossings`` runs trim and ac at four crossings that CI does not run, and the system bench at
ff_hot_low. The corners are defined in ``scripts/crossings.toml``, outside ``signoff/``. The ac and
system benches simulate the extracted core, the other blocks are schematics. The figures below are
from the final netlists (trim plates from the extracted wiring, the replica without the level shift).
The target ends in CROSSINGS FAIL on two rows, both listed in the pending list:

- **trim_agrees at ff_hot_low.** The whole circuit calibrates to code 31 against the trim search's 29,
  which gives 2 against the limit of 1. The two-trial case reads the final trial 1.11 LSB high there,
  the largest recovery error of any corner or crossing, so the search in the logic ends higher. The
  edge at the logic's code is 107.48 kHz and still meets its row. This belongs to the recovery item.
- **node_headroom at ff_hot_low.** The memory is 55.8 mV inside its vdsat, as at ff_hot.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Edge
     - Ripple
     - Least node headroom
     - DAC headroom at code 63
     - Recovery
   * - ss_cold_high (ss, 1.3 V, 0 C, slow passives)
     - 25
     - 102.80 kHz
     - 1.05 dB
     - 21.0 mV
     - 91 mV
     - 0.76 LSB
   * - ff_hot_low (ff, 1.1 V, 70 C, fast passives)
     - 29
     - 105.83 kHz
     - 0.96 dB
     - -55.8 mV (memory)
     - -43 mV (cell5)
     - 1.11 LSB
   * - ss_hot_fast_passives (ss, 1.1 V, 70 C)
     - 34
     - 105.50 kHz
     - 0.98 dB
     - 21.2 mV
     - 3.6 mV (cell5)
     - 0.53 LSB
   * - ff_cold_slow_passives (ff, 1.3 V, 0 C)
     - 25
     - 103.11 kHz
     - 1.02 dB
     - 20.3 mV
     - 38 mV
     - 0.68 LSB

Code and edge are those of the trim search and the ac bench. Attenuation at 300 kHz was 57.4 to
59.0 dB, the decision noise 0.86 to 0.91 LSB and the memory loop's swing back 0 %. At ff_hot_low the
whole circuit calibrated in 143.5 us with a tone gain of -6.72 dB, the bias at done 0.05 % from its
settled value and a start-up error of 0.20 %. The least tree headroom, with the start-up sink left
out because it is off during the search, was 59 to 95 mV.

The level shift of the third headroom attempt met every row at the four crossings (17.0 mV least
node headroom and trim_agrees 0 at ff_hot_low), but it was taken out for the reasons given under
Calibration blocks.

Drawn core
----------

Failures met while the Magic script of the core was brought to a clean DRC and LVS. Each was
found by ``signoff extract`` or ``signoff run signoff/ladder_core.toml --only drc`` on the
script's own GDS.

- **Plates clamped to 30 um.** The kit's Magic generator for cap_cmim limits w and l to 30 um and
  only prints a warning. The script passes ``wmax 75 lmax 75``, which is the kit's largest MIM
  (5625 um2), so that a unit plate of 67.3 um is drawn as asked.
- **rhigh was no device.** Magic writes the rhigh body without EXTBlock (111/0) and nSD (7/0), so
  the extraction saw a bare poly wire. ``scripts/rhigh_marks.py`` copies the pSD shape of every rhigh
  body onto both layers after Magic has written the GDS, and ``make layout`` runs it.
- **pSD too close to the gate ends.** With gate contacts on top only, the generator pulls its guard
  ring up to the open gate ends, which breaks pSD.i and pSD.j (0.30 um). The ring is set 1.0 um
  from the devices.
- **Via on the guard ring.** A via1 on the ring's own metal1 had too little enclosure (V1.c). It sits
  on a metal1 patch just outside the ring, clear of the first strip.
- **Short gates.** For the 0.13 um pre-bias switches the generator's gate via puts metal2 0.12 um
  from the strips (M2.b) with too little area (M2.d). These gates are contacted without the
  generator's via, and the contact is raised on metal1 before it goes up.
- **Node lines in pieces.** Each plate column has its own metal4 line for every node, and at first
  nothing joined the columns, so LVS found every node split. Metal3 links under the array join the
  lines of a node, and Metal5 bridges join the bottom plates of a row to vdd.
- **Node wiring ten times the estimate.** With every metal4 line running the full height of the
  array at a 1.5 um pitch, the extracted wiring of the integrator nodes came to 1.13 to 1.42 pF,
  against the 100 fF that the schematic assumed. The lines now end at their last via and sit 4 um
  apart, which gives 0.78 pF (int4) to 1.15 pF (int3), about half of it to vdd through the plates'
  bottom Metal5. The plate trims must take this load off each capacitor. Figures from
  ``signoff extract signoff/ladder_core.toml ladder_core``.
- **Total MIM area above the kit's recommendation.** The kit's recommended rule MIM.gR allows
  174800 um2 of MIM on a chip. The first drawn core held 286656 um2, of which 67318 um2 were
  dummies. With the narrow ring and the inner dummy cells described below it holds 223696 um2,
  which the filter plates set, so DRC of the core reports MIM.gR until the filter capacitance
  itself is lowered.
- **Single-finger units.** The inverter units (1u/4u), the sinks (12u/12u) and the pMOS cascodes
  (8u/2u) have one finger each in the netlist, and their fingers are drawn as such, because the
  kit's model depends on finger width. Their rows therefore put the first unit (the diode) in the
  middle and the others on alternate sides, and the two sinks simply side by side, with dummies at
  both ends. Only rows with an even number of fingers per unit are exactly common-centroid. The
  inverters' resistors, which set their gain, are split into two series halves and are.
- **Dummy cells without MIM needed slits.** Once the MIM was taken out of the inner dummy cells,
  their 68.5 um squares of Metal5 and TopMetal1 broke Slt.c (30 um at most without a slit), from
  which MIM exempts a plate. Both layers are drawn as a 20 um frame instead.
- **A floating Metal5 bridge.** The bridge across the column gap between two trim plates touched
  neither, since trim plates sit inset, and ngspice hung an ``rfloat`` resistor on it. A gap with a
  trim plate on both sides gets no bridge.
- **Output cascode drain beside INV3's.** Every other finger of the cascode row is mirrored, so
  drains face each other in pairs 0.51 um apart, and iout's faced inv3's (3.0 fF). The output
  cascode now comes first in the row, with its drain facing a dummy's.

Dummies, trunks and plate map
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We reworked the array and the wiring of the core for less MIM and a stop band set by the ladder.
Unless said otherwise, figures are from ``signoff extract signoff/ladder_core.toml ladder_core``
(LVS matched, extracted netlist ``build/extracted/ladder_core.spice``) on the GDS of ``make
layout``, and the MIM areas were summed per plate instance over layer 36/0 of
``build/layout/ladder_core.gds`` with KLayout (``make layout`` prints the same sums in
``build/layout/magic.log``).

The dummy ring keeps the array's gaps around the outer plates (1.5 um of Metal5, 2.7 um from MIM to
MIM), its Metal5 bridges and its channel islands, but its MIM is 2.0 um wide instead of 20 um. This
is the narrowest plate whose edge is drawn like a unit plate's: TopMetal1 at its least width of
1.64 um (TM1.a), set 0.18 um inside the MIM on both sides, with Metal5 0.6 um outside it. The MIM
rules alone would allow 1.14 um (MIM.a), but the TopMetal1 would then overhang the MIM edge that
faces the array. Every outer edge of a filter plate thus sees a MIM, TopMetal1 and Metal5 edge at
the same spacing as an inner edge does. The kit's Magic generator draws no plate narrower than
2.0 um either.

The five inner dummy cells (four corners and one beside the trim plates) hold no MIM. Each keeps
the outline of a unit cell's Metal5 and TopMetal1, its tab and its island, all on vdd, so the
TopMetal1 of a neighbouring plate still faces a vdd edge at the array's spacing, the Metal5
bridges of the row land on metal, and the node lines under the channel see the same islands as
elsewhere. What a neighbour loses is the MIM edge on that side, which bears on how its MIM is
etched rather than on its wiring.

.. list-table:: cap_cmim of the drawn core
   :header-rows: 1

   * - Part
     - Before, um2
     - After, um2
   * - Unit plates (45 of 67.3 um)
     - 203818
     - 203818
   * - Trim plates (5)
     - 15519
     - 15554
   * - Inner dummy cells (5)
     - 22646
     - 0
   * - Edge ring
     - 44672
     - 4323
   * - Total
     - 286656
     - 223696

The core's outline went from 393.9 x 872.6 um to 357.9 x 836.6 um. The total is still
48896 um2 above MIM.gR. ``signoff run signoff/ladder_core.toml --only drc`` reports MIM.gR and no
other rule (density and antenna rules are not run on the core).

On the first drawn core the iout trunk ran 0.56 um beside INT2's node line for about 650 um. The
trunks are now packed leftwards from the rows with at least 2.5 um between a trunk and any node line
(edge to edge), and the iout trunk comes last, furthest from the rows, between two vss trunks that
run its full length. Only the metal3 links of the node lines cross it, near the port. In its row the iout track is the first one,
with the vdd track of the row beside it as far as it reaches.

.. list-table:: Extracted coupling from iout, fF
   :header-rows: 1

   * - Net
     - Before
     - After
   * - int2
     - 57.66
     - 0.12
   * - inv3
     - 17.91
     - 0.00
   * - iin
     - 10.09
     - 0.38
   * - int3, int4, int5
     - 0.18, 0.19, 0.20
     - 0.86, 0.86, 0.68
   * - int5_to_iout_drain
     - 1.34
     - 0.43
   * - pcasc
     - 0.53
     - 0.57
   * - inv2, inv4, icasc, ncasc, nbias, pstart, start_b
     - 0.79 in all
     - 0.00
   * - Other nets
     - 2.50
     - 0.17
   * - vss
     - 9.02
     - 120.09
   * - vdd
     - 43.53
     - 44.67

With iout cleared the attenuation at 1 MHz on the extracted core reached 90.3 dB (tt, code 27). To
find what held it there, we reran the ac bench's deck by hand with chosen couplings of the
extracted core moved to vss at both ends. Grounding every signal-to-signal coupling gave 94.9 dB,
and grounding only the 15.7 fF between iin and int5 gave 99.1 dB. That coupling came from five
cell edges where an INT1 plate sat beside an INT5 plate, whose top plates couple by about 3 fF an
edge, and it bypasses the whole ladder. The plate map now never puts an iin plate next to an int5
plate (``plates_apart`` in the script), which leaves 3.2 fF between the two nets. Every
capacitor's centroid stays within 0.15 cells of the array centre, as before.

The new map moved the extracted wiring of iin by -0.082 pF and of int4 by +0.056 pF, so the node
loads in ``scripts/synth.py`` were set again from the extracted core and the trim plates recomputed
with it. A second extraction with the new trims moved no node by more than 1 fF.

.. list-table:: Extracted wiring and trim plates
   :header-rows: 1

   * - Node
     - Wiring before, pF
     - Wiring after, pF
     - Trim before, um
     - Trim after, um
   * - iin
     - 0.855
     - 0.773
     - 59.86
     - 60.31
   * - int2
     - 0.782
     - 0.738
     - 55.50
     - 55.74
   * - int3
     - 1.063
     - 1.072
     - 62.51
     - 62.46
   * - int4
     - 0.758
     - 0.814
     - 42.01
     - 41.54
   * - int5
     - 0.933
     - 0.937
     - 56.42
     - 56.42

The whole filter, from ``signoff sim signoff/batten_ladder.toml ac --corner C --samples 0`` with the
extracted core and the other blocks as schematics, before (at commit c4aa68a) and after. The
attenuation is read below DC from the bench's AC table (``ac_code*.txt``).

.. list-table:: ac bench before and after
   :header-rows: 1

   * - Corner
     - Ripple, dB
     - Edge, kHz
     - 300 kHz, dB
     - 500 kHz, dB
     - 1 MHz, dB
   * - tt, before
     - 1.001
     - 103.84
     - 58.4
     - 67.1
     - 71.1
   * - tt, after
     - 1.013
     - 103.89
     - 63.7
     - 84.4
     - 97.0
   * - ff_hot, before
     - 0.976
     - 106.62
     - 57.3
     - 66.1
     - 70.1
   * - ff_hot, after
     - 0.985
     - 106.66
     - 62.6
     - 83.5
     - 96.4
   * - ss_cold, after
     - 1.033
     - 102.67
     - 64.2
     - 84.6
     - 96.4

At ss_cold, the worst corner for ripple, the earlier figures were 1.05 dB and 102.61 kHz (see the
table of the Verilog-A model section).

The dummy resistors at both ends of each resistor row have both ends on vss, and they extract as
such. The ``rfloat`` resistors that ngspice adds to the extracted core sit elsewhere. Magic gives
the body of every rhigh segment (26 in all) a node of its own, which carries only capacitance (about
8 fF to vss and a fraction of a fF to the lines above), and the floating bridge above was the 27th.
The bodies cannot be tied without shorting the resistors, so 26 ``rfloat`` resistors of 1e15 Ohm
remain, one on each body.

Both planted faults of the core still act on the revised script. With
``tests/faults/short_centre_capacitor.patch`` applied, ``signoff sim ... ac --corner tt`` gave a
ripple of 3.14 dB against the row's 1.5 dB. With ``tests/faults/sink_cascode_on_one_unit.patch``,
``signoff extract`` reported that the layout does not match the schematic.

Tools
-----

- A ``meas`` whose name equals a node name overwrites that node's vector in ngspice. Measures carry a
  ``_level`` suffix.
- ``$isunknown`` of a concatenation returns 1 in Icarus when every bit is known. Unknown outputs must be
  tested with a reduction against ``1'bx``.
- ``*`` starts a comment only at the beginning of a SPICE line. Inline comments use ``;``.

Extracted core in the benches
-----------------------------

- **Noise entries with no device.** On the extracted core ngspice lists ``rfloat`` resistors of its
  own in the core, at nodes with no DC path such as the extracted rhigh bodies, and the
  noise bench stopped at an entry that named no device. These entries form their own group in the
  printed breakdown (4e-14 nA2 at ss_hot). The input noise on the extracted core is 1.62 nA at ss_hot
  (``signoff sim signoff/batten_ladder.toml noise --corner ss_hot``).
- **A diode of eight devices.** Magic extracts every finger of the 160u/2u unit as its own device, so
  the start-up figure found eight diodes on each integrator gate and stopped. It now sums the fingers
  and requires the same count on every gate. On the extracted core at tt the start-up error is
  0.49 % and the edge 103.27 kHz (``signoff sim ... system --corner tt``), against 104.45 kHz on the
  schematic, because each integrator node carries 0.78 to 1.15 pF of extracted wiring where the
  schematic assumed 100 fF.
- **Trim plates set for 100 fF of wiring.** The extracted core carries 0.76 to 1.06 pF of wiring on
  each integrator node, so C2 was 2.3 % high against C3's 0.9 %, and the ripple at ss_cold read
  1.21 dB. The node loads in ``scripts/synth.py`` now hold the extracted wiring, and the five trim
  plates were set again from it (two passes, the second changing no plate by more than 0.5 um). On
  the extracted core ``signoff sim signoff/batten_ladder.toml ac`` gives a ripple of 1.00 dB at tt
  (1.05 dB before) and 1.05 dB at ss_cold (1.21 dB before), with the edge at 103.84 kHz and
  102.61 kHz. The whole ``signoff run`` then gave a ripple over mismatch of 1.33 dB
  (1.48 dB before). The calibrated edge rose by about 1.4 % (107.41 kHz at ff_hot against 105.95 kHz),
  since the wiring no longer slows the core while C_R is unchanged. A C_R retrim from the whole
  circuit's codes would centre it again and is on the pending list.

- **Step and distortion decks stopped at the reset edge.** In the CI run of commit 08ff41b, with the
  mode-off restoration in every filter deck and the redrawn core, the step bench stopped at the
  memories' reset edge (timestep too small at 2.0002 us) at four corners and 16 of 20 samples, and
  the thd bench's operating point failed at ss_cold. With the restoration left out of both decks the
  step bench ran at tt, ss_cold and ff_cold and thd at ss_cold (0.765 % at 50 nA), but the step bench
  still stopped at ff_hot. With a 2 ns reset edge in the step deck it ran at ff_hot (5.4e-5 %) and tt
  (5.2e-5 %). The restoration stays in the ac, noise, supply, trim and whole-circuit decks, so the
  locked rows of those benches see its mode-off load on iin. Found late, so the cause inside the
  restoration was not looked for.

Less capacitance
----------------

The drawn core holds more cap_cmim than the 174800 um2 that the kit recommends for a whole chip
(MIM.gR). Each time constant is C n UT / I, so the levers are the branch current and the inversion
level. We built one revised core on the schematic, which is the first recorded attempt at the MIM.gR
item. It met the capacitance and every row we ran at the five corners except ripple over mismatch
(1.875 dB worst of 30 samples on the schematic, 1.640 dB with the estimated wiring, against 1.5 dB), and
its operating point failed the thd bench at tt. A revision that loses a locked row is not adopted, so
the netlists in ``blocks/`` remain the 0.8 uA core, and this section records the attempt. Its netlists stay in
the history at the commits named below (last a55dcfe), merged without their changes. It changed the
following:

- the nominal branch current I_B fell from 0.8 to 0.5 uA. iref stayed at 0.8 uA, because the DAC's fixed
  excess at ff_hot (45 to 70 nA) would grow as 1/iref, and ``mirror_tree`` gave the core's lines (the
  core diode that sets nbias, icasc and pcasc) 5/8 of I_DAC;
- the state signs were x = (V1, -I2, -V3, I4, V5) with NMOS inverters, so that the integrators' second
  harmonics cancel at the output;
- the inverter unit was 1.24u/8u with 218 kOhm of rhigh (1u by 147u), at the current density of the old
  1u/4u unit at 0.8 uA and four times the area of a unit narrowed with the current, against copy mismatch;
- ``predistort`` chose among the fits of equal magnitude by THD, and the plates were set for the
  measured inverter lags.

Sign table
~~~~~~~~~~

A weak-inversion diode with its capacitor follows g_j dx_j/dt = (1 + s_j x_j) f_j(x), so the sign s_j with
which the table takes state j sets the sign of its second harmonic. With the signs above every inverted
coupling is a sink:

.. list-table::
   :header-rows: 1

   * - Node
     - pMOS copies in
     - Inverter copies in
     - Fixed units
     - Copies of its mirror
   * - INT1 (C1)
     - none (the photodiode sinks the signal)
     - INV2
     -
     - to INT2
   * - INT2 (C2)
     - INT1, INT3
     - INV2 (its dummy term)
     - 2 sinks
     - to INV2
   * - INT3 (C3)
     - none
     - INV3 (its dummy term), INV2, INV4
     - source of 2 I_B
     - to INT2, to INT4, to INV3
   * - INT4 (C4)
     - INT3, INT5
     - INV4 (its dummy term)
     - 2 sinks
     - to INV4
   * - INT5 (C5)
     - none
     - INV4
     -
     - to INT4, output
   * - INV2, INV3, INV4 (NMOS diodes)
     - INT2, INT3, INT4
     -
     -
     - INV2 and INV4 three copies each, INV3 one

Every node balances with unit ratios (INT2: 1 + 2 = 3, INT3: 3 = 1 + 2). With a source P and sinks S at
each of INT2 and INT4 the diode currents are y1 = y2 = y4 = y5 = P/2 and y3 = 2S - P/2, the only
solution while the mirrors are saturated. Of the sixteen tables worked out with NMOS inverters (the
log-domain model at 50 nA on 0.406 uA), this one had the least THD (0.30 % against 1.33 % for the
previous table) and needs no inverter of state 1 or 5. The next best needs INV1, INV5, six sinks and
four units of source.

The source is two integrator units whose gates sit on their own pMOS diode in the core, fed by one
sink unit on nbias and ncasc, so that sinks and source follow one line. A low-passed line of its own
was rejected, because a long pMOS measures 0.7 to 1.8 MOhm, which put its pole near 1 to 2 kHz, added
resistor noise, settled in about 1 ms after a supply ramp at ss_cold and leaked up to 142 pA of gate
current.

Predistortion and THD
~~~~~~~~~~~~~~~~~~~~~

The magnitude fit of ``predistort`` has four minima whose ripple and edge agree within 0.001 dB and
0.01 kHz, and whose cost differs by 1.3 %, but whose THD differs by up to a factor of three. A drive on a
DC equal to its peak, as a photodiode without restoration gives, ranks them differently from a
zero-mean one. ``predistort`` therefore keeps, of the fits within 5 % of the best cost, the one whose
worse THD of the two drives is least (``log_domain_thd_pct`` with an offset, 50 nA on 0.4 uA). The
locked THD rows keep the zero-mean drive. At the lags of the built inverter (below):

.. list-table::
   :header-rows: 1

   * - Fit (g1 .. g5)
     - THD zero mean
     - THD on DC
   * - 1.330, 1.099, 2.696, 1.062, 3.285 (kept)
     - 0.251 %
     - 0.116 %
   * - 3.285, 1.062, 2.696, 1.099, 1.330
     - 0.658 %
     - 0.515 %
   * - 1.848, 1.378, 3.505, 0.782, 1.958
     - 0.399 %
     - 0.665 %
   * - 1.958, 0.782, 3.505, 1.378, 1.848 (the old rule, nearest the prototype)
     - 0.566 %
     - 0.313 %

We kept the unit, sg13_lv_pmos 160u/2u, in weak inversion (gm/I of 31 /V at tt). Units nearer moderate
inversion (80u/4u, 48u/6u, 26u/12u) save capacitance at the same current but narrow gm's tuning range
to 0.78 to 1.28 and less, take 38 to 146 mV more Vsg at ss_cold, and need an EKV law in the model.
0.5 uA leaves THD at 100 nA well under 1 %, while 0.45 uA came to 0.699 % on the Verilog-A model at
ff_cold. A lower current with the previous signs gave 1.21 % at 50 nA at 0.5 uA.

The attempt
~~~~~~~~~~~

Unit sizes of the attempt:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Count
   * - Integrator unit, sg13_lv_pmos
     - 160u/2u, ng=8
     - 5 diodes, 8 copies, source of 2 units and its diode
   * - pMOS cascode on pcasc (into INV2, INV3, INV4 and the output)
     - 8u/2u
     - 4
   * - Inverter unit, sg13_lv_nmos, with rhigh in its source
     - 1.24u/8u, rhigh 1u by 147u (218 kOhm)
     - INV2 and INV4 a diode and three copies, INV3 a diode and one copy
   * - Inverter cascode on icasc
     - 2.5u/2u
     - 10
   * - Sink unit (sg13_hv_nmos) under its cascode on ncasc
     - 12u/12u under 4u/1u
     - 2 at INT2, 2 at INT4, 1 feeding the source's diode
   * - icasc bias (``mirror_tree``)
     - one inverter unit with its rhigh under a 10u/2u diode (ng=4), at 5/8 of I_DAC
     -
   * - DAC input mirror (``mirror_tree``)
     - 8u/10u in 1 um fingers, the core, icasc and pcasc copies 5u/10u
     -

The plates are set by ``scripts/synth.py`` with C_unit = 24.2 pF (the unit's gm at tt, code 27, of
15.2 uS times the time unit), the predistorted g above, each node's device load at tt and code 27 on
the schematic (1.72, 1.99, 4.03, 1.99 and 3.75 pF) and the extracted wiring of the previous core
(0.773, 0.738, 1.072, 0.814 and 0.937 pF), and C1 less the photodiode's 10 pF:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Value
     - Unit plates of 67.3 um
     - Trim plate side
   * - C1
     - 19.70 pF
     - 2
     - 63.67 um
   * - C2
     - 23.86 pF
     - 3
     - 47.90 um
   * - C3
     - 60.13 pF
     - 8
     - 61.56 um
   * - C4
     - 22.89 pF
     - 3
     - 40.56 um
   * - C5
     - 74.80 pF
     - 10
     - 67.05 um

That is 26 unit plates and five trims, 134040 um2 of filter plates (201.4 pF) against 219337 um2 before.

**Inverter lag.** One inverter on transistors with its cascoded pMOS feed, its copies into held nodes,
and the DAC and tree at the corner's code (plain deck, gain at 10 kHz and lag from the phase at
100 kHz, against the feed's gm). At tt, code 27, the lag is 87.8 ns for INV2 and INV4 and 57.5 ns for
INV3 without wiring, and 112.6 and 82.3 ns with 60 fF on the inverter net, with a gain of 0.994.
``LAG_NS`` holds 112.6, 74.0 and 112.6 ns, for 60 fF of wiring on INV2 and INV4 and 40 fF on INV3,
which the drawn core must confirm. With 60 fF the lag of INV2 is 117.8 ns at ss_cold, 116.9 ns at
ss_hot, 106.8 ns at ff_cold and 108.3 ns at ff_hot, each at its corner's code and current. The lag is
0.070 of the time unit, four times the old one, so each 10 ns on INV2 and INV4 moves the ripple by
about 0.09 dB (``synth.py``).

**Figures.** ``signoff sim signoff/batten_ladder.toml BENCH --corner C --samples 0 --schematic`` at
commit 0057a59 (the ac figures at 2808727, with the same core and two pseudo-resistors on nbias; thd at
ff_cold before the bench's shunt was tried). The
schematic has neither the node wiring nor the inverter wiring that the plates and lags are set for, so
its ripple is high and its edge about 2 % high. The rows "wired" add the wiring of ``synth.py`` (node
wiring and 60, 40 and 60 fF on the inverters) to the schematic, in a plain deck of the ac bench's
circuit at the code of its trim search.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ripple
     - Edge
     - DC gain
     - At 300 kHz
     - At 500 kHz
     - At 1 MHz
     - Ripple, edge wired
   * - tt
     - 27
     - 1.245 dB
     - 105.71 kHz
     - -6.00 dB
     - 62.8 dB
     - 84.9 dB
     - 90.7 dB
     - 1.006 dB, 103.46 kHz
   * - ss_cold
     - 26
     - 1.170 dB
     - 104.61 kHz
     - -5.98 dB
     - 63.0 dB
     - 84.3 dB
     - 88.9 dB
     - 0.982 dB, 102.63 kHz
   * - ss_hot
     - 55
     - 1.193 dB
     - 103.66 kHz
     - -6.03 dB
     - 63.3 dB
     - 85.1 dB
     - 90.4 dB
     - 0.985 dB, 101.72 kHz
   * - ff_cold
     - 8
     - 1.318 dB
     - 108.17 kHz
     - -5.98 dB
     - 62.2 dB
     - 84.5 dB
     - 91.1 dB
     - 1.109 dB, 105.53 kHz
   * - ff_hot
     - 28
     - 1.359 dB
     - 108.30 kHz
     - -6.08 dB
     - 62.0 dB
     - 84.6 dB
     - 92.3 dB
     - 1.156 dB, 105.69 kHz

The codes leave 8 at the bottom (ff_cold) and 8 at the top (ss_hot), so C_R stays as it is. The wired
edge spans 101.7 to 105.7 kHz, within the row's 97 to 110 kHz but about 0.6 % outside the revision's
103 kHz plus or minus 2 % at ff_cold and ff_hot. Its centre is 103.7 kHz, so a C_R trim alone would
not bring both ends in.

Other benches on the schematic (same command):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
   * - thd, ff_cold (code 8)
     - 0.244 % at 50 nA, 0.586 % at 100 nA
   * - thd, tt (code 27)
     - 0.192 % at 50 nA, 0.451 % at 100 nA, with ``rshunt=1e14`` in the bench's options (see the failures
       below); the bench as committed fails its operating point here
   * - noise, ss_hot (code 55)
     - 1.264 nA: integrator pMOS 0.983, source 0.224, inverters 0.076, sinks 0.130, tree 0.097, DAC 0.003,
       ADC diode 0.092 nA2
   * - noise, tt (code 27)
     - 1.127 nA
   * - supply, tt
     - 21.9 uA (core 7.90, tree 5.41, replica 8.59)
   * - step, tt
     - residual ringing 5.6e-5 %
   * - system, tt
     - code 28 (trim search 27), done at 143.5 us, states at done 0.90 % from settled, bias at done
       0.10 %, tone gain -6.68 dB, edge 106.64 kHz
   * - system, ss_hot
     - code 56, done at 143.5 us, states at done 0.58 %, bias at done 0.075 %, tone gain -6.73 dB, edge
       104.38 kHz
   * - model, tt, wired schematic
     - edge 104.69 kHz against 103.50 kHz on the transistors (1.16 %), ripple 0.99 against 1.01 dB, DC
       gain -5.81 against -6.00 dB; fitted lags 119.5 ns (INV2, INV4) and 76.6 ns (INV3)

The model bench cannot run on the plain schematic, because it takes the inverter nets' wiring from the
simulated core, so it was run on a copy of the project whose core schematic carries the wiring above.
The largest noise devices at ss_hot are the output copy (0.44 nA), the source's diode (0.39 nA) and
the copies into INV4 and INV2 (0.34 and 0.30 nA). The states at done sit 0.90 % from their settled
values at tt against the row's 1 %.

**Headroom.** Vds less the kit's vdsat from the operating point of the DAC, tree and core at a fixed
code, plain deck, schematic (smallest of each group):

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold, code 63
     - ff_hot, code 0
   * - integrator pMOS diodes, copies and the source
     - 0.251 V
     - 0.047 V
   * - cascoded pMOS copies (unit)
     - 0.232 V
     - 0.076 V
   * - pMOS cascodes into the inverter diodes and the output
     - 0.055 V
     - 0.645 V
   * - inverter diode units
     - 0.197 V
     - 0.034 V
   * - inverter copy units
     - 0.206 V
     - 0.062 V
   * - inverter diode cascodes (inside the diode)
     - -0.051 V
     - -0.073 V
   * - inverter copy cascodes
     - 0.090 V
     - 0.706 V
   * - sink units at INT2, INT4 and the source's feed
     - 0.113 V
     - 0.123 V
   * - sink cascodes
     - 0.396 V
     - 0.737 V
   * - tree copy into icasc
     - 0.003 V
     - 0.654 V
   * - tree icasc diode
     - 0.224 V
     - 0.019 V

Every device that must be saturated is, but with less room than at 0.8 uA in two places: the uncascoded
pMOS copies and the source at ff_hot and code 0 (0.047 V, against 0.065 V before), and the inverter
diode unit there (0.034 V, against 0.043 V). The tree's copy into icasc has 3 mV left at ss_cold and
code 63 (-11 mV before).

**Mismatch.** ``signoff sim signoff/batten_ladder.toml ac --corner tt --samples 30 --schematic -j 2``:
the ripple over mismatch misses the row.

.. list-table::
   :header-rows: 1

   * - Core
     - Ripple (30 samples)
     - DC gain
     - Edge
     - Codes
   * - schematic
     - 1.025 to 1.875 dB, sigma 0.208 dB, 3 above 1.5 dB (worst sample 8)
     - -6.136 to -5.750 dB
     - 102.24 to 109.39 kHz
     - 23 to 30
   * - schematic with the wiring of ``synth.py``
     - 0.927 to 1.640 dB, sigma 0.163 dB, 1 above 1.5 dB (sample 8)
     - -6.136 to -5.750 dB
     - 100.00 to 106.86 kHz
     - 23 to 30

The second run is the same command on the copy of the project whose core carries the estimated wiring.
Sample 8 keeps its gain (-5.98 dB) and edge (104.7 kHz), so its excess is the Q of one section. On
single devices at tt and 0.5 uA (20 seeds, plain deck) a 160u/2u pMOS copy carries its diode's current
within 0.48 % (sigma) and an uncascoded inverter copy, unit and rhigh, within 0.77 %, with about three
quarters of the inverter's variance from the resistors (six seeds, on the built inverter). The linear
ladder of ``synth.py`` with these errors on every copy and dummy term gives a ripple sigma near 0.06 dB,
less than half of what the transistors show, so the main source of the spread has not been found. Sample 8
of the wired run has its INV2 copies 0.8, 1.5 and 2.9 % above their diode and INV4's dummy copy 1.7 %
below (operating point of its ac deck).

Attempts at the row with this core:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - Worst ripple over 30 samples
   * - commit 0057a59 (rhigh 1u by 147u)
     - the command above, schematic
     - 1.875 dB (sample 8)
   * - commit 0057a59 with the estimated wiring
     - the same command on the wired copy
     - 1.640 dB (sample 8), sigma 0.163 dB
   * - the wired copy with every inverter and icasc resistor 2u by 294u (same 218 kOhm, twice the area),
       not committed
     - the same command
     - 1.592 dB (sample 8), sigma 0.151 dB, nominal 1.021 dB

Failures met while building it:

- **Operating point with the INT3 source.** With the source's diode fed from nbias, the operating point
  of every filter deck failed Newton and gmin stepping and was reached by source stepping, which
  stopped within reltol but 0.06 to 1.5 mV off on the bias lines. The ac bench then saw iref and
  rbias differ from the trim deck's by 56 uV (tt, ff_cold) to 1.53 mV (ss_cold) and stopped, and the
  thd bench's operating point failed at its reltol of 1e-5. The trouble needed both the source's feed
  on nbias and the gigaohm low-pass: with an ideal current into the source's diode, a thin-oxide feed
  unit, or the bypass closed, Newton converged at once. With one pseudo-resistor in place of four
  (20 MOhm at ff_hot, 0.4 GOhm at ss_cold, pole 16 to 320 Hz) every corner converged directly at the
  default reltol, and at 1e-5 in plain decks. The tree's noise at ss_hot is 0.097 nA2 with it. Two in
  series converged at the default reltol but not at 1e-5 (ff_cold), and the same total resistance in
  longer devices behaved as four. This is not solved: the thd bench's transient (reltol 1e-5, the
  latch held by .ic) still fails its operating point at tt. With ``rshunt=1e14`` added to the bench's
  options tt converged (0.192 %, below) but ff_cold then failed, and without it ff_cold gave 0.244 %.
  The bench is left as it was, so ``thd`` fails at tt on this netlist. Nodesets on the states did not
  help, and a nodeset on the source's diode alone did in the tt deck, which points at the source's
  diode starting far from its bias. Every Newton failure seen needs the source's diode fed from
  nbias, and the DC balance itself is well conditioned. With the cascode of the source's feed unit
  taken out (its drain on the source's diode, commit 9041eb5) every corner converged in plain decks
  at reltol 1e-5 and the thd bench ran at tt (0.171 % at 50 nA, 0.410 % at 100 nA) and ff_cold
  (0.209 % and 0.518 %), but the step bench's operating point (reltol 1e-5, vntol 1e-9) then failed
  at tt. That netlist also gave ripples of 1.116 (tt), 1.080 (ss_cold), 1.115 (ss_hot), 1.136
  (ff_cold) and 1.234 dB (ff_hot) on the schematic with edges of 103.85 to 108.64 kHz, noise of
  1.268 nA at ss_hot and 1.132 nA at tt, and 21.9 uA at tt. Its feed unit runs at a Vds near 0.9 V
  against the sinks' 0.26 V, which raises the source against the sinks. The cascode is back, as the
  revision asks, so the thd bench fails at tt and the step bench passes.
- **Fits of equal magnitude dropped.** The first ``predistort`` with the THD choice kept only fits
  within 0.1 % of the best cost and so never saw the fit of least THD, whose cost is 1.3 % higher at
  the same ripple and edge. The tolerance is now 5 %.

Open items:

- ripple_mismatch misses (1.875 dB on the schematic, 1.640 dB with the estimated wiring, against
  1.5 dB). The thd bench fails its operating point at tt (above). Every other row run here is met on
  the schematic.
- The lags and the node wiring are estimates until the drawn core is extracted. The model's INV2 lag
  fitted on the wired schematic (119.5 ns) already differs from ``LAG_NS`` by 6 %, so the trims and
  ``LAG_NS`` must be set again from the extracted core.
- ``tests/faults/inverter_copy_half_resistor.patch`` applies to the new netlist (73.5 um against
  147 um). To stand in for the drawn core, the model bench was run at tt on the wired copy and the
  patch was applied to that copy's schematic after the bench had written its netlist, so the
  transistors kept the whole resistor and the model lifted the half one. The model's INV4 gain read
  1.219 and its edge 108.39 kHz against 103.50 kHz, an error of 4.73 % against the row's 3 %. The
  run on the drawn core is still to be made.
- The whole IP's MIM is still above 174800 um2 with the replica (76089 um2) and the tree.

Drawn attempt
~~~~~~~~~~~~~

The layout script of the attempt (kept in the history with its netlist, last 0ace103) drew the core of
the less-capacitance revision: six pMOS mirror rows (the five
integrators and the INT3 source with its own diode), five sink units in one row (two at INT2, two at
INT4 and the source's diode), three inverters of 1.24u/8u units with 2.5u/2u cascodes and 1u by 147u
rhigh, and 26 unit plates with five trims. Unless said otherwise the figures come from ``signoff
extract signoff/ladder_core.toml ladder_core`` on the GDS of ``make layout``, with the netlist of the
core at commit fbda00f (the same core as 267a75c), and the MIM areas from KLayout over layer 36/0 of
``build/layout/ladder_core.gds``, split per plate instance.

The plates form a 5 by 7 array. Every capacitor keeps the 2 um ring and the frame-only inner dummy
cells of the previous core, and no INT1 plate shares an edge with an INT5 plate.

.. list-table:: Plate map, top row first (t marks a trim plate, a dot a dummy cell)
   :header-rows: 0

   * - C5
     - C3
     - C5
     - C4
     - .
   * - C5
     - C5
     - C2
     - C5
     - C3
   * - C3
     - t5
     - t2
     - C2
     - C3
   * - C1
     - .
     - t1
     - t3
     - C1
   * - C3
     - C4
     - t4
     - .
     - C3
   * - C3
     - C5
     - C4
     - C5
     - C5
   * - .
     - C2
     - C5
     - C3
     - C5

The trim plate that is the largest share of its capacitor (C1's, 31 %) takes the centre cell, the
others the cells nearest to it. Each centroid lies within 0.15 cells of the array centre (C2 0.14, C4
0.11, C3 0.09, C5 0.13 along the diagonal, C1 0). A trim plate under 1 % of its capacitor would take a
leftover cell instead, and an odd plate count with no partner takes a zero-sum triple of its own.

.. list-table:: cap_cmim of the drawn core
   :header-rows: 1

   * - Part
     - Previous core, um2
     - Revised core, um2
   * - Unit plates
     - 203818 (45)
     - 117762 (26)
   * - Trim plates
     - 15554 (5)
     - 16279 (5)
   * - Edge ring
     - 4323
     - 3246
   * - Total
     - 223696
     - 137287

The total is 37513 um2 under MIM.gR, and ``signoff run signoff/ladder_core.toml --only drc`` finds
no violation. It reports only that the pending MIM.gR row of ``signoff/pending`` no longer matches a
failure. The outline shrank from 357.9 by 836.6 um to 357.9 by 541.3 um (0.194 mm2), with every
transistor under the plates.

Failures met while drawing it:

- **Rows taller than the array.** Stacked as before, the rows of the revised core came to 652 um
  against about 512 um of plate array, mostly because of the longer rhigh. The rows now stand in two
  stacks under the array: the pMOS mirrors, pre-bias switches and sinks on the left with their
  trunks packed leftwards, the inverters, pMOS cascodes and output copy on the right with their
  trunks packed rightwards (208 and 440 um tall). A net with rows in both stacks gets a trunk in each,
  joined by a metal3 link just below the stacks at a 3 um pitch.
- **Inverter diodes coupled through the stack links.** With the pMOS cascodes in the left stack, each
  inverter diode ran on two trunks and a 250 um link beside the others. A first drawing, checked by
  LVS against a draft of the revised netlist with the same devices and connections, extracted 78 fF
  from inv2 to inv3 and 65 fF from inv2 to inv4, with 0.20 to 0.26 pF of wiring on each diode node.
  The cascodes now sit in the inverter stack under INV2, whose rows are drawn upside down, so every
  diode trunk stays inside its stack and short. Only the copies into the inverters cross between the
  stacks, each between two vss trunks.
- **Trim plates off centre.** Placed after the odd counts' triples, the trims landed two cells out
  and C2's centroid sat 0.21 cells off. They are now placed first, as described above.
- **Stop band held by the output copy's drain.** The first extraction on the committed netlist gave
  84.2 dB at 1 MHz (``ac``, tt) against 90.7 dB with the schematic core in the same deck. We reran the
  bench's deck by hand (tt, code 27) with parts of the extracted capacitance removed. Removing only
  the 0.23 pF from the output copy's drain (int5_to_iout_drain) to vdd and vss gave 91.2 dB, removing
  only its couplings to signal nets did not help (82.7 dB), and holding pcasc with 1 nF gave 89.9 dB.
  This points to pcasc, on which the other three cascodes put the earlier states' signal, and which
  the supply capacitance at the output cascode's source turns into output current. The drain had
  crossed to the right stack on a trunk and link between vss trunks. The output mirror and its trim
  device now stand in the right stack next to the cascodes, and the drain takes the outermost track of
  its rows with iout beside it and no shield, which left 79 fF on it and gave 88.1 dB. The inverter
  diodes lost their shield trunks too, which had added up to 25 fF of vss each.
- **Long tracks in the inverter stack.** Its rows stood flush left, so the tracks of its narrow rows
  ran 50 to 120 um side by side to the trunks, and inv3 and inv4 carried 68 and 97 fF. The rows of
  that stack now stand flush right, which gives 50 and 82 fF, and 89.7 dB at 1 MHz (tt).

.. list-table:: Extracted wiring of the revised core, pF (largest couplings in fF)
   :header-rows: 1

   * - Node
     - Total
     - To vdd
     - To vss
     - Largest couplings
   * - iin
     - 0.399
     - 0.238
     - 0.074
     - int2 52.9, int3 16.8, inverter copy drains 2.4
   * - int2
     - 0.518
     - 0.269
     - 0.072
     - int3 62.5, iin 52.9, int5 18.7, own copy drain 12.4
   * - int3
     - 0.848
     - 0.498
     - 0.114
     - int2 62.5, int4 59.3, int5 37.6, source 23.1
   * - int4
     - 0.551
     - 0.293
     - 0.071
     - int5 76.5, int3 59.3, own copy drain 12.6, int2 11.3
   * - int5
     - 0.767
     - 0.497
     - 0.104
     - int4 76.5, int3 37.6, int2 18.7, output copy drain 11.3
   * - inv2
     - 0.076
     - 0.015
     - 0.023
     - icasc 8.5, own devices' drains about 5
   * - inv3
     - 0.050
     - 0.013
     - 0.012
     - own devices' drains about 5, inv2 3.5
   * - inv4
     - 0.082
     - 0.018
     - 0.021
     - pcasc 12.6, own devices' drains about 5
   * - output copy drain
     - 0.078
     - 0.042
     - 0.011
     - int5 11.3, iout 5.8, icasc 4.4, pcasc 1.2
   * - iout
     - 0.097
     - 0.030
     - 0.059
     - output copy drain 5.8, pcasc 0.5, others under 0.2

The integrator nodes carry 0.40 to 0.85 pF of wiring against 0.74 to 1.07 pF on the previous core,
so the trims set from the old figures leave the edge high (104.31 kHz at tt). ``WIRING_PF`` in
``scripts/synth.py`` now holds these totals. The inverter diodes carry 76, 50 and 82 fF, against the
60, 40 and 60 fF with which the lags in ``LAG_NS`` were measured. iin to int5 is 1.5 fF.

.. list-table:: ac bench on the extracted core (``signoff sim signoff/batten_ladder.toml ac --corner C --samples 0``)
   :header-rows: 1

   * - Corner
     - Code
     - Ripple, dB
     - Edge, kHz
     - 300 kHz, dB
     - 500 kHz, dB
     - 1 MHz, dB
   * - tt
     - 27
     - 0.945
     - 104.31
     - 64.2
     - 85.7
     - 89.7
   * - ff_hot
     - 28
     - 0.949
     - 106.68
     - 63.2
     - 85.1
     - 91.5
   * - ss_cold
     - 26
     - 0.966
     - 103.37
     - 64.5
     - 85.1
     - 87.6

Magic gives each of the 26 rhigh segments a body node of its own, as before, so 26 ``rfloat``
resistors remain in the extracted core.

Both planted faults of the core were rebased. With ``tests/faults/short_centre_capacitor.patch`` (C3
drawn with 5 of its 8 plates), ``signoff sim ... ac --corner tt`` gave a ripple of 3.42 dB against
the row's 1.5 dB. With ``tests/faults/sink_cascode_on_one_unit.patch`` (every sink cascode on the
first sink unit's drain), ``signoff extract`` reported that the layout does not match the schematic.

Verilog-A model
---------------

``model/batten_ladder.va`` writes the five lossy integrators of ``ladder`` in ``scripts/synth.py`` as
node equations with ``ddt``. Each integrator diode carries ``ib exp((Vsg - vsg) / (n UT))`` with
``n UT = ib / gm``, so the model keeps the log-domain law of the transistors. Each inverter is one pole
on its feed, ``lag dz/dt + z = gain y``, and its copies sink ``z`` from the nodes of the node table.
iin and iout are current ports as on the core, and iin is INT1's gate, so the bench's 10 pF photodiode
adds to C1 as it does on the transistors.

The model bench (``benches/model.py``) takes its table from block runs at each corner:

- **Unit.** The DAC and tree drive one sink unit into one integrator diode, lifted by instance name from
  ``blocks/ladder_core.spice``. One operating point a code (0 to 63) gives ``ib``, ``gm`` and ``vsg``.
- **Inverters and output copy.** The same diode's gate drives the pMOS feed of each inverter and the
  output copy, all lifted from the schematic. Every inverter copy drains into a metered integrator
  diode held by a large capacitor, as the plates hold the node in the core, and the output copy into
  the ADC diode of the filter bench. The inverter nets carry the wiring of the simulated core (every
  capacitor on that net in ``$SIGNOFF_NETLIST``, coupling counted as grounded). Gain and lag are fitted
  from 10 kHz to 1 MHz against the unit's gm times its gate voltage, so the feed copy and its cascode
  are part of the inverter, and a copy's gain is averaged over its inverter.
- **Node capacitance and loss.** The simulated core (extracted) is opened so that its state and inverter
  nets are ports. At the searched code every such net is held by 1 uF, and each state net in turn is
  released and fed by a test current. C is the imaginary part of its admittance over omega, read at
  10 kHz, 100 kHz and 1 MHz (they must agree within 2 %). This holds the plates at the corner's cap
  model, the drawn wiring, and each device's own gate and junction load at its operating point. The
  real part beyond the unit's gm (0.2 to 0.6 % of gm) is the node's loss, from the copies' and
  switches' drains. The photodiode's capacitor is left out of C1.

The table (``model_table.csv`` in the bench's run folder) has one row a code, with the node capacitance
and loss of the searched code on every row, and the sink count at INT3 from the schematic.

Results of ``signoff sim signoff/batten_ladder.toml model --corner C --samples 0 -j 1``, run by
``make model-records`` at commit a98d3f9. The transistor figures are from the ac bench's deck on the
extracted core with the other blocks as schematics, the model figures from the model at the same code.
Each corner took 1 min 35 s to 1 min 55 s on one core (trim search about 30 s, unit and inverter runs
about 60 s).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Edge, transistors
     - Edge, model
     - Edge error
     - Ripple, transistors / model
   * - tt
     - 27
     - 103.84 kHz
     - 103.80 kHz
     - 0.03 %
     - 1.00 / 1.02 dB
   * - ss_cold
     - 26
     - 102.61 kHz
     - 102.70 kHz
     - 0.09 %
     - 1.05 / 1.18 dB
   * - ss_hot
     - 55
     - 101.85 kHz
     - 101.88 kHz
     - 0.03 %
     - 1.03 / 1.16 dB
   * - ff_cold
     - 8
     - 106.27 kHz
     - 106.14 kHz
     - 0.13 %
     - 1.00 / 1.00 dB
   * - ff_hot
     - 28
     - 106.62 kHz
     - 106.43 kHz
     - 0.17 %
     - 0.98 / 0.96 dB

The DC gain agrees within 0.07 dB. The model's attenuation at 300 kHz is about 6 dB above the
transistors' (64.6 against 58.4 dB at tt). The model has no coupling between nodes (the drawn core
has 65 fF from iin to int2 and 10 fF from iin to iout, for example), and we have not shown how much of
the difference that makes.

Failures met while the bench was built:

- **Inverter gain from a linear fit.** Fitting ``1/H`` to ``(1 + j w tau) / k`` read a gain of 0.995
  where the magnitude at 10 kHz was 0.992, because the inverter is not one pole above 1 MHz. The lag
  now fits the tangent of the phase against omega, and the gain the magnitude with that pole taken out.
- **Inverter lag without the drawn wiring.** With schematic devices alone the lag at tt, code 27, was
  33.7 ns (INV2, INV4) and 37.6 ns (INV3). The extracted core carries 42, 63 and 85 fF on inv2, inv3 and
  inv4 (inv4 has 23 fF to iin), which with the other inverter nets gives 50.3, 59.9 and 61.6 ns. These
  lags are taken from the unit's gate and hold the feed's cascode, so they are not the quantity in
  ``LAG_NS`` of ``scripts/synth.py``.
- **Ripple high without node loss.** With the capacitance alone the model's ripple was 0.2 dB above
  the transistors' at ss_cold and ss_hot (1.25 against 1.05 dB) and its DC gain 0.12 dB high, with
  edge errors of 0.13 (tt), 0.18, 0.17, 0.08 and 0.17 %. Each node's measured loss brought the ripple
  to within 0.13 dB and the DC gain to within 0.07 dB.

The planted fault ``tests/faults/inverter_copy_half_resistor.patch`` gives one INV4 copy's resistor in
the schematic the length of one drawn half. The drawn core is unchanged, the model's INV4 gain reads
1.31 (1.28 at ff_cold), and the model misses the transistors by 6.89 % at tt and 6.16 % at ff_cold (the
two corners run on a patched copy).

Records on the model
~~~~~~~~~~~~~~~~~~~~

``make model-records`` (outside CI) runs the model bench at the five corners into ``build/model_records``
and then sweeps the model with each corner's table. It writes three files under ``doc/records``, each
beginning with the command, date and commit that made it:

- ``model_edge_code.csv``: edge, ripple from 1 to 90 kHz, attenuation at 300 kHz and DC gain at every code
  and corner. The node capacitance is that of the corner's searched code at every code. Below about
  code 16 at tt the edge falls under 90 kHz, so the ripple column there holds the roll-off.
- ``model_spread.csv``: the edge at tt's code held at every corner (82.8 to 126.1 kHz) beside each corner
  at its own code (101.9 to 106.4 kHz), with the transistors' edge at that code.
- ``model_thd.csv``: THD at 20 kHz from 10 to 200 nA peak at the five corners, each at its searched
  code. At 50 nA the model gives 0.61 % (ss_hot) to 0.87 % (ff_cold), and at 100 nA 1.22 % to 1.75 %,
  against 0.86 % and 1.74 % at ff_cold that the last signoff run gave for the thd bench on the
  transistors (not rerun here).

The model is compared with the transistors on the edge only at each corner's searched code.

Datasheet
---------

- **A code that the logic never held.** The calibration plot read the code from the six pin voltages
  at every time point, and showed a spike to 48 where code 32 became 16, because the pins switch a
  few picoseconds apart and one time point fell between them. The reader now keeps the last code at
  which every pin lay within 10 % of a rail.
- **No waveform from the system bench.** The whole-circuit transient wrote no table, so the
  calibration could not be plotted from a signoff run. The bench now writes ``system_wave.txt`` with
  ``rst_n``, ``done``, the code pins, the comparison and dummy nodes and the output current, after
  every measure. At tt it printed the last signoff run's calibration time, code and tone gain
  (143.5 us, code 28, -6.67 dB) and an edge of 104.71 kHz
  (``signoff sim signoff/batten_ladder.toml system --corner tt``).

Calibration logic
-----------------

The controller is checked in Icarus by two testbenches that ``benches/logic.py`` compiles and runs
with the RTL. ``tb/cal_sar_tb.sv`` answers each trial from a target code with a behavioural replica
and latch, which reads high when the trial code is at or below the target. It predicts every output
cycle by cycle from the number of edges since reset release or restart, and compares the co-simulation
wrapper's vector with the controller's outputs on every cycle. It runs:

- a search from reset, then every target from 0 to 63 from hold through recal,
- recal raised in every cycle of a search, from the first start-up cycle to done,
- a recal held high for 300 cycles, which must restart the search only once,
- rst_n asserted with the step on, at the strobe and in the fast tail, where every output must be at
  its reset value 1 ns later with no clock edge,
- hold phases in which the latch output toggles every cycle, while done and the code must not move,
- the restoration window (``cal_restore``): open from reset release through the search and 256 cycles
  past done, opened again for 256 cycles by a request on ``sample`` (three edges of latency, as recal),
  restarted by a request inside the window, opened once by a request held for 296 cycles, and left
  unchanged by a request during a search.

Done must rise 143.5 us after rst_n is released at a falling clock edge, and 144.5 us after recal
rises at a falling edge (two synchroniser stages and the edge register). cal_limit must be high at
codes 0 and 63 only. ``tb/cal_sar_reset_tb.sv`` asserts rst_n from an unknown level before the first
clock edge, runs two searches and a reset in the middle of a trial with recal high through the
release, and counts every output bit of both modules that is ever unknown after the first reset.

The flow (``flow/run_flow.py``, ``make flow``) runs the kit's stock ORFS flow on ``rtl/cal_sar.sv``
with the slow and fast Liberty corners and a 5 % derate set in ``flow/constraint.sdc``, since the
platform has no derate file of its own. LVS of the routed controller is not claimed, because the
flow's ``make lvs`` fails as installed and no other LVS is run on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - bench_failures
     - 0
     - RTL in Icarus, ``signoff sim signoff/batten_ladder.toml logic --samples 0``
   * - reset_unknowns
     - 0
     - RTL in Icarus, same run
   * - setup_slack_ns
     - 798.0
     - routed layout with the flow's own RC extraction, ``signoff sim ... flow --samples 0``
   * - hold_slack_ns
     - 0.244
     - same run (0.2439 ns)
   * - route_violations
     - 0
     - same run

Figures are from the controller with the restoration window. The earlier flow bench took 72 s of wall
time with two cores, with 33 flip-flops. The window adds seven (the request's three-stage synchroniser,
``cal_restore`` and three more bits of the sequencer's counter), and the flow inserts 93 hold buffers.

- **Hold slack of 0.08 ns.** With HOLD_SLACK_MARGIN at 0.1 ns the worst hold path after routing was
  the removal check of the internal reset at the fast corner. A margin of 0.25 ns gives 0.244 ns.
- **Hold repair out of buffers.** A separate nine-bit window counter with asynchronous reset added 13
  flip-flops, and the hold repair at CTS stopped at its buffer limit (101 buffers, RSZ-0060) with 59
  endpoints to mend, most of them removal checks on reset pins and short synchroniser paths. Without
  the counter's reset it failed the same way (69 endpoints). The window is now timed by the
  sequencer's own counter, which is idle in hold, so only seven flip-flops are new. Setup slack 798.0 ns,
  hold slack 0.2439 ns, no route violations.
- **Slack rounded in the report.** The final report prints slack with two decimals, so a miss of
  4 ps would read -0.00 and pass a bound of zero. The bench takes both slacks from the flow's metrics
  file, which keeps full precision, and uses the report only to confirm that both corners were timed.
- **Duplicated start values.** The reset branch and the recal restart assigned the same eleven
  registers. Both now call one task that assigns constants only, so Yosys still infers flip-flops
  with asynchronous reset. The testbench gave 0 failures before and after, and Yosys proved the
  two versions equivalent (equiv_make, equiv_simple and equiv_induct after async2sync).

DC restoration
--------------

A photodiode only draws current out of ``iin``, so every real input carries DC. The ladder's own DC
solution then runs INT1, INT3, INT4 and INT5 at I_B plus half of the DC and INT2 at I_B less half of
it, and the replica never sees it. On the landed IP the edge at tt and code 27 moved from 103.7 kHz at
zero DC to 106.4, 111.0 and 114.9 kHz at 100, 300 and 600 nA (AC deck of the extracted core with only
the photodiode's DC changed, not rerun here). That is about 2.6 % for each 100 nA, so 1 % of edge is about 38 nA of
DC left at ``iin``.

``blocks/dc_restore.spice`` is a sampled current memory at ``iin``. While its window is open, a loop
sources the photodiode's mean current into ``iin`` until INT1's diode carries its zero-input bias
I_B. The window then closes and the source's gate is held on a capacitor. A continuous loop was
rejected: a corner of 1 Hz needs about 5 uF at unity current gain, or 5 nF (19 times the chip's
MIM) with the current divided by 1000, and it would take about 0.8 s to settle from power-up.

Block
~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - Source
     - sg13_hv_pmos 320u/2u (16 fingers) from vdd into ``iin``, gate on ``hold``
     - thick oxide on the held gate; W/L 160 keeps 0.17 V of drain room at ff_hot with 2.8 uA
   * - Standing sink
     - one core sink unit (sg13_hv_nmos 12u/12u on ``nbias`` under the lv cascode on ``ncasc``), hv
       NMOS mode switch 10u/0.45u in its source
     - the source carries I_B beyond the DC, so its gm never falls to zero and an offset of either
       sign can be restored
   * - Sense
     - copy of INT1's unit (sg13_lv_pmos 160u/2u, gate on ``iin``) under a ``pcasc`` cascode, into a
       stacked NMOS diode pair (32 fingers of 1u/16u under 32 of 1u/2u), whose four-finger copy (1/8)
       sinks from the error node
     - the copy's drain sits at INT1's Vsd and the 1/8 copy's drain at its diode's
   * - Reference
     - four core sink units on ``nbias`` (two in series, two such pairs in parallel) pull I_B from a
       stacked lv pMOS diode pair (32 fingers of 2u/4u under 32 of 2u/1u), whose four-finger copy
       sources into the error node
     - INT1's zero-input bias is set by INT3's sinks on ``nbias``, so the reference follows every trial
       code; four units against mismatch
   * - Sample and hold
     - sg13_hv_nmos 4u/0.45u from the error node to ``hold``, 2u/0.45u dummy on ``hold`` in opposite
       phase, four cap_cmim 60u by 60u from ``hold`` to vdd (21.6 pF, 14400 um2)
     - no thin oxide and no pMOS with a terminal above ``hold`` touches it; the capacitor is referred to
       vdd, because one to vss turns each mV of supply into tens of nA at ``iin``
   * - Boost
     - twelve more fingers on each copy (16 of 32 in all), switched onto the error node until done
     - the loop slews four times faster from the vdd that a supply ramp leaves on ``hold``; the last
       256 cycles of the window run at 1/8
   * - Pre-bias
     - a diode of the source's size on a core sink unit, two hv pMOS in series onto ``hold`` (4u/0.45u
       from the diode, 0.5u/0.45u onto ``hold``), their middle node pulled to vss by an hv NMOS
       1u/0.45u outside start
     - a supply ramp leaves ``hold`` at vdd, where an NMOS switch has no gate drive; in hold the switch
       on ``hold`` has its far terminal at vss, and it is narrow because its junction on ``hold`` leaks
       into it from the well

In hold the error node is pulled to vdd, so the open sample switch has its source on ``hold`` and a
negative Vgs. Sense and reference keep running through hold and are switched off only with the mode,
because switching the sinks on ``nbias`` kicks a line whose low-pass takes milliseconds to recover.
With the mode off the pre-bias switches stay on and a pull-up takes ``hold`` to vdd, so the source is
its own thick-oxide mode switch. Every current is a copy of the core's own unit on ``nbias``, so the
block follows I_B and the calibration codes.

While sampling, photodiode DC raises INT1's current by half of it. The sense copy then sinks more from
the error node than the reference sources, ``hold`` falls and the source sources more into ``iin``,
which lowers INT1's current again. The loop gain is L(s) = H1(s) m gm_r / (s C_h), with H1 the
transfer from ``iin`` to INT1's current (0.5 at low frequency, peaking to about 0.8 near the edge in
the prototype's AC), m = 1/8 and C_h the hold node's capacitance (23.0 pF at tt, taken by AC on the
committed block). Four times the first prototype's capacitance at four times its copy ratio keeps the
loop's speed and divides the droop for a given leakage and the noise frozen at each sample by four.

Ports and pins
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Ports (in order)
   * - ``blocks/dc_restore.spice``
     - iin nbias ncasc pcasc mode sample start boost vdd vss
   * - ``blocks/batten_ladder.spice``
     - iin iout iref clk rst_n recal restore sample code0 .. code5 done cal_limit restore_ready vdd vss

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``restore``
     - in, static
     - mode; high turns the restoration on
   * - ``sample``
     - in, asynchronous
     - a rising edge opens the window again for 256 clock cycles (synchronised by the controller)
   * - ``restore_ready``
     - out
     - high while the window is closed; the output is not the filter while it is low

The controller's ``cal_restore`` is high from reset release (and from a recal restart) until 256
cycles after done rises, and for 256 cycles after each request on ``sample``. In the top level the
block's ``sample`` is ``cal_restore`` and ``restore`` (sg13g2_and2_1), its ``start`` is ``cal_start``
and ``restore``, its ``boost`` is ``restore`` and not ``done``, its ``mode`` is ``restore`` through a
buffer, and ``restore_ready`` is ``cal_restore`` through an sg13g2_inv_1. The pre-bias thus runs
during the start-up cycles of every search and the boost through the search, while the bypass of the
``nbias`` low-pass is closed, and the window outlasts done so that the last trial code and the bypass
step are sampled too. The instance is placed after the core in the top level and in
``filter.circuit()``, so that a mismatch seed keeps drawing the same DAC, tree, replica and core.

Benches
~~~~~~~

The command bench ``benches/restore.py`` runs the trim search and then its decks at the trim code
with the mode on:

- a sampling transient at zero DC and at 2 uA, with the window open at the operating point and closed
  at 20 us, which gives the held voltage and the hold step;
- AC at each held point, for ``edge_dc`` and ``ripple_dc`` (10 Hz to 90 kHz). The held point is
  imposed: ``hold`` is brought out of a copy of the block and tied through a 1e12 H inductor to a
  source at the sampled voltage. The inductor only sets the operating point (it resonates near
  0.05 Hz with the hold capacitance and is noiseless), and its DC current is the hold node's leakage,
  which the bench prints and turns into the droop with the source's gm and C_h;
- a tone of 50 nA at 20 kHz on 2 uA, sampled at the operating point, held from 20 us and read after
  150 us more (``thd_dc``). A holding inductor stalls a transient, because L/dt swamps the matrix, and
  the closed loop's operating point fails at the thd bench's reltol of 1e-5, so this deck runs at 1e-4;
- .noise at the held 2 uA point, photodiode noiseless (``noise_dc``), an estimate because the block
  is clocked. The noise that each sample freezes is the rms of the source's current while sampling
  (.noise of ``hold`` from 0.1 Hz to 100 MHz times gm_r); held as independent steps at a re-sample
  rate of 1 Hz, its share in the band is that of a zero-order hold, 2 sigma^2 T sinc^2(pi f T), and
  it is added to the held noise;
- the loop gain while sampling by Tian's double injection at the source's gate (a copy of the block
  with that gate brought out), at zero DC and 2 uA (``restore_stability``), and with the boost on;
- the mode-off edge at 0, 100, 200 and 400 nA and the mode-on edge at 3 and 4 uA (held at the loop's
  operating point with the window open), for the DC ranges. A range that holds at the last run is
  printed as that run's DC, so it is a lower bound.

The closed loop's operating point did not converge from a cold start at ff_cold. The decks with the
window open therefore start from the sampled hold voltage (a ``.nodeset``), and where the sampling
transient itself fails to start, the pre-bias holds ``hold`` at the operating point and is released
at 0.5 us (printed as ``prebiased_zero`` and ``prebiased_2ua``).

``python3 benches/restore.py system`` (bench ``restore_system``) runs the whole circuit with the
controller in d_cosim from a supply ramp with the mode on, at zero DC and at 2 uA, for 436 us. The
``restore_settle`` rows take the net current that the block sources into ``iin`` beyond the DC 1 us
before ``restore_ready`` rises, against the same current of the settled loop (operating point of the
filter deck with the window open, at the code that the logic held). Their limit of 10 nA is a quarter
of the 38 nA that moves the edge by 1 %, which leaves the rest to the static offset and mismatch.
Each run takes about 17 minutes, so these rows are judged at ss_cold and ff_hot only.

As built
~~~~~~~~

Every figure below is from the extracted core with the other blocks as schematics, made by
``signoff sim signoff/batten_ladder.toml restore --corner C --samples 0`` at each corner after
``make all``. The held point of the AC and noise decks is imposed as described under Benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Code (trim search)
     - 27
     - 26
     - 55
     - 8
     - 28
   * - Edge at zero DC and 2 uA, kHz
     - 104.14 and 104.14
     - 103.25 and no value
     - 102.29 and 102.31
     - no value and no value
     - 107.45 and 107.53
   * - ``edge_dc``, %
     - 0.003
     - no value
     - 0.014
     - no value
     - 0.073
   * - ``ripple_dc``, dB
     - 1.004
     - no value
     - 1.104
     - no value
     - 0.971
   * - ``thd_dc``, %
     - 0.721
     - no value
     - 0.584
     - no value
     - 0.634
   * - Noise held, frozen per sample, frozen in band, nA
     - 1.525 and 1.74 and 0.175
     - no value and no value and no value
     - 1.702 and 1.82 and 0.183
     - no value and no value and no value
     - 1.602 and 1.80 and 0.181
   * - ``noise_dc``, nA
     - 1.535
     - no value
     - 1.712
     - no value
     - 1.612
   * - Phase margin at zero DC and 2 uA, deg
     - 78.7 and 68.3
     - no value and no value
     - 78.9 and 69.2
     - no value and no value
     - 79.6 and 68.6
   * - Crossover at zero DC and 2 uA, kHz
     - 7.75 and 20.3
     - no value and no value
     - 7.32 and 17.8
     - no value and no value
     - 7.06 and 20.1
   * - Boosted phase margin at zero DC and 2 uA, deg
     - 64.8 and 61.2
     - no value and no value
     - 63.7 and 60.8
     - no value and no value
     - 59.4 and 56.7
   * - Hold current at 2 uA, fA
     - -1.45
     - no value
     - -0.04
     - no value
     - -7.92
   * - C_h, pF
     - 23.00
     - no value
     - 25.13
     - no value
     - 20.87
   * - Droop at 2 uA, nA/s
     - -3.89
     - no value
     - -0.09
     - no value
     - -21.02
   * - Static offset at zero DC and 2 uA, nA
     - -13.0 and -14.0
     - -24.6 and no value
     - -21.7 and -23.1
     - -13.7 and no value
     - -34.6 and -38.8
   * - Hold step at zero DC and 2 uA, nA
     - 0.005 and 0.014
     - 0.004 and no value
     - 0.004 and 0.010
     - 1.135 and no value
     - 0.005 and 0.016
   * - Mode-off DC range, nA
     - 259
     - no value
     - 400 or more
     - no value
     - 137
   * - Mode-on edge at 4 uA, kHz
     - 104.13
     - no value
     - 102.31
     - no value
     - 107.55
   * - Mode-on DC range (edge within 1 % of zero DC), uA
     - 4 or more
     - no value
     - 4 or more
     - no value
     - 4 or more
   * - Restoration's own noise, nA2
     - 0.108
     - no value
     - 0.118
     - no value
     - 0.110

For the datasheet, from the corners that gave values: with the mode on the edge stays within 1 % of
its zero-DC value up to 4 uA, the largest DC run. The bench's mode-off runs take the trim search's
code, not the code that the whole circuit holds, so the datasheet takes no mode-off DC range from
them. The droop at 2 uA is -0.09 nA/s at ss_hot and
-21.0 nA/s at ff_hot (negative: ``hold`` rises and the source sources less), so one second of hold at
ff_hot moves 21 nA, about 0.55 % of edge; the datasheet's rule is to sample again at least once a
second and after every change of ambient light, which is the re-sample rate of ``noise_dc``. The
noise groups at the held 2 uA point (nA2, tt, ss_hot, ff_hot) are integrators 1.53, 2.00, 1.59,
inverters 0.26, 0.29, 0.37, tree 0.28, 0.33, 0.34, ADC diode 0.12, 0.14, 0.12 and the restoration's
own devices 0.11, 0.12, 0.11, of which the source gives 0.31 nA and the standing sink 0.12 nA at tt.

With the mode off, as every locked row is judged, ``signoff sim signoff/batten_ladder.toml system
--corner tt --samples 0`` met every row (done at 143.5 us, code 28, edge 104.65 kHz, start-up 0.49 %,
bias at done 0.094 %, tone gain -6.675 dB), and the ac bench at tt gave -6.0206 dB, 1.012 dB of
ripple, 63.87 dB at 300 kHz and 103.78 kHz, against 103.89 kHz, 1.013 dB and 63.74 dB on main
before the block was added.

The whole circuit with the controller, from a supply ramp (``signoff sim signoff/batten_ladder.toml
restore_system --corner C --samples 0``), errors against the settled loop at the held code:

.. list-table::
   :header-rows: 1

   * - Corner, DC
     - Code held
     - Error at done
     - Error when the window closes
     - Window after done
   * - ss_cold, zero DC
     - 26
     - +1.33 nA
     - +0.047 nA
     - 256 us
   * - ss_cold, 2 uA
     - 26
     - +10.43 nA
     - +0.000 nA
     - 256 us
   * - ff_hot, zero DC
     - 29
     - +36.49 nA
     - +0.046 nA
     - 256 us
   * - ff_hot, 2 uA
     - 29
     - +36.42 nA
     - -0.003 nA
     - 256 us

At ff_hot the error at done is about +36 nA at both DC values, which the 256 cycles at 1/8
remove; its cause was not examined. Earlier blocks in the same bench: with the pMOS pre-bias alone,
ss_cold at zero DC gave -740.2 nA at done and -37.0 nA at the close, and ff_hot +0.55 and +0.04 nA;
with the boost and the wide pre-bias switch, ss_cold at zero DC gave +1.34 and +0.047 nA.

Design failures met
~~~~~~~~~~~~~~~~~~~

In the prototype (schematic blocks, plain decks):

- **Over-restored by 0.38 uA.** With plain 1/32 mirrors the sense copy settled at 0.602 uA against
  0.785 uA of reference at tt, because the kit's weak-inversion lv devices change their current
  strongly with drain voltage. A ``pcasc`` cascode on the sense copy and stacked diode pairs, whose
  upper diode biases the copy's cascode, hold every copy's drain at its diode's.
- **NMOS diode at 64 mV at ff_hot.** With fingers of W/L 16 the stacked diode sat below the drain room
  that its copy needs, and the loop settled 115 nA high at ff_hot, code 0. Fingers of 1u/16u raise it
  to 0.128 V and the error to 20 nA.
- **Held node moved by the bench.** Holding ``hold`` through 1 TOhm let the switch leakage move it, and
  the source read 3.51 uA instead of 3.00 uA. A 1e12 H inductor holds the operating point exactly.

In the committed block (``signoff sim signoff/batten_ladder.toml BENCH --corner C --samples 0``,
extracted core):

- **Hold step of -47.7 nA.** The first block switched sense and reference off in hold. Cutting the
  four reference sinks kicked ``nbias`` through their gate charge, and the low-pass left the step in
  the standing sink and the core (restore, tt, zero DC). Sense and reference now run through hold and
  are switched by the mode only; the hold step is 0.005 nA.
- **Mode-off operating point lost.** A mode switch in the source's source left a node between two off
  pMOS, and with the mode off the ac bench at tt stopped with NaN node voltages; the system bench's AC
  at the held code gave an edge of 0.012 kHz on the same block. The series switch is gone; with the mode off the
  source's gate is pulled to vdd, so the source is its own thick-oxide switch. A pre-bias diode with
  a switched source stopped the THD deck's operating point in the same way, so the diode sits on vdd
  and two switches in series reach ``hold``.
- **Transient stalled by the holding inductor.** With the 1e12 H inductor in a transient the step fell
  to 6e-20 s at the first edge, because L/dt swamps the matrix. The THD deck samples at the operating
  point and holds from 20 us instead.
- **Closed-loop operating point at reltol 1e-5.** The THD deck with the window open at the operating
  point did not converge at the thd bench's reltol of 1e-5, and runs at 1e-4.
- **Pre-bias short of the held level at ss_cold.** After a supply ramp the whole circuit at ss_cold and
  zero DC left the source 740 nA short at done and 37 nA short when the window closed (restore_system,
  ss_cold, pMOS pre-bias only). The hv pMOS switches with their gates at vss stop conducting once
  ``hold`` falls to about 0.85 V, while the source needs 0.43 V at I_B; an hv NMOS has no drive there
  either, and thin oxide on ``hold`` is excluded by leakage. At ff_hot the same block gave +0.55 nA at
  done and +0.04 nA at the close. Through the search (``boost``, high until done) both copies now grow
  from 4 to 16 of their diode's 32 fingers, so the loop slews four times faster. The last 256 cycles
  run at 1/8, and the boosted loop keeps 61 deg of phase margin at tt and 2 uA (75 kHz crossover).
- **Droop of -165 nA/s at ff_hot.** With a 4u/0.45u hv pMOS pre-bias switch on ``hold``, 62 fA
  flowed into ``hold`` at ff_hot and 2 uA (41 fA at ss_hot), which we take to be the switch's junction
  to its well at vdd, since no other pMOS touches ``hold``; the droop was -92.5 nA/s at ss_hot and
  -165 nA/s at ff_hot. A 0.5u/0.45u switch gives 7.9 fA, -0.09 nA/s at ss_hot and -21.0 nA/s at ff_hot.
- **Loop-gain formula.** The first loop-gain formula gave -0.56 on a loop of known return
  ratio 9.09. The bench now uses Middlebrook's combination of the voltage and current ratios, checked
  against the direct return ratio of the same loop (``tests/cases/restore_loop.sp``).
- **Frozen noise of 328 nA.** ngspice prints ``onoise_total`` as an rms value, and the first bench took
  its square root again. It reads 1.74 nA at tt.
- **Closed loop without an operating point at ss_cold and ff_cold.** With the final block the
  sampling transient at ss_cold and 2 uA did not find its operating point, with the window open, with
  a ``.nodeset`` of ``hold``, with the pre-biased start, nor with gmin 1e-15 and more gmin steps. At
  ff_cold the window-open start failed as well, and the pre-biased start, which kicks ``nbias`` in a
  filter deck without the bypass, left the sampled point 9.9 nA from the held AC deck's (-13.65
  against -3.79 nA), so the bench stopped. The restore bench gives no value at these two corners. The
  same bench at ss_cold on the block with the 4u/0.45u pre-bias switch (one commit earlier) converged
  and gave ``edge_dc`` 0.010 %, ``ripple_dc`` 1.134 dB, ``thd_dc`` 0.731 %, ``noise_dc`` 1.504 nA,
  a phase margin of 68.7 deg at 2 uA and a mode-off range of 324 nA. This is open.

Open points
~~~~~~~~~~~

- The restore bench gives no value at ss_cold and ff_cold (design failures above), so its rows fail
  there. The closed loop needs a start that converges without kicking ``nbias``, for example the
  bypass closed during a pre-biased start, as in the chip.
- The core is being revised to 0.5 uA with a new sign table. The block follows I_B through ``nbias``,
  but these figures will move: the source's gm at zero DC and with it the crossover (7.5 to 8 kHz now)
  and the frozen noise, the static offset (about 1.6 % of I_B), H1 and its peaking near the edge and
  so the phase margins, the mode-off DC range (about proportional to I_B), and the 38 nA that make 1 %
  of edge, on which the settle limit rests (about 24 nA at 0.5 uA, which would halve the limit's
  margin). The sense copy must stay a copy of INT1's unit, and the NMOS sense diode carries I_B/32
  per finger, so its drain room at ff_hot shrinks with I_B.
- With the mode off the sense copy's gate stays on ``iin``: the mode-off edge at tt moved from
  103.89 to 103.78 kHz and the attenuation at 1 MHz from 97.0 to 94.4 dB (ac bench, tt, main against
  this branch). C1's trim plate can give the gate back in the revised core.
- ``restore_settle`` runs at ss_cold and ff_hot only, and the other corners and the crossings of the
  whole circuit with the mode on were not run. At ff_hot the error at done is about +36 nA.
- Not run: a mode-on mismatch run (the zero-DC edge with the mode on against off on the same seed), DC
  steps in both directions from hold followed by a ``sample`` request, a re-sample with a tone (the
  blanking time that ``restore_ready`` marks), and the restore bench at the crossings (``make
  crossings`` now covers it).
- The static offset (-13 nA at tt, -25 nA at ss_cold) is the same at 0 and 2 uA, so ``edge_dc`` does
  not see it; it moves the mode-on edge by up to about 0.6 % against the mode-off one.
- With the mode on the block draws about 3.3 I_B in hold (standing sink, sense, reference and the
  copies) plus the photodiode's DC, which returns through the photodiode; the supply row is judged
  with the mode off.
- The hold capacitor is 14400 um2 of cap_cmim. With the core's aim of about 141000 um2 that is
  155400 um2 before the replica and tree, against 174800 um2 for a whole chip. A thick-oxide MOS gate
  would save it at the cost of a capacitance that varies with the held voltage.
