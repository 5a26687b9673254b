.subckt dc_restore iin nbias ncasc pcasc mode sample start boost vdd vss

* CONTROL INVERTERS
* The error node's pull-up takes a twice-inverted sample, so it acts only after the sample switch has opened.
xmode_inverter_p mode_b mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmode_inverter_n mode_b mode vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xsample_inverter_p sample_b sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xsample_inverter_n sample_b sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xlate_inverter_p sample_late sample_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xlate_inverter_n sample_late sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xboost_inverter_p boost_b boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xboost_inverter_n boost_b boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same

* RESTORING SOURCE
* With the mode off its gate is pulled to vdd through the pre-bias switches, so the source is its own
* thick-oxide mode switch. A switch in its source left a node between two off devices that stopped the
* operating point of the extracted core.
xsource iin hold vdd vdd sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=391.2u pd=326u  ; thick oxide on the held gate, W/L 160 keeps 0.17 V of drain room at ff_hot with 2.8 uA

* STANDING SINK
* The source carries I_B beyond the DC, so its gm never falls to zero and an offset of either sign is restored.
xstanding_cascode iin ncasc standing_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xstanding standing_drain nbias standing_source vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; core sink unit, I_B
xstanding_switch standing_source mode vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; mode switch, thick oxide against leakage into iin

* SENSE
* INT1's unit on iin under a pcasc cascode, so the copy sits at INT1's own Vsd and carries INT1's current.
xsense sense_top iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; the core's integrator unit
xsense_cascode sense_drain pcasc sense_top vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; cascode, W/L 4 as in the core
xsense_switch sense_drain mode sense_stack vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; mode switch; the cascode takes its drop
xsense_diode_cascode sense_stack sense_stack sense_diode vss sg13_lv_nmos w=32u l=2u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u  ; upper diode of the stack, biases the copy's cascode
xsense_diode sense_diode sense_diode vss vss sg13_lv_nmos w=32u l=16u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u  ; 1u/16u fingers lift the diode to 0.13 V at ff_hot, the copy's drain room
xsense_copy sense_copy_mid sense_diode vss vss sg13_lv_nmos w=4u l=16u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  ; four of the 32 fingers, 1/8
xsense_copy_cascode error sense_stack sense_copy_mid vss sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  ; holds the copy at its diode's drain voltage
* Until done both copies grow to 16 of 32 fingers, so the loop slews four times faster from the vdd
* that a supply ramp leaves on hold. The pMOS pre-bias cannot pull hold below about 0.85 V at ss_cold,
* where the source needs 0.43 V. The last 256 cycles run at 1/8.
xsense_boost sense_boost_mid sense_diode vss vss sg13_lv_nmos w=12u l=16u ng=12 as=2.38p ad=2.04p ps=19.04u pd=16.32u  ; twelve more fingers while boost is high
xsense_boost_cascode sense_boost_drain sense_stack sense_boost_mid vss sg13_lv_nmos w=12u l=2u ng=12 as=2.38p ad=2.04p ps=19.04u pd=16.32u  ; same
xsense_boost_switch error boost sense_boost_drain vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on the error node only, never on hold

* REFERENCE
* Four core sink units on nbias, two in series and two such pairs in parallel, follow I_B through every
* trial code with four times the unit's area against mismatch. Sense and reference keep running in hold,
* because switching the sinks on nbias kicks a line whose low-pass takes milliseconds to recover.
xreference_cascode reference_drain ncasc reference_top vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xreference_1a reference_top nbias reference_mid_1 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit
xreference_1b reference_mid_1 nbias reference_source vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xreference_2a reference_top nbias reference_mid_2 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xreference_2b reference_mid_2 nbias reference_source vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xreference_switch reference_source mode vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u  ; mode switch, wide, so its drop moves the sinks by under 0.1 %
xreference_diode_cascode reference_drain reference_drain reference_diode vdd sg13_lv_pmos w=64u l=1u ng=32 as=11.56p ad=10.88p ps=79.56u pd=74.88u  ; upper diode of the stack
xreference_diode reference_diode reference_diode vdd vdd sg13_lv_pmos w=64u l=4u ng=32 as=11.56p ad=10.88p ps=79.56u pd=74.88u  ; 32 fingers of 2u/4u
xreference_copy reference_copy_mid reference_diode vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u  ; four of the 32 fingers, 1/8
xreference_copy_cascode error reference_drain reference_copy_mid vdd sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u  ; holds the copy at its diode's drain voltage
xreference_boost reference_boost_mid reference_diode vdd vdd sg13_lv_pmos w=24u l=4u ng=12 as=4.76p ad=4.08p ps=33.04u pd=28.32u  ; twelve more fingers while boost is high
xreference_boost_cascode reference_boost_drain reference_drain reference_boost_mid vdd sg13_lv_pmos w=24u l=1u ng=12 as=4.76p ad=4.08p ps=33.04u pd=28.32u  ; same
xreference_boost_switch error boost_b reference_boost_drain vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same

* SAMPLE AND HOLD
* No thin oxide and no pMOS with a terminal above hold touches the held node. In hold the error node is
* pulled to vdd, so the open sample switch has its source on hold and a negative Vgs.
xerror_pullup error sample_late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; parks the error node at vdd in hold
xsample_switch error sample hold vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; opens in 100 ps onto about 23 pF
xsample_dummy hold sample_b hold vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half the switch, takes back its channel charge
* The hold capacitor is referred to vdd, because one to vss turns each mV of supply into tens of nA at iin.
xhold_1 hold vdd cap_cmim w=60u l=60u  ; 5.4 pF; four plates give 21.6 pF, four times the first prototype's at 1/8 copies
xhold_2 hold vdd cap_cmim w=60u l=60u  ; same
xhold_3 hold vdd cap_cmim w=60u l=60u  ; same
xhold_4 hold vdd cap_cmim w=60u l=60u  ; same

* PRE-BIAS
* While start is high a diode of the source's size at I_B pulls hold down from vdd, where a supply ramp
* leaves it. The switches are pMOS, since hold starts near vdd where an NMOS has no gate drive. Outside
* start their middle node is pulled to vss, so the switch on hold has its far terminal below hold. With
* the mode off the switches stay on and hold is pulled to vdd.
xselect_p1 select_mid start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR of start and mode_b
xselect_p2 select_b mode_b select_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same
xselect_n1 select_b start vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xselect_n2 select_b mode_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same
xprebias_pullup prebias mode vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; mode off: hold at vdd, the source off
xprebias_diode prebias prebias vdd vdd sg13_hv_pmos w=320u l=2u ng=16 as=66.8p ad=60.8p ps=391.2u pd=326u  ; the source's size
xprebias_cascode prebias ncasc prebias_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xprebias_sink prebias_drain nbias prebias_source vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; core sink unit, I_B
xprebias_sink_start prebias_source start prebias_foot vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sinks only in start
xprebias_sink_mode prebias_foot mode vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; and with the mode on
xprebias_switch_diode prebias select_b prebias_middle vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; from the diode
xprebias_pulldown prebias_middle select_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; middle node at vss in hold
xprebias_switch_hold prebias_middle select_b hold vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; onto hold; narrow, because its junction on hold leaks into it from the well

.ends dc_restore
