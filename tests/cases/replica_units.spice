.subckt replica rbias node vdd vss
xoutput1 output_mid1 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; source unit
xoutput2 output_source integ output_mid1 vdd sg13_lv_pmos w=160u l=2u ng=8
+ as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput3 output_mid2 integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput4 output_source integ output_mid2 vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xoutput_cascode node pcascode output_source vdd sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdiode1 diode_mid integ vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xdiode2 integ integ diode_mid vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xsink1 sink_top rbias sink_mid1 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink2 sink_mid1 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink3 sink_top rbias sink_mid2 vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink4 sink_mid2 rbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmemory memory_drain memory_gate vss vss sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmemory_cascode node memory_regulate memory_drain vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xswitch node reset memory_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlong node vss lp1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnode node vss cap_cmim w=28u l=28u
Cwire_node node vss 20f
.ends replica
