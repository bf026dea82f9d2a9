* sum1_cm: summing-node common mode and split at the end of a 120-cycle normal and a 120-cycle calibration conversion
.include ../cells/saat_int1.spice
.include ../cells/saat_int2.spice
.include ../cells/saat_core.spice
.include ../cells/saat_analog.spice
.option gmin=1e-15

* The controller is built with 120-cycle conversions, so the run holds the start-up wait, one
* normal conversion and one calibration conversion.
.param tclk = {1/32768}
.param thalf = {tclk/2}
.param treset = {4*tclk}
.param cycles = {run_cycles}
.param run_cycles = 248
.param tstop = {treset + 6*thalf + 37*cycles*thalf}
.csparam tstop = {tstop}
.csparam thalf = {thalf}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {thalf} 2n 2n {thalf - 2n} {tclk})
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
.model ctrl_logic d_cosim simulation="$ROOT/build/ctrl/saat_ctrl_cosim_120.so"
.include ctrl_cosim.inc

xana vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm bcm bcm bcm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh
+ reset reset smp2 int2 cmpclk cm_a cm_b bs saat_analog

.control
save v(xana.xcore.sum1p) v(xana.xcore.sum1n) v(reset) v(mode)
tran 50n $&tstop 0 1u

* each conversion ends where the integrators go back into reset, as its last transfer half-period ends
let sum1_cm = (v(xana.xcore.sum1p) + v(xana.xcore.sum1n))/2
let sum1_split = v(xana.xcore.sum1p) - v(xana.xcore.sum1n)
meas tran t_release when v(reset)=0.99 fall=1
meas tran t_normal_end when v(reset)=0.99 rise=1 td=$&t_release
meas tran t_cal_end when v(reset)=0.99 rise=2 td=$&t_release
let t_normal = t_normal_end - 100n
let t_cal = t_cal_end - 100n
meas tran normal_mode find v(mode) at=$&t_normal
meas tran cal_mode find v(mode) at=$&t_cal
meas tran normal_cm find sum1_cm at=$&t_normal
meas tran normal_split find sum1_split at=$&t_normal
meas tran cal_cm find sum1_cm at=$&t_cal
meas tran cal_split find sum1_split at=$&t_cal
let normal_cm_mv = 1000*normal_cm
let normal_split_mv = 1000*normal_split
let cal_cm_mv = 1000*cal_cm
let cal_split_mv = 1000*cal_split
print normal_mode cal_mode normal_cm_mv normal_split_mv cal_cm_mv cal_split_mv
rusage time
.endc
.end
