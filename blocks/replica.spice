.subckt replica rbias sbias ncasc reset reset_b step step_b node dummy vdd vss

* REPLICA INTEGRATOR
* The replica and both nodes run at 2 I_B, which halves the decision noise power for the same node swing.
* C_R is trimmed at tt and an iref of 0.8 uA so that the search ends at code 25, where the core's edge is
* placed. It lies below twice the linear 1.029 C_unit, because the weak-inversion replica slows as its current
* falls through the step, and the diode and output copy add their gate capacitance.
* The diode and its output copy are each four strings of two filter units, twice the unit's W/L at eight
* times its area, because the crossing multiplies their ratio error by 2.2. Each unit is its own mismatch draw.
* Cascodes and memories at twice the width keep the old finger width, since the kit's model gives a
* 32 um finger less current per width than a 16 um one.
xdiode1 diode_mid1 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; filter's pMOS unit, so the replica tracks gm/C
xdiode2 integ integ diode_mid1 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode3 diode_mid2 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode4 integ integ diode_mid2 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode5 diode_mid3 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode6 integ integ diode_mid3 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode7 diode_mid4 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode8 integ integ diode_mid4 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xcr1 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcr2 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcr3 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcr4 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcr5 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcr6 integ vdd cap_cmim w=70u l=70u  ; 7.35 pF
xcrtrim integ vdd cap_cmim w=33u l=33u  ; 1.63 pF trim plate

* The step enters below the sink's cascode, where the drain sits at 0.23 to 0.33 V, so the cascoded pMOS step
* source keeps its headroom at every corner and the replica's branch is the core's own.
xsink_cascode integ ncasc sink_top vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; the core's sink cascode at twice the width
xsink1 sink_top rbias sink_mid1 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; two strings of two sink units, I_B at four times the area
xsink2 sink_mid1 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink3 sink_top rbias sink_mid2 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink4 sink_mid2 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink5 sink_top rbias sink_mid3 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink6 sink_mid3 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink7 sink_top rbias sink_mid4 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink8 sink_mid4 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* CASCODE BIAS
xpbias_sink_cascode pcascode ncasc pbias_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; sink cascode
xpbias_sink pbias_drain rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit, I_B
xpbias pcascode pcascode vdd vdd sg13_lv_pmos w=2.5u l=5.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; Vsg 0.12 to 0.15 V above the cascodes, the sources' Vsd, which leaves the node's peak room at ss_hot

* FALLING STEP
* Step source and copy are each four strings of two devices, because fingers share one mismatch draw.
xstep1 step_mid1 sbias vdd vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u  ; 32 fingers of 2u/20u, I_B for the four strings
xstep2 step_source sbias step_mid1 vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep3 step_mid2 sbias vdd vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep4 step_source sbias step_mid2 vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep5 step_mid3 sbias vdd vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep6 step_source sbias step_mid3 vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep7 step_mid4 sbias vdd vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep8 step_source sbias step_mid4 vdd sg13_lv_pmos w=64u l=20u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xstep_cascode step_out pcascode step_source vdd sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; same density as every pMOS cascode
xstep_on_n step_out step sink_top vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum steering gate
xstep_on_p step_out step_b sink_top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cancels the NMOS gate feedthrough
xstep_off_n step_out step_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dumps the step while idle
xstep_off_p step_out step vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same

* FIVE-EIGHTHS COPY
xcopy1 copy_mid1 sbias vdd vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u  ; 20 fingers, 5/8 of the step
xcopy2 copy_source sbias copy_mid1 vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy3 copy_mid2 sbias vdd vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy4 copy_source sbias copy_mid2 vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy5 copy_mid3 sbias vdd vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy6 copy_source sbias copy_mid3 vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy7 copy_mid4 sbias vdd vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy8 copy_source sbias copy_mid4 vdd sg13_lv_pmos w=40u l=20u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xcopy_cascode copy_out pcascode copy_source vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 10/16 of the step cascode, equal drain voltages
xcopy_on_n copy_out step node vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum steering gate
xcopy_on_p copy_out step_b node vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; cancels the NMOS gate feedthrough
xcopy_off_n copy_out step_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dumps the copy while idle
xcopy_off_p copy_out step vss vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same

* COMPARISON NODE
xoutput1 output_mid1 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; the diode's four units, the replica's output copy
xoutput2 output_source integ output_mid1 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput3 output_mid2 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput4 output_source integ output_mid2 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput5 output_mid3 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput6 output_source integ output_mid3 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput7 output_mid4 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput8 output_source integ output_mid4 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput_cascode node pcascode output_source vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; 2 I_B at the cascode density
xmemory memory_drain memory_gate vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gm/ID near 6 for low sampled noise, Vgs 0.5 V gives the node room for its cascode
* The memory cascode is regulated because a plain one left the node near 60 MOhm at tt and 27 MOhm at ff_hot.
xmemory_cascode node memory_regulate memory_drain vss sg13_lv_nmos w=32u l=4u ng=2 as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; weak inversion, Vgs near 0.2 V
xmemory_amplifier memory_regulate memory_drain vss vss sg13_lv_nmos w=0.5u l=16u ng=2 as=0.17p ad=0.17p ps=2.68u pd=2.68u  ; the memory's own length at a quarter of its density, so the memory's Vds tracks its Vgs
xmemory_load memory_regulate sbias vdd vdd sg13_lv_pmos w=16u l=20u ng=8 as=3.72p ad=3.12p ps=24.24u pd=19.04u  ; 8 step units, I_B/8
xmemory_switch node reset memory_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum channel charge
xmemory_half memory_gate reset_b memory_gate vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; half-size dummy switch takes back the channel charge
* The hold capacitance grows with the memory's gm, so the sampled noise per LSB falls with the node's current.
* The memory follows the replica's recovery from the previous step with a time constant close to the
* replica's own, and 14 reset cycles leave it about 0.6 LSB behind.
xhold1 memory_gate vss cap_cmim w=70u l=70u  ; 7.35 pF, twice the single node's
xhold2 memory_gate vss cap_cmim w=70u l=70u  ; 7.35 pF
xnode1 node vss cap_cmim w=40u l=40u  ; 2.4 pF, with its twin 4.8 pF for an I_B step, so the node peaks below its pMOS cascodes' edge at ss_hot
xnode2 node vss cap_cmim w=40u l=40u  ; 2.4 pF

* DUMMY NODE
xtwin1 twin twin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; two units, the replica diode without step
xtwin2 twin twin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xtwin_cap1 twin vdd cap_cmim w=70u l=70u  ; 7.35 pF, with three more, filters the twin's and its sink's noise above 200 kHz
xtwin_cap2 twin vdd cap_cmim w=70u l=70u  ; 7.35 pF
xtwin_cap3 twin vdd cap_cmim w=70u l=70u  ; 7.35 pF
xtwin_cap4 twin vdd cap_cmim w=70u l=70u  ; 7.35 pF
xtwin_cascode twin ncasc twin_sink vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the replica's
xtwin_sink1 twin_sink rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; as the replica's
xtwin_sink2 twin_sink rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xdummy1 dummy_source twin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; a copy of 2 I_B that is never stepped, made as the node's
xdummy2 dummy_source twin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdummy_cascode dummy pcascode dummy_source vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; as the node's
xdummy_memory dummy_drain dummy_gate vss vss sg13_lv_nmos w=2u l=16u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as the node's
xdummy_memory_cascode dummy dummy_regulate dummy_drain vss sg13_lv_nmos w=32u l=4u ng=2 as=10.88p ad=10.88p ps=64.68u pd=64.68u  ; as the node's
xdummy_amplifier dummy_regulate dummy_drain vss vss sg13_lv_nmos w=0.5u l=16u ng=2 as=0.17p ad=0.17p ps=2.68u pd=2.68u  ; as the node's
xdummy_load dummy_regulate sbias vdd vdd sg13_lv_pmos w=16u l=20u ng=8 as=3.72p ad=3.12p ps=24.24u pd=19.04u  ; as the node's
xdummy_switch dummy reset dummy_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the node's
xdummy_half dummy_gate reset_b dummy_gate vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  ; as the node's
xdummy_hold1 dummy_gate vss cap_cmim w=70u l=70u  ; as the node's
xdummy_hold2 dummy_gate vss cap_cmim w=70u l=70u  ; as the node's
xdummy_cap1 dummy vss cap_cmim w=40u l=40u  ; as the node's
xdummy_cap2 dummy vss cap_cmim w=40u l=40u  ; as the node's
* A shorted gate pair matches the feedthrough of the copy's steering gates on the node.
xdummy_on_n dummy step dummy vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the node's
xdummy_on_p dummy step_b dummy vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the node's

Cwire_node node vss 20f  ; estimated wiring
Cwire_dummy dummy vss 20f  ; estimated wiring
Cwire_memory memory_gate vss 5f  ; estimated wiring
Cwire_dummy_memory dummy_gate vss 5f  ; estimated wiring

.ends replica
