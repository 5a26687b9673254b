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

  None of these was a change aimed at noise. Running the inverters at half the branch current gave
  2.45 nA in a plain ngspice run with an ideal bias line, which is not enough on its own.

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
  174800 um2 of MIM on a chip. The core's plates alone hold about 222000 um2, and with the edge
  dummies 289000 um2, so DRC of the core reports MIM.gR and this stays open.
- **Single-finger units.** The inverter units (1u/4u), the sinks (12u/12u) and the pMOS cascodes
  (8u/2u) have one finger each in the netlist, and their fingers are drawn as such, because the
  kit's model depends on finger width. Their rows therefore put the first unit (the diode) in the
  middle and the others on alternate sides, and the two sinks simply side by side, with dummies at
  both ends. Only rows with an even number of fingers per unit are exactly common-centroid. The
  inverters' resistors, which set their gain, are split into two series halves and are.

Tools
-----

- A ``meas`` whose name equals a node name overwrites that node's vector in ngspice. Measures carry a
  ``_level`` suffix.
- ``$isunknown`` of a concatenation returns 1 in Icarus when every bit is known. Unknown outputs must be
  tested with a reduction against ``1'bx``.
- ``*`` starts a comment only at the beginning of a SPICE line. Inline comments use ``;``.
