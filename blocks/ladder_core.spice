.subckt ladder_core iin iout nbias ncasc icasc pcasc pstart start_b vdd vss

* INT1
xint1_diode iin iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; W/L 80, weak inversion near 0.5 uA, 320 um2 against flicker
xint1_to_int2 int2 iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; uncascoded, its drain sits at another diode's Vsg
xc1_1 iin vdd cap_cmim w=67.3u l=67.3u  ; C1 = 19.7 pF
xc1_2 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_trim iin vdd cap_cmim w=63.67u l=63.67u  ; trim plate, 6.09 pF

* INT2
xint2_diode int2 int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same unit in every integrator
xint2_to_inv2 int2_to_inv2_drain int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; feeds INV2's diode, which sits far below int2
xint2_to_inv2_cascode inv2 pcasc int2_to_inv2_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xsink_int2_1_cascode int2 ncasc sink_int2_1_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion, holds the sink drain near 0.25 V
xsink_int2_1 sink_int2_1_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; thick oxide, no gate leakage into the filtered nbias
xsink_int2_2_cascode int2 ncasc sink_int2_2_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same
xsink_int2_2 sink_int2_2_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xc2_1 int2 vdd cap_cmim w=67.3u l=67.3u  ; C2 = 23.9 pF
xc2_2 int2 vdd cap_cmim w=67.3u l=67.3u  ; same
xc2_3 int2 vdd cap_cmim w=67.3u l=67.3u  ; same
xc2_trim int2 vdd cap_cmim w=47.90u l=47.90u  ; trim plate, 3.45 pF

* INT3
xint3_diode int3 int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_int2 int2 int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_int4 int4 int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_inv3 int3_to_inv3_drain int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_inv3_cascode inv3 pcasc int3_to_inv3_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xc3_1 int3 vdd cap_cmim w=67.3u l=67.3u  ; C3 = 60.1 pF
xc3_2 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_3 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_4 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_5 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_6 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_7 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_8 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_trim int3 vdd cap_cmim w=61.56u l=61.56u  ; trim plate, 5.69 pF

* SOURCE AT INT3
* Two integrator units source 2 I_B into INT3. Their gates sit on their own diode, fed from one sink
* unit, with no low-pass, because a filtered line here settled in about 1 ms and added its own noise.
xsource_diode source source vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; integrator unit at I_B
xsource_1 int3 source vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same unit, uncascoded as the copies
xsource_2 int3 source vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xsource_sink_cascode source ncasc source_sink_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the sinks' cascode
xsource_sink source_sink_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; sink unit, so source and sinks follow one nbias

* INT4
xint4_diode int4 int4 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint4_to_inv4 int4_to_inv4_drain int4 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint4_to_inv4_cascode inv4 pcasc int4_to_inv4_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xsink_int4_1_cascode int4 ncasc sink_int4_1_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion, holds the sink drain near 0.25 V
xsink_int4_1 sink_int4_1_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; thick oxide, no gate leakage into the filtered nbias
xsink_int4_2_cascode int4 ncasc sink_int4_2_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same
xsink_int4_2 sink_int4_2_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same
xc4_1 int4 vdd cap_cmim w=67.3u l=67.3u  ; C4 = 22.9 pF
xc4_2 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_3 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_trim int4 vdd cap_cmim w=40.56u l=40.56u  ; trim plate, 2.47 pF

* INT5
xint5_diode int5 int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint5_to_int4 int4 int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint5_to_iout int5_to_iout_drain int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; cascoded, the ADC diode sits near 0.3 V
xint5_to_iout_cascode iout pcasc int5_to_iout_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xint5_to_iout_trim int5_to_iout_drain int5 vdd vdd sg13_lv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; adds the DC gain that the inverters and copies lose
xc5_1 int5 vdd cap_cmim w=67.3u l=67.3u  ; C5 = 74.8 pF
xc5_2 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_3 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_4 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_5 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_6 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_7 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_8 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_9 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_10 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_trim int5 vdd cap_cmim w=67.05u l=67.05u  ; trim plate, 6.75 pF

* INV2
xinv2_diode_cascode inv2 icasc inv2_diode_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv2_diode inv2_diode_drain inv2 inv2_diode_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; four times the area of the 0.62u/4u unit at its W/L, against copy mismatch
xinv2_diode_r inv2_diode_source vss vss rhigh w=1u l=147u  ; 218 kOhm, so the drop stays near 0.19 V at ss_cold, code 63
xinv2_to_int1_cascode iin icasc inv2_to_int1_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv2_to_int1 inv2_to_int1_drain inv2 inv2_to_int1_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv2_to_int1_r inv2_to_int1_source vss vss rhigh w=1u l=147u  ; same
xinv2_to_int2_cascode int2 icasc inv2_to_int2_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv2_to_int2 inv2_to_int2_drain inv2 inv2_to_int2_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv2_to_int2_r inv2_to_int2_source vss vss rhigh w=1u l=147u  ; same
xinv2_to_int3_cascode int3 icasc inv2_to_int3_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv2_to_int3 inv2_to_int3_drain inv2 inv2_to_int3_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv2_to_int3_r inv2_to_int3_source vss vss rhigh w=1u l=147u  ; same

* INV3
xinv3_diode_cascode inv3 icasc inv3_diode_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv3_diode inv3_diode_drain inv3 inv3_diode_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; four times the area of the 0.62u/4u unit at its W/L, against copy mismatch
xinv3_diode_r inv3_diode_source vss vss rhigh w=1u l=147u  ; 218 kOhm, so the drop stays near 0.19 V at ss_cold, code 63
xinv3_to_int3_cascode int3 icasc inv3_to_int3_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv3_to_int3 inv3_to_int3_drain inv3 inv3_to_int3_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv3_to_int3_r inv3_to_int3_source vss vss rhigh w=1u l=147u  ; same

* INV4
xinv4_diode_cascode inv4 icasc inv4_diode_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv4_diode inv4_diode_drain inv4 inv4_diode_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; four times the area of the 0.62u/4u unit at its W/L, against copy mismatch
xinv4_diode_r inv4_diode_source vss vss rhigh w=1u l=147u  ; 218 kOhm, so the drop stays near 0.19 V at ss_cold, code 63
xinv4_to_int3_cascode int3 icasc inv4_to_int3_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv4_to_int3 inv4_to_int3_drain inv4 inv4_to_int3_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv4_to_int3_r inv4_to_int3_source vss vss rhigh w=1u l=147u  ; same
xinv4_to_int4_cascode int4 icasc inv4_to_int4_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv4_to_int4 inv4_to_int4_drain inv4 inv4_to_int4_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv4_to_int4_r inv4_to_int4_source vss vss rhigh w=1u l=147u  ; same
xinv4_to_int5_cascode int5 icasc inv4_to_int5_drain vss sg13_lv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; same cascode
xinv4_to_int5 inv4_to_int5_drain inv4 inv4_to_int5_source vss sg13_lv_nmos w=1.24u l=8u ng=1 as=0.42p ad=0.42p ps=3.16u pd=3.16u  ; same unit
xinv4_to_int5_r inv4_to_int5_source vss vss rhigh w=1u l=147u  ; same

* START-UP PRE-BIAS
* Switches on while start_b is low, so each gate starts at the pstart level and not at vdd.
xstart_int1 iin start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum switch, its charge is lost on 20 pF or more
xstart_int2 int2 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int3 int3 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int4 int4 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int5 int5 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ladder_core
