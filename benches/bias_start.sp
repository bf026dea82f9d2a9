* bias_start: saat_bias after a 10 ms supply ramp from 0 V

* Supplies
* The ramped copy sees a 10 ms ramp. The reference copy is powered from the start and has
* settled for 12 ms, so its current is the operating value that the ramped copy must reach.
vbias vdd_bias 0 pwl(0 0 10m {vdd})
vload vdd_load 0 pwl(0 0 10m {vdd})
vref vdd_ref 0 {vdd}
vrefload vdd_refload 0 {vdd}

* Ramped copy, loaded as in the circuit
xbias vdd_bias 0 ota1 ota2 vbn vcm saat_bias
xload1 ota1 ota1 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ota2 ota2 vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnp 0 0 vbn sky130_fd_pr__pnp_05v5_W0p68L0p68
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Reference copy
xref vdd_ref 0 rota1 rota2 rvbn rvcm saat_bias
xrload1 rota1 rota1 vdd_refload vdd_refload sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload2 rota2 rota2 vdd_refload vdd_refload sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpnp 0 0 rvbn sky130_fd_pr__pnp_05v5_W0p68L0p68
xrcvcm rvcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Operating point of the reference
.nodeset v(xref.ng)=0.45 v(xref.pg)={vdd-0.4}

.control
save i(vload) i(vbias) i(vrefload) v(vcm)
tran 10u 12m 0 20u
meas tran iload find i(vload) at=12m
meas tran iq find i(vbias) at=12m
meas tran vcm_end find v(vcm) at=12m
meas tran irefload find i(vrefload) at=12m
let start_ratio = iload / irefload
* Both copies idle would give a ratio of two leakages, so an unstarted reference fails the row.
if abs(irefload) < 50e-9
  let start_ratio = 0
end
let iq_na = -iq * 1e9
let vcm_v = vcm_end
echo "start_ratio = $&start_ratio"
echo "iq_na = $&iq_na"
echo "vcm_v = $&vcm_v"
rusage time
.endc
.end
