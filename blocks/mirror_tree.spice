.subckt mirror_tree idac fast start_b nbias ncasc icasc pcasc pstart rbias sbias vdd vss

* DAC INPUT MIRROR
* Eight 1 um fingers a device, so the core's lines take exactly five of the master's eight.
xmaster idac idac vdd vdd sg13_lv_pmos w=8u l=10u ng=8 as=1.82p ad=1.52p ps=11.36u pd=8u  ; 80 um2 for flicker, and a low vdsat, because the copies feed thick-oxide diodes near 0.79 V at ss_cold
xcopy rbias idac vdd vdd sg13_lv_pmos w=8u l=10u ng=8 as=1.82p ad=1.52p ps=11.36u pd=8u  ; 1:1 copy of I_DAC, the replica keeps its current
xcopy_core core_diode idac vdd vdd sg13_lv_pmos w=5u l=10u ng=5 as=1.1p ad=1.1p ps=6.68u pd=6.68u  ; 5/8 of I_DAC, the core's I_B
xcopy_cascode ncasc idac vdd vdd sg13_lv_pmos w=8u l=10u ng=8 as=1.82p ad=1.52p ps=11.36u pd=8u  ; 1:1 copy of I_DAC
xcopy_icasc icasc idac vdd vdd sg13_lv_pmos w=5u l=10u ng=5 as=1.1p ad=1.1p ps=6.68u pd=6.68u  ; 5/8 of I_DAC, as the inverter units

* CASCODE LINE
xcascode_bias ncasc ncasc vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; strong inversion, lifts every sink drain about 0.27 V for the thick-oxide vdsat at ss_cold

* SINK DIODES
* The core gets its own diode because its line on the replica's diode would slow rbias to a 3 us time constant.
* Each diode is the cascoded sink unit with its gate on the cascode's drain, so it sits at the sinks' drain voltage.
* A diode is four sink units, two in series and two such pairs in parallel, so it keeps the unit's W/L
* with four times its area against the mismatch of the calibrated edge.
xdiode_cascode rbias ncasc rbias_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xdiode_1a rbias_drain rbias rbias_mid_1 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit
xdiode_1b rbias_mid_1 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xdiode_2a rbias_drain rbias rbias_mid_2 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xdiode_2b rbias_mid_2 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xdiode_core_cascode core_diode ncasc core_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xdiode_core_1a core_drain core_diode core_mid_1 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit
xdiode_core_1b core_mid_1 core_diode vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xdiode_core_2a core_drain core_diode core_mid_2 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xdiode_core_2b core_mid_2 core_diode vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same

* INVERTER CASCODE LINE
* One inverter unit with its rhigh under a diode four times as wide as the inverter cascodes, so every
* inverter unit's drain sits one small cascode Vgs difference below its gate and tracks the rhigh drop.
xicasc_diode icasc icasc icasc_gate vss sg13_lv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.36u pd=11.52u  ; W/L 5 against the cascodes' 1.25
xicasc_unit icasc_gate icasc_gate icasc_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; the core's inverter unit
xicasc_r icasc_source vss vss rhigh w=1u l=147u  ; the core's inverter resistor

* PMOS CASCODE LINE
* A pMOS unit diode and a diode twice as wide as the core's pMOS cascodes, so a cascoded copy's own Vsd
* stays within a few tens of mV of its diode's. pcasc sits at 0.26 V at ss_cold, code 63, so its sink is a
* plain weak-inversion mirror with no resistor or cascode.
xcopy_pcasc pcasc_mirror idac vdd vdd sg13_lv_pmos w=5u l=10u ng=5 as=1.1p ad=1.1p ps=6.68u pd=6.68u  ; 5/8 of I_DAC, the integrator unit's current
xpcasc_mirror pcasc_mirror pcasc_mirror vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; Vgs near 0.25 V at ss_cold
xpcasc_sink pcasc pcasc_mirror vss vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; saturated from 0.12 V
xpcasc_unit pcasc_top pcasc_top vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; the core's integrator unit
xpcasc_diode pcasc pcasc pcasc_top vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; W/L 8 against the cascodes' 4

* START-UP PRE-BIAS
* Sixteen pMOS unit diodes take sixteen times I_B while start is high, so the five integrator gates
* (about 240 pF) are pulled from vdd to their bias Vsg in a few microseconds. The sink is off otherwise.
xpstart pstart pstart vdd vdd sg13_lv_pmos w=2560u l=2u ng=128 as=492.4p ad=486.4p ps=2649.24u pd=2608.64u  ; sixteen integrator units
xpstart_switch pstart start pstart_sink_top vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; off outside start-up
xpstart_sink_cascode pstart_sink_top icasc pstart_sink_drain vss sg13_lv_nmos w=40u l=2u ng=16 as=8.35p ad=7.6p ps=49.18u pd=43.8u  ; sixteen inverter cascodes
xpstart_sink pstart_sink_drain icasc_gate pstart_sink_source vss sg13_lv_nmos w=19.84u l=8u ng=16 as=4.14p ad=3.77p ps=30.6u pd=27.38u  ; sixteen inverter unit copies, 16 I_B
xpstart_sink_r pstart_sink_source vss vss rhigh w=16u l=147u  ; sixteen inverter resistors side by side
xstart_inverter_p start start_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xstart_inverter_n start start_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same

* NBIAS LOW-PASS
* One long pMOS with its gate at vss makes 20 MOhm at ff_hot and 0.4 GOhm at ss_cold, so the pole lies
* between about 16 Hz and 320 Hz. With the INT3 source on nbias, a longer chain (four of these, or two)
* left the operating point to source stepping, which stopped up to 1.5 mV off on the bias lines, or
* failed at the thd bench's reltol. The sinks on nbias are thick-oxide devices because the thin-oxide
* units leaked 27 pA (tt) to 150 pA (ff_hot) each, which this resistor turns into an error.
xlong nbias vss core_diode vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 20 MOhm or more
xfilter1 nbias vss cap_cmim w=70u l=70u  ; 7.35 pF
xfilter2 nbias vss cap_cmim w=70u l=70u  ; 7.35 pF
xfilter3 nbias vss cap_cmim w=70u l=70u  ; 7.35 pF, about 25 pF with the five sink gates

* CALIBRATION BYPASS
* A transmission gate, because nbias sits at a thick-oxide Vgs (up to 0.78 V at ss_cold), where an
* NMOS switch alone stays off and left nbias 9 % short of its code at done.
xbypass core_diode fast nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; tens of kOhm, far below the diode's 1/gm, so nbias settles within one trial
xbypass_p core_diode fast_b nbias vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; conducts where the NMOS runs out of gate drive
xfast_inverter_p fast_b fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter for the pMOS gate
xfast_inverter_n fast_b fast vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same

* STEP LINE
xsink_cascode sbias ncasc sink_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xsink sink_drain rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit, I_B into the step diode
xstep sbias sbias vdd vdd sg13_lv_pmos w=128u l=20u ng=64 as=24.92p ad=24.32p ps=156.9u pd=152.3u  ; 64 fingers of the 2u/20u step unit, I_B/64 each

Cwire_nbias nbias vss 40f  ; estimated wiring, five sink gates across the core
Cwire_rbias rbias vss 10f  ; estimated wiring
Cwire_sbias sbias vss 10f  ; estimated wiring
Cwire_ncasc ncasc vss 40f  ; estimated wiring, the core's five sinks and the replica
Cwire_icasc icasc vss 50f  ; estimated wiring, ten inverter cascode gates across the core
Cwire_pcasc pcasc vss 30f  ; estimated wiring, four pMOS cascode gates
Cwire_pstart pstart vss 50f  ; estimated wiring, five pre-bias switches

.ends mirror_tree
