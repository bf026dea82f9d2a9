* fe_units: each unit's VBE(t), dVBE and Cs, whose spread over the four units the mismatch rows read

* Junction gmin would add picoamperes to the emitter nodes, see the slope bench.
.option gmin=1e-15

* Every unit runs an S window and then an L window at the same time, and each held voltage is read
* before the next precharge. Edge n opens at tk(n); a window ends on edge 4 (S) or edge 40 (L).
.param th = {1/65536}
.param tlead = 2u
.param tedge = 1n
.func tk(n) {tlead + n*th}
.func tu(n) {tk(n) + tedge}
.csparam th = {th}
.csparam tlead = {tlead}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
xbias vdd 0 ib_ota1 ib_ota2 ib_vb vcm saat_bias
xtail1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls, each with a DC level for the capacitance run after the transient
vbhi bhi_src 0 dc 0 pwl(0 0 {tk(1)} 0 {tu(1)} {vdd} {tk(3)} {vdd} {tu(3)} 0
+ {tk(6)} 0 {tu(6)} {vdd} {tk(8)} {vdd} {tu(8)} 0)
vpre pre_src 0 dc 0 pwl(0 0 {tk(2)} 0 {tu(2)} {vdd} {tk(3)} {vdd} {tu(3)} 0
+ {tk(7)} 0 {tu(7)} {vdd} {tk(8)} {vdd} {tu(8)} 0)
vblo blo_src 0 dc 0 pwl(0 0 {tk(3)} 0 {tu(3)} {vdd} {tk(4)} {vdd} {tu(4)} 0
+ {tk(8)} 0 {tu(8)} {vdd} {tk(40)} {vdd} {tu(40)} 0)
vbcm bcm_src 0 dc {vdd}
vtsh tsh_src 0 dc 0
vtp0 tp0_src 0 dc 0
vtp1 tp1_src 0 dc 0
vtp2 tp2_src 0 dc 0
vtp3 tp3_src 0 dc 0
vidle idle_src 0 0
xdrv_bhi bhi_src 0 0 vdd vdd bhi sky130_fd_sc_hd__buf_2
xdrv_pre pre_src 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xdrv_blo blo_src 0 0 vdd vdd blo sky130_fd_sc_hd__buf_2
xdrv_bcm bcm_src 0 0 vdd vdd bcm sky130_fd_sc_hd__buf_2
xdrv_tsh tsh_src 0 0 vdd vdd tsh sky130_fd_sc_hd__buf_2
xdrv_tp0 tp0_src 0 0 vdd vdd tp0 sky130_fd_sc_hd__buf_2
xdrv_tp1 tp1_src 0 0 vdd vdd tp1 sky130_fd_sc_hd__buf_2
xdrv_tp2 tp2_src 0 0 vdd vdd tp2 sky130_fd_sc_hd__buf_2
xdrv_tp3 tp3_src 0 0 vdd vdd tp3 sky130_fd_sc_hd__buf_2
xdrv_idle idle_src 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2

xfe vdd 0 pre pre pre pre idle idle idle idle bhi bhi bhi bhi blo blo blo blo bcm bcm bcm bcm
+ tp0 tp1 tp2 tp3 idle idle idle idle tsh ib_vb vcm sum1p sum1n saat_fe

* The summing nodes are held at ground; the capacitance run drives sum1p.
vsum1p sum1p 0 dc 0 ac 1
vsum1n sum1n 0 dc 0

.control
save v(xfe.e0) v(xfe.e1) v(xfe.e2) v(xfe.e3) i(vsum1p)

* Each run opens a new plot, so the results go to the const plot, made here.
let vbe = vector(4)
let dvbe = vector(4)
let cs = vector(4)
let base = 0
let u = 0
let tstop = tk(41)
let t_s = tk(5) - 50n
let t_l = tk(41) - 50n

* held samples
tran 20n $&const.tstop 0 0.5u
foreach node v(xfe.e0) v(xfe.e1) v(xfe.e2) v(xfe.e3)
  meas tran s_level find $node at=$&const.t_s
  meas tran l_level find $node at=$&const.t_l
  let const.vbe[const.u] = s_level
  let const.dvbe[const.u] = s_level - l_level
  let const.u = const.u + 1
end

* Cs of each unit: its bottom plate driven from sum1p through the transfer switches, its emitter
* held at vdd through the precharge switch, less the same run with no unit connected
alter vpre dc=$&supply
alter vbhi dc=$&supply
alter vbcm dc=0
alter vtsh dc=$&supply
ac lin 1 1k 1k
let const.base = imag(i(vsum1p))
let const.u = 0
foreach source vtp0 vtp1 vtp2 vtp3
  alter $source dc=$&supply
  ac lin 1 1k 1k
  let const.cs[const.u] = (const.base - imag(i(vsum1p)))/(2*pi*1k)
  alter $source dc=0
  let const.u = const.u + 1
end

setplot const
let vbe_t0_mv = 1000*vbe[0]
let vbe_t1_mv = 1000*vbe[1]
let vbe_t2_mv = 1000*vbe[2]
let vbe_t3_mv = 1000*vbe[3]
let dvbe0_mv = 1000*dvbe[0]
let dvbe1_mv = 1000*dvbe[1]
let dvbe2_mv = 1000*dvbe[2]
let dvbe3_mv = 1000*dvbe[3]
let cs0_ff = 1e15*cs[0]
let cs1_ff = 1e15*cs[1]
let cs2_ff = 1e15*cs[2]
let cs3_ff = 1e15*cs[3]
let vbe_dev_mv = 1000*(vbe[0] - mean(vbe))
let dvbe_dev_mv = 1000*(dvbe[0] - mean(dvbe))
let cs_dev_pct = 100*(cs[0]/mean(cs) - 1)
print vbe_t0_mv vbe_t1_mv vbe_t2_mv vbe_t3_mv dvbe0_mv dvbe1_mv dvbe2_mv dvbe3_mv
print cs0_ff cs1_ff cs2_ff cs3_ff
print vbe_dev_mv dvbe_dev_mv cs_dev_pct
rusage time
.endc
.end
