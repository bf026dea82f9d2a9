* saat_core: front-end and first integrator
.subckt saat_core vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ ib1 cm_a cm_b rst1 x1p x1n
xfe vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ sum1p sum1n saat_fe
xint1 vdd vss sum1p sum1n x1p x1n ib1 cm_a cm_b vcm rst1 saat_int1

* estimated wiring between the drawn cells
csum1p sum1p vss 5f
csum1n sum1n vss 5f
cx1p x1p vss 10f
cx1n x1n vss 10f
.ends saat_core
