* saat_fe: leakage into the emitter and summing nodes with every switch open

* Junction gmin alone would put about a picoampere on each node, far above what is measured.
.option gmin=1e-15

* held levels: an S sample, an L sample, the mean after a transfer, and an emptied unit
.param level_s = 0.45
.param level_l = 0.35
.param level_mean = 0.40

vdd vdd 0 {vdd}

xfe vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ sum1p sum1n saat_fe
xbias vdd 0 ib_ota1 ib_ota2 ib_vb vcm saat_bias
cvcm vcm 0 20f

* OTA tails
xtail1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold state after h33: bottom plates at ground, bases at VB, every other switch open
vhigh high 0 {vdd}
vlow low 0 0
xdrv_pre0 low 0 0 vdd vdd pre0 sky130_fd_sc_hd__buf_2
xdrv_pre1 low 0 0 vdd vdd pre1 sky130_fd_sc_hd__buf_2
xdrv_pre2 low 0 0 vdd vdd pre2 sky130_fd_sc_hd__buf_2
xdrv_pre3 low 0 0 vdd vdd pre3 sky130_fd_sc_hd__buf_2
xdrv_emp0 low 0 0 vdd vdd emp0 sky130_fd_sc_hd__buf_2
xdrv_emp1 low 0 0 vdd vdd emp1 sky130_fd_sc_hd__buf_2
xdrv_emp2 low 0 0 vdd vdd emp2 sky130_fd_sc_hd__buf_2
xdrv_emp3 low 0 0 vdd vdd emp3 sky130_fd_sc_hd__buf_2
xdrv_bhi0 low 0 0 vdd vdd bhi0 sky130_fd_sc_hd__buf_2
xdrv_bhi1 low 0 0 vdd vdd bhi1 sky130_fd_sc_hd__buf_2
xdrv_bhi2 low 0 0 vdd vdd bhi2 sky130_fd_sc_hd__buf_2
xdrv_bhi3 low 0 0 vdd vdd bhi3 sky130_fd_sc_hd__buf_2
xdrv_blo0 low 0 0 vdd vdd blo0 sky130_fd_sc_hd__buf_2
xdrv_blo1 low 0 0 vdd vdd blo1 sky130_fd_sc_hd__buf_2
xdrv_blo2 low 0 0 vdd vdd blo2 sky130_fd_sc_hd__buf_2
xdrv_blo3 low 0 0 vdd vdd blo3 sky130_fd_sc_hd__buf_2
xdrv_bcm0 high 0 0 vdd vdd bcm0 sky130_fd_sc_hd__buf_2
xdrv_bcm1 high 0 0 vdd vdd bcm1 sky130_fd_sc_hd__buf_2
xdrv_bcm2 high 0 0 vdd vdd bcm2 sky130_fd_sc_hd__buf_2
xdrv_bcm3 high 0 0 vdd vdd bcm3 sky130_fd_sc_hd__buf_2
xdrv_tp0 low 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xdrv_tp1 low 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xdrv_tp2 low 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xdrv_tp3 low 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xdrv_tn0 low 0 0 vdd vdd tn0 sky130_fd_sc_hd__buf_2
xdrv_tn1 low 0 0 vdd vdd tn1 sky130_fd_sc_hd__buf_2
xdrv_tn2 low 0 0 vdd vdd tn2 sky130_fd_sc_hd__buf_2
xdrv_tn3 low 0 0 vdd vdd tn3 sky130_fd_sc_hd__buf_2
xdrv_tsh low 0 0 vdd vdd tsh sky130_fd_sc_hd__buf_2

* emitters and summing nodes held by sources whose currents are the leakage
ve0 xfe.e0 0 {level_s}
ve1 xfe.e1 0 {level_l}
ve2 xfe.e2 0 {level_mean}
ve3 xfe.e3 0 0
vsum1p sum1p 0 0
vsum1n sum1n 0 0

* Units 0 to 2 were last precharged and unit 3 was emptied, which sets its state latch.
.nodeset v(xfe.zstate0)=0 v(xfe.zstate1)=0 v(xfe.zstate2)=0 v(xfe.zstate3)={vdd}
.nodeset v(xfe.zstate_n0)={vdd} v(xfe.zstate_n1)={vdd} v(xfe.zstate_n2)={vdd} v(xfe.zstate_n3)=0

.control
let leak_sum1p_up20_fa = 0
let leak_sum1p_down20_fa = 0
let leak_sum_net_offset1mv_fa = 0
let vcm_level = 0
op
let const.vcm_level = v(vcm)
let zstates = v(xfe.zstate3) - v(xfe.zstate0) - v(xfe.zstate1) - v(xfe.zstate2)
if zstates < 1
  echo "error: the state latches did not settle as set"
  quit 1
end

* positive into the node
let leak_s_fa = 1e15*i(ve0)
let leak_l_fa = 1e15*i(ve1)
let leak_mean_fa = 1e15*i(ve2)
let leak_z_fa = 1e15*i(ve3)
let leak_sum1p_fa = 1e15*i(vsum1p)
let leak_sum1n_fa = 1e15*i(vsum1n)

* The emptied unit is left out of the worst case, because its own switch holds it at ground
* until the top plates are shorted.
let leak_emitter_max_fa = vecmax(abs(leak_s_fa))
foreach node leak_l_fa leak_mean_fa
  if abs($node) > leak_emitter_max_fa
    let leak_emitter_max_fa = abs($node)
  end
end
let leak_sum_net_fa = leak_sum1p_fa - leak_sum1n_fa
print leak_s_fa leak_l_fa leak_mean_fa leak_z_fa leak_emitter_max_fa
print leak_sum1p_fa leak_sum1n_fa leak_sum_net_fa

* Both summing nodes 20 mV away from ground, as the integrator's input common mode may drift,
* and then 1 mV apart, as the first amplifier's offset leaves them.
let level_high = 0.02
alter vsum1p dc = $&level_high
alter vsum1n dc = $&level_high
op
let const.leak_sum1p_up20_fa = 1e15*i(vsum1p)
let level_low = -0.02
alter vsum1p dc = $&level_low
alter vsum1n dc = $&level_low
op
let const.leak_sum1p_down20_fa = 1e15*i(vsum1p)
let level_high = 0.0005
let level_low = -0.0005
alter vsum1p dc = $&level_high
alter vsum1n dc = $&level_low
op
let const.leak_sum_net_offset1mv_fa = 1e15*(i(vsum1p) - i(vsum1n))
setplot const
print vcm_level
print leak_sum1p_up20_fa leak_sum1p_down20_fa leak_sum_net_offset1mv_fa
rusage time
.endc
.end
