* sum1_leak: net leakage into the summing nodes in hold, at the split that the first OTA's offset leaves

.include ../cells/saat_int1.spice

* Junction gmin would add picoamperes to every node, far above what is measured.
.option gmin=1e-15

* Summing-node common mode in hold, from the recorded 120-cycle normal conversion at fast
* (sum1_cm on the extracted core). Below ground the switches' junctions start to conduct, and at
* -50 mV the net leakage passes the budget, so the bench keeps the level that the loop reaches.
.param sum_cm = 0.088

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias
xtail2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static controls through kit buffers
vlow low_src 0 0
vhigh high_src 0 {vdd}
xdrv_low low_src vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xdrv_high high_src vss vss vdd vdd hi sky130_fd_sc_hd__buf_2

* Front-end after h33: bottom plates at ground, bases at VB, every other switch open, and every
* unit holding a sample with its state latch cleared.
xfe vdd vss lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi lo lo lo lo lo lo lo lo lo
+ ib_vb vcm fe_p fe_n saat_fe
ve0 xfe.e0 0 0.45
ve1 xfe.e1 0 0.35
ve2 xfe.e2 0 0.40
ve3 xfe.e3 0 0.35
.nodeset v(xfe.zstate0)=0 v(xfe.zstate1)=0 v(xfe.zstate2)=0 v(xfe.zstate3)=0

* first integrator with its reset open, each summing node reached through an ammeter
xint1 vdd vss int_p int_n x1p x1n ib1 lo lo vcm lo saat_int1
vleak_fe_p sum1p fe_p 0
vleak_fe_n sum1n fe_n 0
vleak_int_p sum1p int_p 0
vleak_int_n sum1n int_n 0

* DC feedback for the operating point. It holds the summing nodes' common mode at sum_cm and
* leaves them split by the OTA's own offset, as the integrator in hold does.
vcmin cmin 0 {sum_cm}
efbp fbp cmin x1p x1n 0.5
efbn fbn cmin x1n x1p 0.5
lfbp fbp sum1p 1e15
lfbn fbn sum1n 1e15

* Continuous equivalent of the SC CMFB: each 25 fF refresh capacitor, twice a cycle, is 11 Gohm
* in series with its stored vcm - nr between an output and vctl.
e1p x1p r1p vcm xint1.xota.nr 1
r1p r1p xint1.xota.vctl 11g
e1n x1n r1n vcm xint1.xota.nr 1
r1n r1n xint1.xota.vctl 11g

.control
op

* currents into the summing nodes, positive into the node
let leak_p_fa = -1e15*(i(vleak_fe_p) + i(vleak_int_p))
let leak_n_fa = -1e15*(i(vleak_fe_n) + i(vleak_int_n))
let net_fa = leak_p_fa - leak_n_fa
let offset_mv = 1000*(v(sum1p) - v(sum1n))
let cm_mv = 500*(v(sum1p) + v(sum1n))
print offset_mv cm_mv leak_p_fa leak_n_fa net_fa
rusage time
.endc
.end
