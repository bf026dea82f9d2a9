* saat_analog: every analog block of saat, wired together
.subckt saat_analog vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh
+ rst1 rst2 smp2 int2 cmpclk cm_a cm_b bs
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias
xcore vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ ib1 cm_a cm_b rst1 x1p x1n saat_core
xint2 vdd vss vcm x1p x1n x2p x2n ib2 cm_a cm_b smp2 int2 rst2 saat_int2
xcmp vdd vss x2p x2n cmpclk bs saat_cmp

* estimated wiring between blocks
cvcm vcm vss 20f
cib1 ib1 vss 10f
cib2 ib2 vss 10f
cibvb ib_vb vss 10f
cx1p x1p vss 10f
cx1n x1n vss 10f
cx2p x2p vss 10f
cx2n x2n vss 10f
cbs bs vss 5f
.ends saat_analog
