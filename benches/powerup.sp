* powerup: reset and start-up wait of the whole modulator from its operating point, up to the first normal cycle
.include cells/saat_int1.spice
.include cells/saat_int2.spice
.include cells/saat_core.spice
.include cells/saat_analog.spice
.option gmin=1e-15

.param tclk = {1/32768}
.param thalf = {tclk/2}
.param treset = {4*tclk}
* the wait ends 8 cycles after the synchronised reset, so the first normal cycle starts near tfirst
.param tfirst = {treset + 2*tclk + 8*37*thalf}
.param tstop = {tfirst + 4*thalf}
.csparam tfirst = {tfirst}
.csparam tstop = {tstop}
.csparam thalf = {thalf}

* The bias block's own start-up from a supply ramp is bias_start's case. Here the run starts from the
* operating point, where the CMFB nodes sit near ground and both OTAs are railed.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {thalf} 2n 2n {thalf - 2n} {tclk})
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/saat_ctrl_cosim.so"
.include ctrl_cosim.inc

xana vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm bcm bcm bcm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh
+ reset reset smp2 int2 cmpclk cm_a cm_b bs saat_analog

.control
save v(xana.x1p) v(xana.x1n) v(xana.x2p) v(xana.x2n) v(xana.vcm) v(reset)
tran 50n $&tstop 0 1u

* the first integrator is released at the start of the first normal cycle
meas tran t_release when v(reset)=0.81 fall=last
let tend = t_release - thalf
let tcycle_before = tend - 37*thalf
meas tran x1p_end find v(xana.x1p) at=$&tend
meas tran x1n_end find v(xana.x1n) at=$&tend
meas tran x2p_end find v(xana.x2p) at=$&tend
meas tran x2n_end find v(xana.x2n) at=$&tend
meas tran vcm_end find v(xana.vcm) at=$&tend
meas tran x1p_before find v(xana.x1p) at=$&tcycle_before
meas tran x1n_before find v(xana.x1n) at=$&tcycle_before
let x1_cm_err_mv = 1000*((x1p_end + x1n_end)/2 - vcm_end)
let x2_cm_err_mv = 1000*((x2p_end + x2n_end)/2 - vcm_end)
let x1_diff_mv = 1000*(x1p_end - x1n_end)
let x2_diff_mv = 1000*(x2p_end - x2n_end)
let x1_cm_drift_mv = 1000*((x1p_end + x1n_end)/2 - (x1p_before + x1n_before)/2)
let release_ms = 1000*t_release
print x1_cm_err_mv x2_cm_err_mv x1_diff_mv x2_diff_mv x1_cm_drift_mv vcm_end release_ms
.endc
.end
