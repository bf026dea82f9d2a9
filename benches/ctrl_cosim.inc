* Controller in d_cosim, whose outputs reach the analog through kit buffers.
* Needs nodes vdd, clk_src (clock) and rst_src (reset, active low), and the model ctrl_logic (the built library);
* gives the control nets of saat_analog, with bcm for all four bcm ports and reset for rst1 and rst2.
* d_cosim maps vector bits most significant first.

* The clock reaches the controller's model directly. A kit buffer on it switched at all 37 edges of
* a cycle and cost a third of the run's time points, and no analog block sees this clock.
xdrv_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
crst rst_n 0 5f

* into the controller
.model ctrl_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1n fall_delay=1n
actrl_in [clk_src rst_n bs 0 0 0 0 0 0 0 0] [d_clk d_rst d_bs d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_trim7] ctrl_in
actrl [d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_bs d_rst d_clk]
+ [d_temp15 d_temp14 d_temp13 d_temp12 d_temp11 d_temp10 d_temp9 d_temp8 d_temp7 d_temp6 d_temp5 d_temp4 d_temp3 d_temp2 d_temp1 d_temp0
+ d_run d_mode d_err d_ready d_cm_b d_cm_a d_cmpclk d_int2 d_smp2 d_rst2 d_rst1 d_tsh
+ d_tn3 d_tn2 d_tn1 d_tn0 d_tp3 d_tp2 d_tp1 d_tp0 d_bcm3 d_bcm2 d_bcm1 d_bcm0
+ d_blo3 d_blo2 d_blo1 d_blo0 d_bhi3 d_bhi2 d_bhi1 d_bhi0 d_emp3 d_emp2 d_emp1 d_emp0 d_pre3 d_pre2 d_pre1 d_pre0] ctrl_logic

* Out of the controller: its flops' outputs, then one kit buffer for each distinct control net.
* The four bcm outputs are one register, and rst1 and rst2 are one too, so each pair shares a buffer.
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n
actrl_out [d_pre0 d_pre1 d_pre2 d_pre3 d_emp0 d_emp1 d_emp2 d_emp3 d_bhi0 d_bhi1 d_bhi2 d_bhi3
+ d_blo0 d_blo1 d_blo2 d_blo3 d_bcm0 d_tp0 d_tp1 d_tp2 d_tp3 d_tn0 d_tn1 d_tn2 d_tn3
+ d_tsh d_rst1 d_smp2 d_int2 d_cmpclk d_cm_a d_cm_b d_mode d_run]
+ [q_pre0 q_pre1 q_pre2 q_pre3 q_emp0 q_emp1 q_emp2 q_emp3 q_bhi0 q_bhi1 q_bhi2 q_bhi3
+ q_blo0 q_blo1 q_blo2 q_blo3 q_bcm q_tp0 q_tp1 q_tp2 q_tp3 q_tn0 q_tn1 q_tn2 q_tn3
+ q_tsh q_reset q_smp2 q_int2 q_cmpclk q_cm_a q_cm_b mode run] ctrl_out

xdrv_pre0 q_pre0 0 0 vdd vdd pre0 sky130_fd_sc_hd__buf_1
xdrv_pre1 q_pre1 0 0 vdd vdd pre1 sky130_fd_sc_hd__buf_1
xdrv_pre2 q_pre2 0 0 vdd vdd pre2 sky130_fd_sc_hd__buf_1
xdrv_pre3 q_pre3 0 0 vdd vdd pre3 sky130_fd_sc_hd__buf_1
xdrv_emp0 q_emp0 0 0 vdd vdd emp0 sky130_fd_sc_hd__buf_1
xdrv_emp1 q_emp1 0 0 vdd vdd emp1 sky130_fd_sc_hd__buf_1
xdrv_emp2 q_emp2 0 0 vdd vdd emp2 sky130_fd_sc_hd__buf_1
xdrv_emp3 q_emp3 0 0 vdd vdd emp3 sky130_fd_sc_hd__buf_1
xdrv_bhi0 q_bhi0 0 0 vdd vdd bhi0 sky130_fd_sc_hd__buf_1
xdrv_bhi1 q_bhi1 0 0 vdd vdd bhi1 sky130_fd_sc_hd__buf_1
xdrv_bhi2 q_bhi2 0 0 vdd vdd bhi2 sky130_fd_sc_hd__buf_1
xdrv_bhi3 q_bhi3 0 0 vdd vdd bhi3 sky130_fd_sc_hd__buf_1
xdrv_blo0 q_blo0 0 0 vdd vdd blo0 sky130_fd_sc_hd__buf_1
xdrv_blo1 q_blo1 0 0 vdd vdd blo1 sky130_fd_sc_hd__buf_1
xdrv_blo2 q_blo2 0 0 vdd vdd blo2 sky130_fd_sc_hd__buf_1
xdrv_blo3 q_blo3 0 0 vdd vdd blo3 sky130_fd_sc_hd__buf_1
xdrv_bcm q_bcm 0 0 vdd vdd bcm sky130_fd_sc_hd__buf_1
xdrv_tp0 q_tp0 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_1
xdrv_tp1 q_tp1 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_1
xdrv_tp2 q_tp2 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_1
xdrv_tp3 q_tp3 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_1
xdrv_tn0 q_tn0 0 0 vdd vdd tn0 sky130_fd_sc_hd__buf_1
xdrv_tn1 q_tn1 0 0 vdd vdd tn1 sky130_fd_sc_hd__buf_1
xdrv_tn2 q_tn2 0 0 vdd vdd tn2 sky130_fd_sc_hd__buf_1
xdrv_tn3 q_tn3 0 0 vdd vdd tn3 sky130_fd_sc_hd__buf_1
xdrv_tsh q_tsh 0 0 vdd vdd tsh sky130_fd_sc_hd__buf_1
xdrv_reset q_reset 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1
xdrv_smp2 q_smp2 0 0 vdd vdd smp2 sky130_fd_sc_hd__buf_1
xdrv_int2 q_int2 0 0 vdd vdd int2 sky130_fd_sc_hd__buf_1
xdrv_cmpclk q_cmpclk 0 0 vdd vdd cmpclk sky130_fd_sc_hd__buf_1
xdrv_cm_a q_cm_a 0 0 vdd vdd cm_a sky130_fd_sc_hd__buf_1
xdrv_cm_b q_cm_b 0 0 vdd vdd cm_b sky130_fd_sc_hd__buf_1
