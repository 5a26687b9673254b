.subckt ladder_core iin iout nbias ncasc icasc pcasc pstart start_b vdd vss

* INT1
xint1_diode iin iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; W/L 80 for an inversion level near 0.04, 320 um2 against flicker
xint1_to_int2 int2 iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; uncascoded, its drain sits at another diode's Vsg
xc1_1 iin vdd cap_cmim w=67.3u l=67.3u  ; C1 = 66.6 pF, the photodiode's 10 pF and the node's own load taken off
xc1_2 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_3 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_4 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_5 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_6 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_7 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_8 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_9 iin vdd cap_cmim w=67.3u l=67.3u  ; same
xc1_trim iin vdd cap_cmim w=60.31u l=60.31u  ; trim plate, 5.47 pF

* INT2
xint2_diode int2 int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same unit in every integrator
xint2_to_int3 int3 int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint2_to_inv2 int2_to_inv2_drain int2 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; feeds INV2's diode, which sits far below int2
xint2_to_inv2_cascode inv2 pcasc int2_to_inv2_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xc2_1 int2 vdd cap_cmim w=67.3u l=67.3u  ; C2 = 31.8 pF
xc2_2 int2 vdd cap_cmim w=67.3u l=67.3u  ; same
xc2_3 int2 vdd cap_cmim w=67.3u l=67.3u  ; same
xc2_4 int2 vdd cap_cmim w=67.3u l=67.3u  ; same
xc2_trim int2 vdd cap_cmim w=55.74u l=55.74u  ; trim plate, 4.67 pF

* INT3
xint3_diode int3 int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_inv3 int3_to_inv3_drain int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint3_to_inv3_cascode inv3 pcasc int3_to_inv3_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xsink_1_cascode int3 ncasc sink_1_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak inversion, holds the sink drain near 0.25 V
xsink_1 sink_1_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; thick oxide, no gate leakage into the filtered nbias
xsink_2_cascode int3 ncasc sink_2_drain vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same
xsink_2 sink_2_drain nbias vss vss sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; the two sinks set every branch at I_B
xc3_1 int3 vdd cap_cmim w=67.3u l=67.3u  ; C3 = 114.7 pF
xc3_2 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_3 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_4 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_5 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_6 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_7 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_8 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_9 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_10 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_11 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_12 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_13 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_14 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_15 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_16 int3 vdd cap_cmim w=67.3u l=67.3u  ; same
xc3_trim int3 vdd cap_cmim w=62.46u l=62.46u  ; trim plate, 5.86 pF

* INT4
xint4_diode int4 int4 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint4_to_int3 int3 int4 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint4_to_inv4 int4_to_inv4_drain int4 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint4_to_inv4_cascode inv4 pcasc int4_to_inv4_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xc4_1 int4 vdd cap_cmim w=67.3u l=67.3u  ; C4 = 43.5 pF
xc4_2 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_3 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_4 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_5 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_6 int4 vdd cap_cmim w=67.3u l=67.3u  ; same
xc4_trim int4 vdd cap_cmim w=41.54u l=41.54u  ; trim plate, 2.60 pF

* INT5
xint5_diode int5 int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint5_to_int4 int4 int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; same
xint5_to_iout int5_to_iout_drain int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u  ; cascoded, the ADC diode sits near 0.3 V
xint5_to_iout_cascode iout pcasc int5_to_iout_drain vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; drain held near its diode's Vsd by pcasc
xint5_to_iout_trim int5_to_iout_drain int5 vdd vdd sg13_lv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; adds the 2 % of DC gain that the inverters and copies lose
xc5_1 int5 vdd cap_cmim w=67.3u l=67.3u  ; C5 = 72.8 pF
xc5_2 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_3 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_4 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_5 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_6 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_7 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_8 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_9 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_10 int5 vdd cap_cmim w=67.3u l=67.3u  ; same
xc5_trim int5 vdd cap_cmim w=56.42u l=56.42u  ; trim plate, 4.78 pF

* INV2
xinv2_diode_cascode inv2 icasc inv2_diode_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv2_diode inv2_diode_drain inv2 inv2_diode_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L 0.25, so Vgs holds unit and cascode at ff_hot (0.28 V at code 0)
xinv2_diode_r inv2_diode_source vss vss rhigh w=1u l=92u  ; 136 kOhm, 0.19 V at most at ss_cold, code 63
xinv2_to_int1_cascode iin icasc inv2_to_int1_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv2_to_int1 inv2_to_int1_drain inv2 inv2_to_int1_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv2_to_int1_r inv2_to_int1_source vss vss rhigh w=1u l=92u  ; same
xinv2_to_int2_cascode int2 icasc inv2_to_int2_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv2_to_int2 inv2_to_int2_drain inv2 inv2_to_int2_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv2_to_int2_r inv2_to_int2_source vss vss rhigh w=1u l=92u  ; same

* INV3
xinv3_diode_cascode inv3 icasc inv3_diode_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv3_diode inv3_diode_drain inv3 inv3_diode_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L 0.25, so Vgs holds unit and cascode at ff_hot (0.28 V at code 0)
xinv3_diode_r inv3_diode_source vss vss rhigh w=1u l=92u  ; 136 kOhm, 0.19 V at most at ss_cold, code 63
xinv3_to_int2_cascode int2 icasc inv3_to_int2_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv3_to_int2 inv3_to_int2_drain inv3 inv3_to_int2_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv3_to_int2_r inv3_to_int2_source vss vss rhigh w=1u l=92u  ; same
xinv3_to_int3_cascode int3 icasc inv3_to_int3_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv3_to_int3 inv3_to_int3_drain inv3 inv3_to_int3_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv3_to_int3_r inv3_to_int3_source vss vss rhigh w=1u l=92u  ; same
xinv3_to_int4_cascode int4 icasc inv3_to_int4_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv3_to_int4 inv3_to_int4_drain inv3 inv3_to_int4_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv3_to_int4_r inv3_to_int4_source vss vss rhigh w=1u l=92u  ; same

* INV4
xinv4_diode_cascode inv4 icasc inv4_diode_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode gate on this drain, so the diode's unit drain sits at its copies' level
xinv4_diode inv4_diode_drain inv4 inv4_diode_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L 0.25, so Vgs holds unit and cascode at ff_hot (0.28 V at code 0)
xinv4_diode_r inv4_diode_source vss vss rhigh w=1u l=92u  ; 136 kOhm, 0.19 V at most at ss_cold, code 63
xinv4_to_int4_cascode int4 icasc inv4_to_int4_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv4_to_int4 inv4_to_int4_drain inv4 inv4_to_int4_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv4_to_int4_r inv4_to_int4_source vss vss rhigh w=1u l=92u  ; same
xinv4_to_int5_cascode int5 icasc inv4_to_int5_drain vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same cascode
xinv4_to_int5 inv4_to_int5_drain inv4 inv4_to_int5_source vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same unit
xinv4_to_int5_r inv4_to_int5_source vss vss rhigh w=1u l=92u  ; same

* START-UP PRE-BIAS
* Switches on while start_b is low, so each gate starts at the pstart level and not at vdd.
xstart_int1 iin start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum switch, its charge is lost on 37 pF or more
xstart_int2 int2 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int3 int3 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int4 int4 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_int5 int5 start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ladder_core
