* ladder_core alone: low-frequency current gain with the bias lines made from one reference

.param iref=0.8u
.options abstol=1e-15

* SUPPLY
vsupply vdd 0 {vdd}
vbench bench 0 {vdd}

* REFERENCE AND SINK LINE
iref bench nbias {iref}
xref nbias nbias 0 0 sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* BIAS BRANCHES
* Each branch is a copy of the reference sink, so that the lines follow it as the tree's do.
xsink_p pcasc nbias 0 0 sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink_s pstart nbias 0 0 sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsink_b pmirror nbias 0 0 sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* pcasc: a unit diode and a cascode-type diode in series from vdd
xpc_unit pcasc_unit pcasc_unit vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xpc_diode pcasc pcasc pcasc_unit vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pstart: a unit diode at the branch current
xps_unit pstart pstart vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

* pMOS mirror that feeds the two NMOS cascode lines
xpm_diode pmirror pmirror vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xpm_icasc icasc pmirror vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u
xpm_ncasc ncasc pmirror vdd vdd sg13_lv_pmos w=160u l=2u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163u

* icasc: an inverter unit with its rhigh under a cascode-type diode
xic_diode icasc icasc ic_drain 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xic_unit ic_drain ic_drain ic_source 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic_r ic_source 0 0 rhigh w=1u l=92u

* ncasc: a cascode-type diode on a sink-type diode
xnc_diode ncasc ncasc nc_drain 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnc_sink nc_drain nc_drain 0 0 sg13_hv_nmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* PRE-BIAS SWITCHES OFF
vstart start_b 0 {vdd}

* PHOTODIODE
ipd iin 0 dc 0 ac 1
cpd iin 0 10p

* DEVICE
xcore iin iout nbias ncasc icasc pcasc pstart start_b vdd 0 ladder_core

* ADC INPUT MIRROR
vadc iout adc 0
xadc adc adc 0 0 sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
op
let idd = -i(vsupply) * 1e6
echo "idd_ua = $&idd"
let iout_na = i(vadc) * 1e9
echo "iout_na = $&iout_na"
ac lin 1 10 10
let gain_db = db(i(vadc))
print gain_db
.endc

.end
