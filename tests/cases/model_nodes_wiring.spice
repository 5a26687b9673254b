* capacitors of an extracted core, one net split into pieces
.subckt ladder_core iin iout nbias ncasc icasc pcasc pstart start_b vdd vss
X0 inv2 icasc a2 vss sg13_lv_nmos w=4u l=2u
C0 inv2 iin 20f
C1 inv2__1 vss 0.01p
C2 inv2 inv2__1 5f
C3 int3 vss 12f
.ends ladder_core
