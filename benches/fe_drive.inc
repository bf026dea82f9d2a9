* Front-end drive in normal mode, bs = 0 (units 0 and 2 in S, units 1 and 3 in L), three cycles

* Clock edges are numbered from edge 0, which opens h36 before cycle 0, so half-period h of
* cycle c opens at edge 37*c + h + 1. The deck sets duty, and the high phase comes first.
.param tclk = {1/32768}
.param tlead = 2u
.param tedge_rise = 1n
.func tedge(n) {tlead + floor(n/2)*tclk + (n - 2*floor(n/2))*duty*tclk}
.func up(n) {tedge(n) + tedge_rise}

* units in state L
vbhi_l bhi_l 0 pwl(0 0 {tedge(0)} 0 {up(0)} {vdd} {tedge(2)} {vdd} {up(2)} 0
+ {tedge(37)} 0 {up(37)} {vdd} {tedge(39)} {vdd} {up(39)} 0
+ {tedge(74)} 0 {up(74)} {vdd} {tedge(76)} {vdd} {up(76)} 0)
vpre_l pre_l 0 pwl(0 0 {tedge(1)} 0 {up(1)} {vdd} {tedge(2)} {vdd} {up(2)} 0
+ {tedge(38)} 0 {up(38)} {vdd} {tedge(39)} {vdd} {up(39)} 0
+ {tedge(75)} 0 {up(75)} {vdd} {tedge(76)} {vdd} {up(76)} 0)
vblo_l blo_l 0 pwl(0 0 {tedge(2)} 0 {up(2)} {vdd} {tedge(34)} {vdd} {up(34)} 0
+ {tedge(39)} 0 {up(39)} {vdd} {tedge(71)} {vdd} {up(71)} 0
+ {tedge(76)} 0 {up(76)} {vdd} {tedge(108)} {vdd} {up(108)} 0)

* units in state S
vbhi_s bhi_s 0 pwl(0 0 {tedge(31)} 0 {up(31)} {vdd} {tedge(33)} {vdd} {up(33)} 0
+ {tedge(68)} 0 {up(68)} {vdd} {tedge(70)} {vdd} {up(70)} 0
+ {tedge(105)} 0 {up(105)} {vdd} {tedge(107)} {vdd} {up(107)} 0)
vpre_s pre_s 0 pwl(0 0 {tedge(32)} 0 {up(32)} {vdd} {tedge(33)} {vdd} {up(33)} 0
+ {tedge(69)} 0 {up(69)} {vdd} {tedge(70)} {vdd} {up(70)} 0
+ {tedge(106)} 0 {up(106)} {vdd} {tedge(107)} {vdd} {up(107)} 0)
vblo_s blo_s 0 pwl(0 0 {tedge(33)} 0 {up(33)} {vdd} {tedge(34)} {vdd} {up(34)} 0
+ {tedge(70)} 0 {up(70)} {vdd} {tedge(71)} {vdd} {up(71)} 0
+ {tedge(107)} 0 {up(107)} {vdd} {tedge(108)} {vdd} {up(108)} 0)

* every unit: bottom plate at ground from h36 to h33, transfer at h34
vbcm bcm_all 0 pwl(0 {vdd} {tedge(35)} {vdd} {up(35)} 0 {tedge(37)} 0 {up(37)} {vdd}
+ {tedge(72)} {vdd} {up(72)} 0 {tedge(74)} 0 {up(74)} {vdd}
+ {tedge(109)} {vdd} {up(109)} 0 {tedge(111)} 0 {up(111)} {vdd})
vtransfer transfer 0 pwl(0 0 {tedge(35)} 0 {up(35)} {vdd} {tedge(36)} {vdd} {up(36)} 0
+ {tedge(72)} 0 {up(72)} {vdd} {tedge(73)} {vdd} {up(73)} 0
+ {tedge(109)} 0 {up(109)} {vdd} {tedge(110)} {vdd} {up(110)} 0)
vidle idle 0 0

* one kit buffer for each control input
xdrv_pre0 pre_s 0 0 vdd vdd pre0 sky130_fd_sc_hd__buf_2
xdrv_pre1 pre_l 0 0 vdd vdd pre1 sky130_fd_sc_hd__buf_2
xdrv_pre2 pre_s 0 0 vdd vdd pre2 sky130_fd_sc_hd__buf_2
xdrv_pre3 pre_l 0 0 vdd vdd pre3 sky130_fd_sc_hd__buf_2
xdrv_emp0 idle 0 0 vdd vdd emp0 sky130_fd_sc_hd__buf_2
xdrv_emp1 idle 0 0 vdd vdd emp1 sky130_fd_sc_hd__buf_2
xdrv_emp2 idle 0 0 vdd vdd emp2 sky130_fd_sc_hd__buf_2
xdrv_emp3 idle 0 0 vdd vdd emp3 sky130_fd_sc_hd__buf_2
xdrv_bhi0 bhi_s 0 0 vdd vdd bhi0 sky130_fd_sc_hd__buf_2
xdrv_bhi1 bhi_l 0 0 vdd vdd bhi1 sky130_fd_sc_hd__buf_2
xdrv_bhi2 bhi_s 0 0 vdd vdd bhi2 sky130_fd_sc_hd__buf_2
xdrv_bhi3 bhi_l 0 0 vdd vdd bhi3 sky130_fd_sc_hd__buf_2
xdrv_blo0 blo_s 0 0 vdd vdd blo0 sky130_fd_sc_hd__buf_2
xdrv_blo1 blo_l 0 0 vdd vdd blo1 sky130_fd_sc_hd__buf_2
xdrv_blo2 blo_s 0 0 vdd vdd blo2 sky130_fd_sc_hd__buf_2
xdrv_blo3 blo_l 0 0 vdd vdd blo3 sky130_fd_sc_hd__buf_2
xdrv_bcm0 bcm_all 0 0 vdd vdd bcm0 sky130_fd_sc_hd__buf_2
xdrv_bcm1 bcm_all 0 0 vdd vdd bcm1 sky130_fd_sc_hd__buf_2
xdrv_bcm2 bcm_all 0 0 vdd vdd bcm2 sky130_fd_sc_hd__buf_2
xdrv_bcm3 bcm_all 0 0 vdd vdd bcm3 sky130_fd_sc_hd__buf_2
xdrv_tp0 transfer 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xdrv_tp1 idle 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xdrv_tp2 transfer 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xdrv_tp3 idle 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xdrv_tn0 idle 0 0 vdd vdd tn0 sky130_fd_sc_hd__buf_2
xdrv_tn1 transfer 0 0 vdd vdd tn1 sky130_fd_sc_hd__buf_2
xdrv_tn2 idle 0 0 vdd vdd tn2 sky130_fd_sc_hd__buf_2
xdrv_tn3 transfer 0 0 vdd vdd tn3 sky130_fd_sc_hd__buf_2
xdrv_tsh transfer 0 0 vdd vdd tsh sky130_fd_sc_hd__buf_2
