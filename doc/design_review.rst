Design review
=============

The plan was reviewed before any circuit was drawn, and again after a second reading of the
specification. Each entry below is a failing case worked through the plan by hand or on a behavioural
model. The fix went into the plan, no limit of the specification was eased, and the last column names
the run that covers the case. A case marked open is on the pending list.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - INV2 and INV4 with four 300 um2 weak-inversion gates lag by 0.085 of the time unit, which gives
       4.3 dB of ripple and a peak near 95 kHz at every corner.
     - high
     - Small inverters with a time constant under 0.015 of the time unit. The measured lag is
       predistorted out of g1 to g5 by the synthesis script and goes into the model.
     - ``ac`` ripple at every corner, ``tests/test_synth.py`` (predistorted ladder at the measured lag
       within 1.1 dB)
   * - A rising step pulls the comparison node 0.2 to 0.27 V down, so the NMOS memory leaves
       saturation at ss_hot and ff_hot and every trial reads too fast.
     - high
     - Falling step. The replica input current falls by I_B/4 and a pMOS sources the 5/8 copy, so the
       node rises into pMOS headroom.
     - ``trim`` headroom of every comparison-node device at every corner, ``system`` edge
   * - Uncascoded node devices leak the integrated charge away within the 4 us window (edge -4 to
       -7 % at ss_hot), and the step source and its copy sit at different drain voltages.
     - high
     - Every node device and both step sources cascoded.
     - ``system`` code against the bench's own trim search (``trim_agrees``), ``system`` edge
   * - A dummy shorted to the node during reset halves the current that each memory learns (code 0 at
       tt), and a bare capacitor as dummy cancels no hold step.
     - high
     - The dummy has its own unstepped copy of I_B(code), an identical memory and switch, and is never
       shorted to the node. Both memories open one cycle before the step.
     - ``trim`` drift between node and dummy with the step disabled, at every corner
   * - A replica switched off in hold needs 15 us to recover at ss_hot, so the first decision after
       recal is wrong and the code ends near 31.
     - high
     - The replica diode stays biased in hold. Only step, copy, memory switches and latch clock stop.
     - ``recal`` row at ss_hot
   * - At an inversion coefficient near 0.1 the gm of ss_hot needs the top of the DAC range, and a
       little more saturates the search at 63 without notice.
     - medium
     - Integrator pMOS at an inversion coefficient of 0.05, tt placed near code 27 so that ss_hot and
       ff_cold sit inside the range, and a ``cal_limit`` output. A wider DAC was not taken because the
       specification fixes six bits from 0.75 to 1.3.
     - ``system`` code at every corner; the crossings run (pending)
   * - Inner nodes reach the input with gains of 2.4 to 4.4 near 100 kHz and nbias moves all sinks
       together, so the total noise at ss_hot is 1.9 to 2.4 nA.
     - medium
     - nbias low-passed below 100 Hz, moderate-inversion sinks, DAC and tree sized for flicker.
     - ``noise`` at every corner, largest contributors printed
   * - The crossing multiplies the 5/8 ratio error and the replica copy error by 2.2, and no row held
       the calibrated edge over mismatch.
     - medium
     - Both pairs sized for 0.25 % sigma.
     - ``edge_mismatch`` row over 30 samples at tt
   * - About 75 trim searches, five whole-circuit runs and a planted fault that reruns its row at
       every corner may take 30 to 45 minutes on 8 cores.
     - low
     - Faults aimed at the short ``ac`` bench, trim searches on the calibration blocks alone.
     - CI wall time printed by ``.ci/run``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The nbias low-pass (time constant above 1.6 ms) leaves the core far from its calibrated bias
       when done rises, and from power-up the filter is nearly dead at done. The AC rows solve a new
       operating point and cannot see it.
     - high
     - ``cal_fast`` from the logic closes a transmission gate across the low-pass for the whole search,
       so nbias follows every trial. The gate opens two cycles before done. The case held: with an
       NMOS switch alone the bias was 9 % short at done at ss_cold, and the tone gain read -2.7 dB.
     - ``bias_at_done`` row (``system``, every corner, within 1 %)
   * - The current memories sample their own and the replica's noise when they open. With a 1 pF gate
       this is about 1.4 % of edge per decision, and ngspice's silent devices hide it.
     - medium
     - Memory gates raised to 7.35 pF, which still settle within the reset phase. The estimate stays
       above one LSB (1.5 to 1.9 LSB), because the node's own shot noise over the window already
       gives about 1.2 LSB. Open.
     - ``decision_noise`` row (``trim``, every corner), on the pending list
   * - The drawn core is never checked. With every block in one configuration of kind models, a layout
       with swapped capacitors or spacing errors would pass, and a planted layout fault would have
       nothing to fail.
     - high
     - A configuration of kind analog for ladder_core, with DRC and LVS, carries ripple and
       attenuation on the extracted core. The schematic blocks and transistor rows stay in kind models.
     - not built yet: the core is not drawn (pending)

Review of the changes
---------------------

The changes made after the plan's review (thick-oxide cascoded sinks and the ``ncasc`` line, the
transmission-gate bypass, the replica step below its sink's cascode, 20-cycle trials, C_R at 0.93
C_unit, the regulated memory cascodes) were reviewed again in the same way. No high fault was found.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise breakdown matched thin-oxide devices only, so the 22 thick-oxide sinks (0.95 nA at
       ss_hot) were missing from the printed core group. The row figure, a total, was right.
     - low
     - The breakdown matches both device kinds and expects the core's 67 devices.
     - ``noise`` at ss_hot
   * - At ss_cold, 1.1 V and code 63 the tree's pMOS copies had 68 mV over vdsat and the thick-oxide
       sinks 57 mV, less than the plan's 0.15 V.
     - low
     - Tree pMOS widened to 8u/10u and the ``ncasc`` diode lengthened to 8 um, which gives 0.12 V and
       0.09 V (plain ngspice operating point). Still short of 0.15 V, so open.
     - open: no bench prints the tree's headroom yet (pending)
   * - Four cycles of bypass after the last decision leave about 0.3 LSB of the final step on nbias,
       which the pseudo-resistors then hold for milliseconds (2 ms at ff_hot, 43 ms at ss_cold).
     - low
     - None. A longer tail would push done to 147.5 us. The residue is stated here and counts against
       the quantisation budget in the first milliseconds after done.
     - ``bias_at_done`` compares windows inside this tail and cannot see it
   * - The replica-to-core current ratio rests on three single 12u/12u thick-oxide devices (the two
       tree diodes and the replica sink), about 1.1 % sigma, beyond the plan's 1 % edge budget.
     - low
     - Open. Each tree diode can be built from four interleaved units at about 6 uA more supply.
     - ``edge_mismatch`` at tt (98.6 to 107.8 kHz over 30 seeds)
   * - The memories' regulated cascodes close feedback loops that the plan did not have, and no run
       showed that they settle.
     - medium
     - A 20 nA current step into the node with its memory sampling, at every corner. The swing back
       past the final value after the first overshoot is held under 5 %.
     - ``memory_stability`` row (``trim``, every corner)
   * - Comments on C_R, on sink gate leakage in the bench fixture and on the ``ncasc`` levels no longer
       matched the circuit.
     - low
     - Reworded.
     - none needed

Review of the first cut
-----------------------

The first cut was read as at a design review, and its figures were recomputed from the run's own
data files. The revised core that came out of it was then worked through by hand, again with no
change to any limit.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Noise misses at every corner (2.12 to 2.79 nA). At ss_hot the inverters' ten pMOS carry 3.87
       of 7.84 nA2, mostly flicker of their 25.6 um2 gates, and the kit's weak-inversion pMOS gives
       1.86 times 2qI of white noise.
     - high
     - NMOS inverters with rhigh degeneration, two sink units instead of 22, and a nominal branch
       current of 0.8 uA.
     - ``noise`` at every corner, with its groups printed
   * - Ripple over mismatch. Sample 25 of the 30 at tt gives 1.77 dB (a dip at 84 kHz) and sample 16
       1.41 dB, because the 25.6 um2 inverter devices mismatch by 1.25 % each. No row held ripple over
       mismatch.
     - high
     - Inverter gain set by resistor matching, with rhigh at least 1 um wide.
     - own ``ripple_mismatch`` row on the 30 samples
   * - A degenerated pMOS inverter drains into integrator nodes only 0.2 to 0.36 V below vdd. A
       0.15 V drop (0.23 V at code 58 with res_wcs) leaves its copies 0.04 to 0.15 V of Vsd at ss_hot
       and ff_hot, and each 1 % of copy gain moves the edge by about 1 %.
     - high
     - NMOS inverters, whose copies pull from integrator nodes with 0.72 V of room.
     - headroom of the core devices at the crossings
   * - Raising INT5's bias does not lower the output copy's noise, and shrinking a degenerated
       inverter's gates for speed brings its flicker back. The first budget of 1.80 nA could not be
       reached (1.95 to 2.15 nA).
     - high
     - Budget redone with NMOS inverters and the branch-current lever.
     - ``noise`` row
   * - The calibrated edge over mismatch has a sigma of 2.1 %, twice the budget. The tree's single
       12u/12u diodes and the replica's single sink, output pair and 5/8 pair each add 0.5 to 1.1 %.
     - medium
     - Each of these devices is built from four units in series-parallel, and C_R is trimmed again.
     - ``edge_mismatch`` row
   * - The comparison node's headroom was read at the strobe of the final code, when the node is back
       near rest. At its peak it leaves 12 to 40 mV on the pMOS cascodes at ss_hot, and the first
       trial at ff_cold pulls it 113 mV below rest against a 67 mV margin on the memory cascode.
     - medium
     - The least headroom over the whole window of the first and the final trial is printed and held.
     - own ``node_headroom`` row at every corner
   * - Decision noise. Scaling the replica alone leaves the sampled part near 1.1 LSB, because the
       memory's bandwidth grows with its gm, and a repeated final trial does not fit into 150 us.
     - medium
     - Hold capacitance scaled with the replica's units, or a step of I_B/2 with twice the node
       capacitance.
     - ``decision_noise`` row
   * - The model took gm from the integrator unit alone, but the inverters' gain and pole now depend on
       resistors and drain loads, and each 1 % of inverter gain moves the edge by about 0.9 %.
     - medium
     - One inverter joins the model's block runs, its gain and pole fitted against code.
     - ``model_edge`` row (not built yet)
   * - A mismatch sample was two chips. The trim deck and the filter decks placed their instances in
       different orders, so one seed drew different mismatch for the DAC and tree.
     - low
     - One instance preamble for every deck of a sample.
     - ``edge_mismatch`` and ``stability_mismatch`` rows
   * - ``make test`` on a fresh clone stopped at "No module named pytest".
     - low
     - Every make target builds its own environment from ``requirements.txt``.
     - CI on a clean clone with an empty HOME
   * - The plate array alone puts Metal5 above the kit's 60 % density limit.
     - low
     - The core is judged as a block without the density check. Fill belongs to the chip.
     - the ladder_core configuration
   * - NMOS inverters under the sinks' ``ncasc`` line have no drain room. At ss_cold that line holds
       the drains at 0.24 V, while the rhigh drop reaches 1.73 times its nominal value (code 63,
       res_wcs, 0 C). At gm R of 5 the cascode passes only about 22 % of I_B and the gyrators open.
     - high
     - The inverters get their own cascode line (``icasc``), and gm R is about 3.3 at nominal.
     - headroom of the core devices at every corner and at the crossings
   * - The cascoded pMOS copy that feeds an inverter diode had 0.11 to 0.23 V for its cascode against
       0.19 V needed once gm R reaches 4, and the core had no pMOS cascode port.
     - medium
     - gm R about 3.3, so the drop stays under 0.19 V, and a ``pcasc`` line is added to the ports.
     - the same headroom figures
   * - The revised core is biased only through its own loops. A weak-inversion state with no current
       has no gm, so from a supply ramp the states reach 1 % of their bias only after 166 to 195 us,
       later than done, and ``bias_at_done``, averaged over one tone period, hides it.
     - medium
     - Each integrator gate is pre-biased during the calibration's start-up cycles.
     - ``startup`` row (every state current at done, from a supply ramp, every corner)
   * - At ss_hot the calibrated code runs the core at 1.25 times nominal, so at 1 uA the revised core's
       white floor alone is 1.69 nA and leaves too little for flicker against 1.8 nA.
     - low
     - Nominal branch current of 0.8 uA, integrator gate area grown where the node allows.
     - ``noise`` row
   * - The DC gain budget over mismatch was understated. Gates of 5 to 16 um2 and 1 um wide rhigh give
       1.0 to 1.4 % per inverter copy, 0.16 dB sigma and about 0.32 dB over 30 seeds.
     - low
     - Budget corrected. Gate area grows within the 40 ns lag where the margin needs it.
     - ``dc_gain`` row on 30 seeds

Review of the revised core as drawn up for building
---------------------------------------------------

Before the revised core was built, its concrete version (node table, device sizes, bias lines and
pre-bias) was reviewed against the specification by a reviewer who had no part in it, from operating
points of single devices with the kit's models and from hand calculation. The whole core was not
simulated in this review.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ``icasc`` rule cannot be met. Each inverter unit's drain was to sit 0.1 to 0.15 V below
       its gate with unit and cascode saturated, which needs a Vgs of at least 8 UT (0.19 V at 0 C,
       0.24 V at 70 C). A diode-connected 12u/0.8u unit above its rhigh drop measured 0.082 V at
       ff_hot, 0.150 V at ff_cold, 0.178 V at tt and 0.198 V at ss_hot.
     - high
     - The copies' cascodes are biased from a stacked line that tracks the degenerated diode's own
       drain, or the unit is made long (W/L of 0.25 or less), with gm R and the lag measured again.
     - unit and cascode headroom of every inverter printed at every corner and at the crossings
   * - The pre-bias cannot charge the gates in time. The plates go to vdd, so the gates follow the
       supply ramp and start at Vsg = 0. A pre-bias line that sinks one I_B (0.82 uA) needs 78 to
       100 us for the 64 to 82 pC of the four gates other than INT3, against a window of about 23 us.
     - high
     - The pre-bias line sinks about 16 times I_B while ``cal_start`` is high, so the gates charge in
       about 7 us.
     - ``startup`` row at every corner, ss_cold the worst
   * - The noise budget's total was wrong. Its groups add to 2.99 nA2 (1.73 nA), not 2.6 nA2, which
       leaves 8 % of power against the 1.8 nA target.
     - medium
     - Budget corrected to 1.73 nA, and the integrator gate-area lever is kept in reserve.
     - ``noise`` row, groups printed at every corner
   * - The output copy into the ADC diode was uncascoded, so its Vsd is about 0.9 V against 0.18 to
       0.36 V on its diode. The copy reads 1.5 % high at tt and 4.6 to 13 % high at ff_hot, which is
       0.13 dB of the DC gain window at tt.
     - low
     - The output copy is cascoded from ``pcasc`` like the three inverter feeders.
     - ``dc_gain`` row on 30 seeds, DC gain printed at every corner

Found sound in the same review: the node table's signs and its DC solution (every diode at I_B plus
half the photodiode current, set by the two sinks), the cascoded feeder copies (within 0.12 % of
their diode at ss_cold), the headroom of the integrator nodes (0.74 to 1.12 V) for the NMOS copies
and sinks at every corner and crossing, the pre-bias switch's charge injection and leakage, the
spread of the inverter lag across corners (1 + gm R from 3.3 to 5.3, about 0.14 dB of ripple after
predistortion), the calibration range, THD, a supply current near 30 uA, and the start-up sequence
of the logic.

Review of the replica change
----------------------------

The step was raised to I_B/2 with 2.4 pF on node and dummy, to bring the decision noise under one
LSB, and the replica's matched devices were built from four units. A reviewer who had no part in the
change worked it through at 1 uA with plain ngspice decks of the changed netlist and reproduced the
builder's trim figures at ss_hot (LSB 1.53 mV, node 2.73 pF).

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The decision-noise estimate of 0.79 to 0.95 LSB counts only what the memories sample. The
       node's own noise over the 5 us window adds 0.75 LSB at ss_hot (from 30 kHz up), so the total
       is 1.27 LSB there.
     - high
     - The estimate carries both terms, with its lower frequency limit stated, and the design is sized
       for the total.
     - ``decision_noise`` row at every corner, both terms printed
   * - The dummy node is noisier than the comparison node, because its twin diode has no C_R. Counted
       apart, the sampled part at ss_hot is 1.03 LSB and not 0.95.
     - medium
     - Each memory is estimated on its own node.
     - ``decision_noise`` row
   * - The change was not checked at 0.8 uA. With C_R unchanged, ss_hot sets every trial and ends at
       code 63. Scaled by 0.8, ss_hot ends at 61 of 63, where the LSB is 1.25 mV and the total 1.38 LSB.
     - high
     - C_R retrimmed at 0.8 uA on the revised core, ss_hot checked against code 63.
     - ``trim`` and ``system`` codes at every corner and at the crossings, ``edge`` row
   * - The trim bench starts every trial from an operating point, so recovery in the 14 reset cycles
       is never tested. At ss_hot a trial at 56 after one at 32 reads 0.63 LSB off a trial from rest.
     - medium
     - A two-trial case in the trim bench, and the node brought back to rest before its memory samples.
     - ``trim`` recovery figure, ``trim_agrees`` at every corner
   * - The mismatch run, the whole-circuit run and the crossings came from the quarter-step netlist.
     - medium
     - All three rerun on the final netlists.
     - ``edge_mismatch``, ``system`` at every corner, the crossings run

Found sound in the same review: the node swing and its headroom (34 mV least at ss_hot over the first
and final trials), the series strings of the step, copy and output (34 to 59 mV on their drain-side
units), the one-for-one match of node and dummy in capacitors, switches, memories and feedthrough,
the supply cost of about 0.4 I_B, the recovery at the final code alone (-0.11 LSB), and the 1 LSB
limit itself once it covers the total noise of both nodes. The memory device's 61 mV short of
saturation at ff_hot is older than the change and not made worse by it.

Review of the core and replica as built
---------------------------------------

The core and the replica came out of their builds different from the versions reviewed above: the
inverter unit is 1u/4u with gm R near 1.3, the pre-bias line sinks 16 I_DAC while ``cal_start`` is
high, a 20u/20u device beside the output copy restores 2 % of DC gain, and the replica and both
comparison nodes run at 2 I_B with doubled capacitors and a 29.4 pF capacitor on the twin's gate. A
reviewer who had no part in either build worked these changes through by hand and with small decks
of single devices. No whole-circuit transient was run in this review.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica does not follow the capacitor corner as the core does. Its node carries 14.1 to
       14.6 pF of gate capacitance beside 45.7 pF of plates (24 %), against about 7 % on the core's
       nodes, so the slow capacitor corner moves the calibrated edge by -1.5 % and the fast one by
       +1.8 %. This is most of the spread from ss_hot to ff_cold.
     - medium
     - Open. Fewer units on the replica node would bring its gate share near the core's, at the cost
       of matching.
     - ``edge`` row at every corner, the crossings run with passives against transistors (pending)
   * - The calibrated edge sat high on the schematic core (104.5 kHz at tt, 107.2 kHz at ff_cold),
       which leaves ff_cold about 1.3 sigma from 110 kHz once the decision noise and mismatch are
       added.
     - medium
     - The extracted core's node wiring lowers the edge by about 1.1 % (103.3 kHz at tt). A C_R trim
       taken from the whole-circuit codes stays open.
     - ``edge`` row at every corner on the extracted core
   * - The two-trial recovery error changes with the corner (0.33 to 1.09 LSB), and the code check
       against the trim search is at its limit of one code at tt, ss_hot and ff_cold.
     - low
     - Open and listed. Any change to the memory loop is judged at ff_hot.
     - ``trim`` recovery figure, ``trim_agrees`` row
   * - The README's results were those of the first cut.
     - low
     - Taken again from the signoff run of the final netlists.
     - README

Found sound in the same review: the output trim device (1.75 to 1.95 % of the unit's current over
the corners, 0.02 dB of DC gain), the pre-bias switches (at most 0.7 nA of leakage, under 0.3 fC of
charge injection, gates settled within 1 us by the 16 I_DAC sink), the inverters' own noise (0.12 to
0.14 nA a copy, so ss_hot stays the worst noise corner), the DC gain spread over mismatch (about
0.09 dB sigma), a supply current of 28 to 30 uA at tt, and THD at 50 nA down to code 0 (about
0.96 % at ff_cold by scaling).

Review of the memory level shift
--------------------------------

To meet the node headroom row at ff_hot, the comparison node's memory was made to sample through a
level shift: a 140 kOhm rhigh resistor between the node and the memory switch, a cascoded sink of
I_B/2 through it in both phases, the memory at 1.5 I_B, a narrower regulating amplifier and a
0.22 pF plate on the shifted node, all repeated on the dummy. A reviewer who had no part in it ran
the trim bench at two crossings and two more corners of its own, 40 operating points over 20 fixed
seeds at tt, and two node noise decks. The whole-circuit bench and the 30-sample edge run were not
part of the review.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The node-dummy offset at rest over mismatch rose from 1.21 to 2.13 mV sigma (0.9 to 1.6 LSB at
       1.313 mV per LSB). The resistor drops differ by 0.96 mV sigma (about 1.1 % of 55 mV), and the
       memory gate's part grew from 1.21 to 1.87 mV, since the memory runs at 1.5 I_B. An estimated
       1.2 % more edge sigma on top of 1.84 %.
     - medium
     - A wider resistor (2u by 168u) and a shift sink from four units. Not tried, because the level
       shift was not adopted.
     - ``edge_mismatch``
   * - The two-trial recovery changed sign between corners (-0.87 LSB at ss_cold, +0.76 LSB at
       ff_hot), which can move the logic's code either way.
     - medium
     - Rerun the whole circuit at every corner. The signoff run that followed stopped at the reset
       edge (see the design notes), so the change was taken out.
     - ``trim_agrees``, ``edge``
   * - The window term of the decision noise is taken with the memory switch closed. For the new
       devices that counts the resistor, which is out of the node in hold, and the shift sink about
       28 times too low (tt, 32 to 200 kHz). The total still read high, 6.25e-19 against
       4.84e-19 A2.
     - low
     - Holds for the adopted netlist as well. Open and listed; the estimate is an upper bound at tt
       only.
     - ``decision_noise``
   * - The pending list and the README still gave the previous netlist's headroom.
     - low
     - Brought up to date with the change's outcome.
     - pending list
   * - The shift cascode kept only 17.9 mV at ff_hot, the second thinnest device after the memory.
     - low
     - None while the memory stays as it is.
     - ``node_headroom``

Found sound in the same review: the shift sink's current is learnt and held by the same memory, so it
cancels, the supply current is unchanged, the drift with the step off stayed at 0.002 to 0.009 LSB,
the memory loop's swing back stayed at or below 1.18 %, and the four crossings met their rows. The
level shift was taken out after the signoff run that followed, as the design notes record.

Review of the drawn core and the calibrated IP
----------------------------------------------

Two readers with no part in the design took the landed circuits, drawn core, model, logic and
documents, and worked failing cases on the signoff run of that commit and on decks of their own.
Every figure of the README was recomputed from the run's data with independent code and agreed within
0.07 %. Three cases were run on the AC decks of that run with only the photodiode's DC changed.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The edge follows the photodiode's DC. A photodiode only draws current out of iin, yet every
       bench fed a zero-mean current. With DC at iin, INT1, INT3, INT4 and INT5 run at I_B plus half
       of it and INT2 at I_B less half, and the replica never sees it. At tt and code 27 the edge is
       103.7 kHz at 0, 106.4 kHz at 100 nA, 111.0 kHz at 300 nA and 114.9 kHz at 600 nA, and at ff_hot
       and code 29 it is 110.0 kHz at 100 nA.
     - high
     - A DC restoration block at iin, turned on by a mode pin, so that the ladder runs at its
       zero-input bias. The datasheet gives the DC range with the mode off.
     - Own rows ``edge_dc``, ``thd_dc`` and ``noise_dc`` at every corner. Open until the block is
       built.
   * - The drawn core holds 286656 um2 of cap_cmim (203818 of unit plates, 15519 of trim plates,
       22646 of inner dummies, 44672 of the edge ring) against the kit's recommended 174800 um2 for a
       whole chip (MIM.gR), and the replica and tree add 76089 and 14700 um2 in their schematics. A
       block over the chip's total puts any chip over it, so the rule is judged correctly and the
       pending row's tool reason was wrong.
     - high
     - Less gm per branch (a lower branch current with a sign table that cancels the second
       harmonics, or integrators nearer moderate inversion), a narrower edge ring and inner dummies
       without MIM. The pending row is now a design item.
     - DRC of ``ladder_core``. The IP's total MIM is printed in the README. Open.
   * - The replica's integrating node is 24 % gate capacitance (14.6 of 60.4 pF at tt) against 3 to
       10 % on the core's nodes, so the calibration does not follow the MIM corner. At ff_hot, slow
       passives give a calibrated edge of 102.1 kHz and fast ones 106.6 kHz. At ff, 1.1 V and 70 C
       with fast passives, mismatch seed 23 holds code 34 and an edge of 110.86 kHz.
     - high
     - The replica's node takes the core's mix of MIM and gate capacitance (fewer unit gates on it,
       C_R grown in MIM).
     - A passive swap at ff_hot and ss_hot in ``make crossings``, within 1 %. Open.
   * - Every calibrated row runs at the trim search's code, while the chip holds one code more at
       tt, ss_hot, ff_cold and ff_hot and two at ff, 1.1 V, 70 C with fast passives. The chip of the
       case above passes at its trim code (109.99 kHz) and fails at its held code.
     - medium
     - The trim search follows the logic's trial sequence, so that the rows run at the held code, and
       the recovery error is mended in the replica.
     - ``trim_agrees`` at 0 at every corner and crossing. Open, listed under ``recovery``.
   * - At ff_hot the DAC's reference cascode is diode-connected at 64 mV of Vds against its vdsat of
       122 mV, so the base drain sits at 84 mV against the reference unit's 68 mV. I_DAC/iref is
       6.8 % high at code 0 and 5.8 % at code 63, with 0.41 LSB of DNL at the 31-to-32 carry, where
       ff_hot chips calibrate. The tree_headroom reason in the pending list did not say this.
     - medium
     - A cascode bias that keeps every DAC unit's drain at the reference unit's. The pending reason
       now gives the cause.
     - A DAC error and DNL figure printed by the trim bench. Open, listed under ``tree_headroom``.
   * - The output trunk runs 0.56 um beside INT2's node line for 650 um (57.7 fF), and inv3 and iin
       add 17.9 and 10.1 fF to iout. The attenuation at 1 MHz is 71.1 dB against 95.1 dB with the
       signal-to-signal couplings grounded, and the model reads 6 dB more than the transistors at
       300 kHz for this reason.
     - medium
     - Trunks at least 2.5 um from any node line, and vss beside iout.
     - Attenuation at 500 kHz and 1 MHz printed by the ``ac`` and ``model`` benches at every corner.
   * - THD at 50 nA is 0.86 % at ff_cold against the plan's 0.24 %, and the stretch row reads
       1.74 %. The plan's two log-domain estimates had not taken the revised sign table, whose second
       harmonics add along the ladder. The Verilog-A model reproduces the transistors (0.7445 %
       against 0.739 % at tt).
     - medium
     - Sign tables are compared on the model before any transistor run.
     - ``thd`` and the stretch row ``thd_100na``; open under ``thd_margin``.
   * - The README and datasheet said that DRC fails only MIM.gR. Density rules were left to the chip
       and not run (the core alone has Metal5 near 89 % and TopMetal1 near 83 %, against maxima of 60
       and 70 %), and antennas are not checked (``start_b`` runs to five gates).
     - low
     - Both documents now say which rule classes were run and which were not.
     - README and datasheet.

Found sound in the same review: the noise integration and its groups, THD, the start-up and
bias-at-done figures, the absence of ideal elements, the model's equations and its agreement on the
edge, the logic bench, reset test and flow, the four planted faults, and the extracted netlist in
every filter bench.

Review of the less-capacitance revision
---------------------------------------

The revision (a branch current of 0.5 uA, the signs x = (V1, -I2, -V3, I4, V5) with NMOS inverters,
four sinks at INT2 and INT4, a pMOS source of 2 I_B at INT3, inverter units of 0.62u/4u with 218 kOhm
and C_unit of 23.6 pF) was given to one reviewer with no part in it, with the specification. The
reviewer wrote the proposed core on transistors with ideal capacitors at the proposal's values, checked
that deck against the landed core (30-seed ripple 1.331 dB against 1.33 dB signed off, noise at ss_hot
1.619 nA against 1.61 nA), and worked the cases below. The inverter lag on transistors, the replica and
the whole-circuit calibration were not run.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Ripple over mismatch fails. At tt over 30 seeds the proposed core reaches 1.657 dB (seed 21,
       median 1.049 dB) against today's 1.331 dB in the same deck. The new table is more sensitive to
       inverter copy errors (11 % of linear-ladder draws above 1.5 dB against 2.5 %), and the narrower
       unit raises the copy error from 1.40 to 1.72 %.
     - high
     - Inverter units of four times the area at the same W/L (1.24u/8u, same rhigh). The reviewer's
       deck gives a 30-seed worst of 1.388 dB. The predistortion is redone for the longer lag.
     - ``ripple_mismatch`` and ``dc_gain`` over 30 seeds
   * - The whole IP's MIM stays near 232000 um2 (core about 141000, replica 76089, tree 14700)
       against the revision's goal of 174800 um2, and 246489 um2 with a filter on the source's line.
     - high
     - The core's own MIM meets the kit's figure. The replica's hold and node capacitors and the nbias
       filter can move to MOS gate capacitance, and the replica can run at 2 I_B with smaller
       capacitors, once the decision-noise row is rerun. This is left to the calibration work and
       the total is printed in the README.
     - IP MIM total printed; open
   * - The THD fit was ranked with a zero-mean drive. With DC equal to the peak, as a photodiode
       without restoration gives, ff_cold code 7 reads 0.144 % at 50 nA and 0.882 % at 100 nA, and the
       present rule's fit reads 0.188 % and 0.539 %, so the ranking flips.
     - medium
     - The fit is chosen on both drives. The locked rows keep the zero-mean drive (with the
       restoration on the ladder runs at its zero-input bias), and the mode-off DC case is printed.
     - ``thd``, ``thd_100na``, ``thd_dc``
   * - A low-passed bias line for the INT3 source, built like nbias, has its pole near 1 to 2 kHz (a
       long pMOS measures 0.7 to 1.8 MOhm), adds resistor noise (1.268 to 1.352 nA at ss_hot), takes
       about 1 ms to settle after a supply ramp at ss_cold, skews the bias by 3 % at ff_hot, and its
       thin-oxide source gates leak up to 142 pA.
     - medium
     - No filter. The source's gates sit on their own bias diode inside the core, fed from an hv unit
       on nbias, which costs about 0.14 to 0.18 nA2.
     - ``startup``, ``noise``
   * - With iref at 0.5 uA the DAC reads 12.5 % high at ff_hot code 0 and 11.0 % at code 63, with
       0.64 LSB of DNL (0.42 LSB at 0.8 uA). The excess is a fixed 45 to 70 nA, so its share grows as
       1/iref.
     - medium
     - iref stays at 0.8 uA, and the tree gives the core's line 5/8 of I_DAC. The DAC's own accuracy
       stays with the calibration work.
     - ``tree_headroom`` and the DAC rows of the calibration work; open
   * - Headroom figures in the proposal were wrong in direction: the INT2 and INT4 sinks keep 58 mV at
       ss_cold code 63 (79 mV today), the inverter diode unit 33 mV at ff_hot code 0 (40 mV), the INT3
       source and the uncascoded pMOS copies 45 and 44 mV at ff_hot code 0 (62 mV). Every margin stays
       positive.
     - low
     - Notes corrected.
     - ``core_headroom`` (open)
   * - C_unit of 23.6 pF leaves about 4 codes at the bottom, not 7: the core's gm at tt code 27 asks
       for 24.0 pF, and the codes needed come to about 24 (tt), 4 (ff_cold) and 54 (ss_hot), against
       a 3-sigma mismatch spread of about 3.5 codes.
     - low
     - C_unit set near 24.0 to 24.3 pF from the extracted node loads.
     - calibrated codes at every corner, ``edge_mismatch``

Found sound: the balance equations have one solution (y1 = y2 = y4 = y5 = P/2, y3 = 2S - P/2), and on
transistors the operating point matches transients from a supply ramp at ss_cold code 63, ff_hot code 0
and tt code 27; every device keeps a positive margin at ss_cold code 63, ff_hot code 0 and the two
supply crossings; noise 1.268 nA at ss_hot code 56, 1.31 nA with the restoration's estimate; THD at
50 nA 0.144 % at ff_cold; DC gain within 0.246 dB of -6.02 dB over the 30 seeds; nominal ripple 0.997
to 1.062 dB at the corners; 26 plates and five trims make 130955 um2.

Review of the DC restoration
----------------------------

The proposed restoration (a sampled current memory at iin: a thick-oxide pMOS source, a standing sink
unit on nbias, a sense copy of INT1 against a reference sink, 1/32 copies into a held node on
thick-oxide devices, sampling while the calibration runs or a sample pin is high) was given to one
reviewer with no part in it, with the specification. The reviewer ran a copy of the designer's
prototype loop around the IP's schematic blocks with PWL controls, not the controller, and worked the
cases below. The loop-gain analysis was not rerun, and nothing ran on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a supply ramp the held node starts at vdd, the hv NMOS pre-bias switch barely conducts,
       and the loop's own pull-down of 0.5 I_B/32 moves it at 1.5 to 1.7 mV/us. At zero DC the source
       carries -0.1 of 771 nA at done (ss_cold, code 26) and 116 of 881 nA (ff_hot), so the ladder
       carries I_B as DC (about +20 % of edge). It settles after about 450 us (ss_cold) and 300 us
       (ff_hot). With 2 uA present the error at done is only 7.6 nA, so a row run at 2 uA alone passes.
     - high
     - An hv pMOS pre-bias switch whose other terminal sits at or below the held node in hold, and a
       sampling window that the controller keeps open for a fixed number of cycles after done, with a
       ready output.
     - ``restore_settle`` at zero DC and at 2 uA in the whole circuit from a supply ramp, every corner
   * - The hold droops about 97 nA/s at ff_hot and 2 uA (29 nA/s at zero DC), so 1 % of edge is gone
       after about 0.4 s, and the ladder is lost after about 14 s, while the default use samples only
       at start-up.
     - high
     - Four times the hold capacitance at 1/8 copies (same loop speed, a quarter of the droop), and a
       re-sample interval that the datasheet states as a rule.
     - ``restore_droop``, edge at 2 uA after the stated interval
   * - Each sample freezes the loop's noise: 2.51 nA rms at tt and 2.62 nA at ss_hot with 2 uA. Held
       as a step sequence it adds to the 1.714 nA of ``noise_dc``: 1.81 nA at 5 Hz re-sampling, 1.90 nA
       at 10 Hz, 2.91 nA at 100 Hz (estimate). The frozen error goes as q I_B gm_r/(H1 C_h), so only the
       hold capacitance lowers it.
     - high
     - Four times the hold capacitance (about 1.3 nA per sample), and the re-sample rate stated with
       the noise figure.
     - ``noise_dc`` with the frozen term at the stated rate, labelled an estimate
   * - Over 24 fixed seeds at tt the DC left at iin has a sigma of 51.7 nA (-86 to +128 nA), so the
       mode-on edge moves from the mode-off edge by 1.3 % sigma. Most comes from the single-finger 1/32
       copies. ``edge_dc`` compares two DC values of one seed and cannot see it.
     - medium
     - Larger copies at the same ratio and four reference sink units (about 0.7 % sigma, estimate).
     - A mode-on mismatch run: zero-DC edge with the mode on against off, same seed
   * - The standing sink sits on nbias, so every trial code is a step that the source must follow. A
       window that ends at done leaves 9.5 to 15.6 nA at iin (ff_hot, tt, ss_hot), against 1.5 to
       2.1 nA after 200 us.
     - medium
     - The window outlasts done (the first case's fix).
     - ``restore_settle`` with the trial sequence
   * - A window of 100 us after the DC falls from 2 uA to zero leaves 51.6 nA, and the ladder is lost
       while the held source exceeds the DC.
     - medium
     - A minimum window of 150 us or more, timed by the controller. The datasheet says that the DC must
       be sampled again after a change of ambient light.
     - ``restore_settle`` DC steps in both directions from hold
   * - While sampling, the output is not the filter: -33.4 dB at 1 kHz at tt with 2 uA. No pin says so.
     - medium
     - A ready output, low while the window is open, and a blanking time in the datasheet.
     - A re-sample transient with a tone
   * - Mode-off leakage into iin is nanoamperes: an lv pMOS mode switch leaks 3.09 nA at ff_hot, an lv
       NMOS switch at the standing sink's source 0.42 to 19.8 nA.
     - low
     - hv devices for both mode switches.
     - Mode-off operating point at ff_hot, current into iin printed
   * - A thick-oxide pMOS hold capacitor of 2704 um2 spans 4.3 to 7.7 pF over Vsg 0.40 to 0.75 V, so
       loop speed, droop and frozen noise differ between zero DC and 2 uA by 20 to 30 %.
     - low
     - The figures are taken on the committed capacitor.
     - ``restore_stability``, ``restore_droop``
   * - nbias drifts by -0.37 mV over 2 ms after the bypass opens (ff_hot), about -8 nA in the standing
       sink at any DC.
     - low
     - None. The edge_dc AC takes nbias from its own operating point and states the offset.
     - ``edge_dc``
   * - Restore-low DC range taken at the trim code (137 nA gives 110.81 kHz at ff_hot's held code);
       the held code's temperature drift unstated.
     - medium
     - Range withdrawn; ``recal`` after 8 C stated.
     - none (documents)

Found sound: charge injection with the dummy (+0.057 nA at 2 uA, ff_hot); the DC range while sampling
(within 1.7 nA up to 4 uA at ss_cold code 63 and up to 6 uA at ff_hot code 0, 0.182 V of drain room
for the source); noise at the held point (1.713 nA at ss_hot with the mode on, the worst corner); AC
peaking of at most 0.57 dB near 20 kHz while sampling; a 1e12 H inductor that imposes the sampled
point in AC and noise decks only (0.06 Hz resonance with the hold capacitor, noiseless), provided its
DC current is printed and the docs say that the held point is imposed; start-up from a 10 us ramp at
ff_hot with 2 uA (+2.2 nA at done).
