* core schematic lines for the model bench's device lifting
.subckt ladder_core iin iout nbias ncasc icasc pcasc pstart start_b vdd vss
xint1_diode iin iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; unit
xint2_diode int2 int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
+ as=36.4p ad=30.4p ps=203.6u pd=163u
xint2_to_inv2 int2_to_inv2_drain int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
xint2_to_inv2_cascode inv2 pcasc int2_to_inv2_drain vdd sg13_lv_pmos w=8u l=2u ng=1
xinv2_diode_cascode inv2 icasc inv2_diode_drain vss sg13_lv_nmos w=4u l=2u ng=1
xinv2_diode inv2_diode_drain inv2 inv2_diode_source vss sg13_lv_nmos w=1u l=4u ng=1
xinv2_diode_r inv2_diode_source vss vss rhigh w=1u l=92u
xinv2_to_int1_cascode iin icasc inv2_to_int1_drain vss sg13_lv_nmos w=4u l=2u ng=1
xinv2_to_int1 inv2_to_int1_drain inv2 inv2_to_int1_source vss sg13_lv_nmos w=1u l=4u ng=1
xinv2_to_int1_r inv2_to_int1_source vss vss rhigh w=1u l=92u
xsink_int2_1 sink_int2_1_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1
xsink_int2_2 sink_int2_2_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1
xsink_int4_1 sink_int4_1_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1
xsink_int4_2 sink_int4_2_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1
xsource_1 int3 source vdd vdd sg13_lv_pmos w=160u l=2u ng=8
xsource_2 int3 source vdd vdd sg13_lv_pmos w=160u l=2u ng=8
xsource_sink source_sink_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1
xc2_1 int2 vdd cap_cmim w=67.3u l=67.3u
.ends ladder_core
