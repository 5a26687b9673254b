* flat core as an extraction writes it, with renumbered devices and RC net pieces
.subckt ladder_core iin iout nbias ncasc icasc pcasc pstart start_b vdd vss
X0 iin iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8
X1 vdd int2 int2__2 vdd sg13_lv_pmos w=160u l=2u ng=8
X2 int3 int3 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
X3 int4__1 int4 vdd vdd
+ sg13_lv_pmos w=160u l=2u ng=8
X4 int5 int5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
X5 int2 iin vdd vdd sg13_lv_pmos w=160u l=2u ng=8
X6 inv2 pcasc a1 vdd sg13_lv_pmos w=8u l=2u
X7 iin start_b pstart vdd sg13_lv_pmos w=0.5u l=0.13u
X8 inv2 icasc a2 vss sg13_lv_nmos w=4u l=2u
X9 a2 inv2 a3 vss sg13_lv_nmos w=1u l=4u
X10 a3 vss vss rhigh w=1u l=92u
X11 int3 ncasc a4 vss sg13_lv_nmos w=4u l=1u
X12 a4 nbias vss vss sg13_hv_nmos w=12u l=12u
X13 int3 vdd cap_cmim w=67.3u l=67.3u
X14 int3 a5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
X15 a5 a5 vdd vdd sg13_lv_pmos w=160u l=2u ng=8
C0 int3 vss 12f
.ends ladder_core
