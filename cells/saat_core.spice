* saat_core: front-end and first integrator
.include saat_fe.spice
.include saat_ota.spice
.include saat_sc1.spice
.include saat_int1.spice

.subckt saat_core vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ ib1 cm_a cm_b rst1 x1p x1n
xfe vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ sum1p sum1n saat_fe
xint1 vdd vss sum1p sum1n x1p x1n ib1 cm_a cm_b vcm rst1 saat_int1
.ends saat_core
