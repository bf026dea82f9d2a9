* saat_int1: first integrator
.subckt saat_int1 vdd vss sum1p sum1n x1p x1n ib cm_a cm_b vcm rst1
xota vdd vss sum1n sum1p x1p x1n ib cm_a cm_b vcm saat_ota
xsc vdd vss sum1p sum1n x1p x1n rst1 saat_sc1
.ends saat_int1
