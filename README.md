# batten-ladder

batten-ladder is a self-calibrating current-mode anti-aliasing filter for the photodiode channel of a
wearable optical sensor on IHP SG13G2. It is a fifth-order 1 dB Chebyshev lowpass with its -3 dB edge
at 103 kHz. A photodiode current (with its 10 pF) enters, the filtered current leaves into the
diode-connected input mirror of an ADC, and a calibration at start-up, and again on each `recal`, sets
every bias current so that the edge lies within 97 to 110 kHz at the process, supply (1.1 to 1.3 V) and
temperature (0 to 70 C) where it ran. The code is then held and does not follow temperature: the edge
falls by 0.2 to 0.3 % per degree of warming, so `recal` must be pulsed after the die temperature has
moved by more than about 8 C (datasheet, Calibration). A photodiode only draws
current, so a DC restoration at the input, turned on by the `restore` pin, sources the photodiode's
mean current back into `iin` and keeps every branch at its zero-input bias.

The ladder is the lossy-integrator synthesis of a doubly terminated LC ladder. Each of the five
integrators is a weak-inversion sg13_lv pMOS mirror with a cap_cmim capacitor on its gate node, biased
near 0.8 uA, and the two inductor states become gyrators through three NMOS current inverters with
rhigh degeneration. Two thick-oxide sinks at the centre node set every branch through the ladder's
own DC solution, and each integrator gate is pre-biased during the calibration's start-up cycles. A
6-bit binary-weighted NMOS DAC sets every branch current from 0.75 to 1.3 times nominal. A replica
integrator, stepped once a trial and compared with a StrongARM latch, steers a successive-approximation
search in SystemVerilog.

The DC restoration (`blocks/dc_restore.spice`) is a sampled current memory. While the controller's
window is open (through the calibration and 256 cycles past done, and for 256 cycles after each rising
edge of `sample`), a loop compares a copy of INT1's diode current with a reference from the core's own
sink units and sets the gate of a thick-oxide pMOS source into `iin`. When the window closes the gate
is held on 21.6 pF of cap_cmim, and `restore_ready` rises. With `restore` low the block is cut from
`iin` and the IP is the filter of the specification, which is how every locked row is judged.

```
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
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 08ff41b with an empty HOME, which ran
`signoff run signoff/batten_ladder.toml` and ended in SIGNOFF FAIL. In that run the step and
distortion decks carried the mode-off restoration and stopped at the memories' reset edge (step at four
corners and 16 of 20 samples, thd at ss_cold). Those decks now leave the restoration out, and their
figures here come from `signoff sim signoff/batten_ladder.toml step|thd` on the next commits (step at
the five corners and the 20 samples, thd at the five corners). The CI run after this commit is the first whole run of the final
netlists. The filter core is simulated as extracted from its drawn layout (Magic, capacitance only),
and every other block as its schematic. Corners are tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C), ss_hot
(1.1 V, 70 C), ff_cold (1.3 V, 0 C) and ff_hot (1.3 V, 70 C), and mismatch runs use 30 fixed seeds at
tt (20 for the step). The restoration rows run with `restore` high and 2 uA of photodiode DC, every
other row with `restore` low.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| -3 dB edge after calibration | 97 to 110 kHz | 107.33 kHz (102.49 to 107.33) | ff_hot | met |
| Passband ripple, 1 to 90 kHz | 1.5 dB | 1.08 dB | ss_cold | met |
| Attenuation at 300 kHz | 45 dB | 62.7 dB | ff_hot | met |
| DC gain over mismatch | -6.02 +-0.5 dB | -6.30 dB (-6.30 to -5.77) | tt sample 22 | met |
| THD, 50 nA at 20 kHz | 1 % | 0.87 % (0.60 to 0.87 after the fix) | ff_cold | met |
| THD, 100 nA at 20 kHz (stretch) | 1 % | 1.74 % | ff_cold | missed |
| Input noise, 10 Hz to 100 kHz | 2 nA | 1.61 nA (1.31 to 1.61) | ss_hot | met |
| Supply current | 60 uA | 25.5 uA | tt | met |
| Whole-circuit tone gain | -7.26 to -6.26 dB | -6.68 dB | tt | met |
| Calibration time | 150 us | 143.5 us | every corner | met |
| States at done, from a supply ramp | 1 % | 0.49 % | tt | met |
| Residual ringing after a step | 0.1 % | 0.00008 % (0.00005 to 0.00008) | ff_cold | met (after the fix) |
| Residual ringing over mismatch | 0.1 % | 0.0017 % | tt sample 2 | met (after the fix) |
| Code after recal (own row) | 1 code | 0 | ss_hot | met |
| Edge over mismatch (own row) | 97 to 110 kHz | 107.33 kHz (101.41 to 107.33) | tt sample 14 | met |
| Ripple over mismatch (own row) | 1.5 dB | 1.48 dB | tt sample 29 | met |
| Comparison-node headroom (own row) | 0 mV | -56 mV | ff_hot | missed |
| Logic code against trim search (own row) | 1 code | 1 | tt | met |
| Bias at done, from power-up (own row) | +-1 % | 0.09 % | tt | met |
| Decision noise, .noise estimate (own row) | 1 LSB | 0.98 LSB | ss_hot | met |
| Memory loop ringing (own row) | 5 % | 0 % | every corner | met |
| Model edge against transistors | 3 % | 0.19 % (0.02 to 0.19) | ff_hot | met |
| Logic testbench failures | 0 | 0 | RTL in Icarus | met |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | met |
| Setup slack, slow and fast, 5 % derate | 0 ns | 798.0 ns | routed logic | met |
| Hold slack, slow and fast, 5 % derate | 0 ns | 0.244 ns | routed logic | met |
| Routing violations | 0 | 0 | routed logic | met |
| Edge with 2 uA of DC against zero DC (own row) | 1 % | 0.073 % | ff_hot | met at tt, ss_hot, ff_hot; no value at ss_cold, ff_cold |
| THD, 50 nA on 2 uA of DC (own row) | 1 % | 0.72 % | tt | same |
| Input noise with 2 uA held, .noise estimate (own row) | 2 nA | 1.71 nA | ss_hot | same |
| Ripple, 10 Hz to 90 kHz, 2 uA held (own row) | 1.5 dB | 1.10 dB | ss_hot | same |
| Restoration loop phase margin (own row) | 45 deg | 68.3 deg | tt | same |
| DC left at iin when the window closes (own rows) | +-10 nA | 0.047 nA | ss_cold | met (ss_cold, ff_hot) |

The codes that the logic reached are 28 (tt), 26 (ss_cold), 56 (ss_hot), 9 (ff_cold) and 29 (ff_hot).
Attenuation at 500 kHz and 1 MHz on the extracted core is 84.6 and 94.4 dB at tt and 83.6 and 93.1 dB
at ff_hot, the worst corner (83.6 to 85.2 dB and 93.1 to 95.6 dB over the five corners), against 86.7 to
88.8 dB and 117.9 to 120.1 dB on the model, which has no coupling between nodes.
`make crossings` (outside CI) runs the shortest benches at four crossings of process, supply,
temperature and passives. It was last run before this change and ended in CROSSINGS FAIL on node
headroom and on the logic's code against the trim search (2 codes) at ff, 1.1 V and 70 C, both held in
`signoff/pending`; it now includes the restore bench and has not been run on these netlists.
At ss_hot the input noise splits into integrator pMOS 2.00 nA2, inverters with their resistors 0.29,
sinks 0.03, tree 0.16, DAC 0.003 and the ADC diode 0.14. The drawn core
(`signoff run signoff/ladder_core.toml`, SIGNOFF OPEN) is LVS clean and covers 0.300 mm2. Its DRC runs
the kit's KLayout deck without the density rules and fails MIM.gR, the kit's recommended total of
174800 um2 of MIM for a whole chip: the core holds 223696 um2 of cap_cmim. The whole IP holds
328885 um2 (core 223696, replica 76089, tree 14700, restoration 14400, the last three from their
schematics), against the same goal of 174800 um2. A core at 0.5 uA with a sign table whose second
harmonics cancel reached 137287 um2 drawn, LVS and DRC clean, but missed ripple over mismatch, so it is
recorded in `doc/design_notes.rst` and not adopted. Density rules are left to the chip and were not run
(the core alone has Metal5 near 89 % and TopMetal1 near 83 %, against maxima of 60 and 70 %), and
antennas are not checked (`start_b` reaches five switch gates). Every open item is listed in
`signoff/pending`, which CI prints.

With `restore` low no range of photodiode DC is stated: at the code that the whole circuit holds,
137 nA of DC takes the edge above 110 kHz at ff_hot and ff_cold, and 90 nA already does at ff_cold
(datasheet, DC restoration), so a photodiode that carries DC is meant to be used with `restore` high.
With `restore` high the edge stays within 1 % of its zero-DC value up to 4 uA or more at tt, ss_hot
and ff_hot. The held source droops by 21.0 nA/s at ff_hot and 2 uA, so the DC must
be sampled again at least once a second (restore bench, extracted core). ss_cold with 2 uA and ff_cold
give no restoration figures, because the bench finds no operating point of the closed sampling loop
there.

The Verilog-A model (`model/batten_ladder.va`) takes its parameters at every corner from block
simulations through the real DAC and tree and from the extracted core's node capacitances, and its
edge is compared with the transistors' AC by the model bench. Its long records (`make model-records`,
outside CI, results in `doc/records`) give an uncalibrated edge spread of 82.8 to 126.1 kHz with tt's
code held at every corner, against 101.9 to 106.4 kHz at each corner's own code, and THD against
amplitude from 10 to 200 nA. The controller has a self-checking testbench and a reset test in Icarus
(`tb/`), and goes through the kit's stock OpenROAD flow (`flow/run_flow.py`, `make flow`) at the slow
and fast corners. LVS of the routed controller is not claimed, because the flow's `make lvs` fails as
installed. The datasheet is `doc/datasheet.rst`, and `make datasheet` makes its plots and tables from
a signoff run folder.

## Blocks

| File | Block | Ports |
|---|---|---|
| `blocks/ladder_core.spice` | filter core | iin iout nbias ncasc icasc pcasc pstart start_b vdd vss |
| `blocks/bias_dac.spice` | 6-bit DAC | iref code0 .. code5 idac vdd vss |
| `blocks/mirror_tree.spice` | bias distribution | idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd vss |
| `blocks/replica.spice` | replica, step, 5/8 copy, current memories | rbias sbias ncasc reset reset_b step step_b node dummy vdd vss |
| `blocks/strongarm.spice` | latch with output latch | inp inn clk out out_b vdd vss |
| `blocks/dc_restore.spice` | DC restoration, sampled current memory | iin nbias ncasc pcasc mode sample start boost vdd vss |
| `blocks/batten_ladder.spice` | top level with the logic | iin iout iref clk rst_n recal restore sample code0 .. code5 done cal_limit restore_ready vdd vss |
| `layout/ladder_core.tcl` | drawn core (Magic), built by `make layout` | the core's ports, labelled on metal4 |
| `rtl/cal_sar.sv` | calibration controller | clk rst_n recal decision sample, code[5:0] done cal_limit cal_hold cal_step cal_strobe cal_fast cal_start cal_restore |
| `model/batten_ladder.va` | Verilog-A model of the core (OpenVAF) | iin iout vdd vss |

The design decisions and the failures met on the way are in `doc/design_notes.rst`, and the review of
the plan in `doc/design_review.rst`. `scripts/synth.py` computes the Chebyshev prototype and the
capacitor values.

## Use

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog,
OpenVAF, Magic, KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with its `venv` module, and `signoff`, the project's sign-off
tool. Only a run that ends in SIGNOFF PASS is signed off. Every make target first builds the
logic and a Python environment in `build/venv` from `requirements.txt`, and runs the benches with it.

Run the whole-circuit system bench at tt:

    make system

Run the tests:

    make test

`.ci/run` installs what CI needs, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints the pending list and its own wall time.
