* saat_int2: second integrator
.subckt saat_int2 vdd vss vcm x1p x1n x2p x2n ib cm_a cm_b smp2 int2 rst2
xota vdd vss sum2p sum2n x2p x2n ib cm_a cm_b vcm saat_ota
xsc vdd vss vcm x1p x1n sum2p sum2n x2p x2n smp2 int2 rst2 saat_sc2
.ends saat_int2
