* power: the controller's kit-cell netlist alone, supply current over one cycle after reset
.include header.spice
.include kit_cells.spice
.include build/ctrl/saat_ctrl.spice

.param tclk = {1/32768}
.param thalf = {tclk/2}
.param treset = {2*tclk}
.param tfrom = {treset + 2*thalf}
.param tstop = {tfrom + 37*thalf}
.csparam tfrom = {tfrom}
.csparam tstop = {tstop}
.csparam supply = {vdd}

* Between clock edges only leakage flows, so the steps may grow and a looser tolerance serves the average.
.option reltol=1e-3

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {thalf} 2n 2n {thalf - 2n} {tclk})
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
xdrv_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xdrv_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* bs toggles every other cycle, as a balanced loop would
vbs bs_src 0 pulse(0 {vdd} {tfrom} 2n 2n {37*thalf} {74*thalf})
xdrv_bs bs_src 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2

xctrl vdd 0 clk rst_n 0 0 0 0 0 0 0 0 bs pre_0 pre_1 pre_2 pre_3 emp_0 emp_1 emp_2 emp_3 bhi_0 bhi_1 bhi_2 bhi_3
+ blo_0 blo_1 blo_2 blo_3 bcm_0 bcm_1 bcm_2 bcm_3 tp_0 tp_1 tp_2 tp_3 tn_0 tn_1 tn_2 tn_3 tsh rst1 rst2 smp2 int2
+ cmpclk cm_a cm_b ready err temp_0 temp_1 temp_2 temp_3 temp_4 temp_5 temp_6 temp_7 temp_8 temp_9 temp_10
+ temp_11 temp_12 temp_13 temp_14 temp_15 mode run saat_ctrl

* one buf_2 input on each output that drives the analog, whose buffers are in the analog deck
cload_pre_0 pre_0 0 2.4f
cload_pre_1 pre_1 0 2.4f
cload_pre_2 pre_2 0 2.4f
cload_pre_3 pre_3 0 2.4f
cload_emp_0 emp_0 0 2.4f
cload_emp_1 emp_1 0 2.4f
cload_emp_2 emp_2 0 2.4f
cload_emp_3 emp_3 0 2.4f
cload_bhi_0 bhi_0 0 2.4f
cload_bhi_1 bhi_1 0 2.4f
cload_bhi_2 bhi_2 0 2.4f
cload_bhi_3 bhi_3 0 2.4f
cload_blo_0 blo_0 0 2.4f
cload_blo_1 blo_1 0 2.4f
cload_blo_2 blo_2 0 2.4f
cload_blo_3 blo_3 0 2.4f
cload_bcm_0 bcm_0 0 2.4f
cload_bcm_1 bcm_1 0 2.4f
cload_bcm_2 bcm_2 0 2.4f
cload_bcm_3 bcm_3 0 2.4f
cload_tp_0 tp_0 0 2.4f
cload_tp_1 tp_1 0 2.4f
cload_tp_2 tp_2 0 2.4f
cload_tp_3 tp_3 0 2.4f
cload_tn_0 tn_0 0 2.4f
cload_tn_1 tn_1 0 2.4f
cload_tn_2 tn_2 0 2.4f
cload_tn_3 tn_3 0 2.4f
cload_tsh tsh 0 2.4f
cload_rst1 rst1 0 2.4f
cload_rst2 rst2 0 2.4f
cload_smp2 smp2 0 2.4f
cload_int2 int2 0 2.4f
cload_cmpclk cmpclk 0 2.4f
cload_cm_a cm_a 0 2.4f
cload_cm_b cm_b 0 2.4f

.control
save i(vdd)
tran 1u $&tstop
meas tran ctrl_avg_a avg i(vdd) from=$&tfrom to=$&tstop
let ctrl_uw = -1e6*ctrl_avg_a*supply
print ctrl_uw
.endc
.end
