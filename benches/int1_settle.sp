* saat_core with the second integrator's load: settling of x1 after normal and calibration transfers

.include ../cells/saat_core.spice
.include ../cells/saat_int2.spice
.include ../cells/saat_ota.spice
.include ../cells/saat_sc2.spice
.include ../cells/saat_bias.spice
* KLU solves this transient-only deck in two thirds of Sparse's time, with the same x1 readings to
* seven digits at slow (KLU is kept out of decks with .noise, which it breaks).
.options reltol=1e-5 klu

* Both integrators start in reset, and 12 pairs of short CMFB refreshes bring their outputs off
* the rail where the operating point leaves them. Slot k (a half-period) then starts at tk(k), and
* slot 0 is h36 before cycle 0. Each cycle holds its transfer (h34) for three slots instead of one,
* so x1 at the end of the first of them is compared with its settled value at the end of the third.
* Cycle 0 is normal with bs = 0 (units 0 and 2 in S, 1 and 3 in L), cycle 1 is calibration with
* bs = 0 (unit 3 in Z) and cycle 2 calibration with bs = 1 (unit 2 in Z). The transfers start in
* slots 35, 74 and 113, and the run ends with slot 117.
* The step limit sets the figure. At slow on the extracted core, with the first OTA at 100 nA,
* 2 us read 9 uV, 0.5 us 23.7 uV, 0.25 us 24.8 uV, 0.125 us 25.09 uV and 0.0625 us 25.06 uV, and
* with it at 110 nA 0.25 us read 12.52 uV and 0.125 us 12.66 uV, so the run is held to 0.125 us.
* A tighter trtol in place of the step limit cost as much and read less (10.7 uV at 1 us).
.param th = {1/65536}
.param tlead = 62u
.param tedge = 1n
.csparam th = {th}
.csparam tlead = {tlead}
.func tk(k) {tlead + k*th}
.func tu(k) {tk(k) + tedge}

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias

* front-end and first integrator
xcore vdd vss pre0 pre1 pre2 pre3 idle idle emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm bcm bcm bcm transfer idle transfer idle idle transfer idle transfer
+ transfer ib_vb vcm ib1 cm_a cm_b rst x1p x1n saat_core

* second integrator, with the comparator input and wiring on x2
xint2 vdd vss vcm x1p x1n x2p x2n ib2 cm_a cm_b smp2 int2 rst saat_int2
cx2p x2p vss 30f
cx2n x2n vss 30f

* wiring between blocks
cvcm vcm vss 20f
cib1 ib1 vss 10f
cib2 ib2 vss 10f
cibvb ib_vb vss 10f

* control waveforms
vidle idle_src 0 0
vpre0 pre0_src 0 pwl(0 0 {tk(32)} 0 {tu(32)} {vdd} {tk(33)} {vdd} {tu(33)} 0 {tk(71)} 0
+ {tu(71)} {vdd} {tk(72)} {vdd} {tu(72)} 0 {tk(110)} 0 {tu(110)} {vdd} {tk(111)} {vdd} {tu(111)} 0)
vpre1 pre1_src 0 pwl(0 0 {tk(1)} 0 {tu(1)} {vdd} {tk(2)} {vdd} {tu(2)} 0 {tk(71)} 0 {tu(71)} {vdd}
+ {tk(72)} {vdd} {tu(72)} 0 {tk(110)} 0 {tu(110)} {vdd} {tk(111)} {vdd} {tu(111)} 0)
vpre2 pre2_src 0 pwl(0 0 {tk(32)} 0 {tu(32)} {vdd} {tk(33)} {vdd} {tu(33)} 0 {tk(71)} 0
+ {tu(71)} {vdd} {tk(72)} {vdd} {tu(72)} 0)
vpre3 pre3_src 0 pwl(0 0 {tk(1)} 0 {tu(1)} {vdd} {tk(2)} {vdd} {tu(2)} 0 {tk(110)} 0 {tu(110)} {vdd}
+ {tk(111)} {vdd} {tu(111)} 0)
vemp2 emp2_src 0 pwl(0 0 {tk(110)} 0 {tu(110)} {vdd} {tk(111)} {vdd} {tu(111)} 0)
vemp3 emp3_src 0 pwl(0 0 {tk(71)} 0 {tu(71)} {vdd} {tk(72)} {vdd} {tu(72)} 0)
vbhi0 bhi0_src 0 pwl(0 0 {tk(31)} 0 {tu(31)} {vdd} {tk(33)} {vdd} {tu(33)} 0 {tk(70)} 0
+ {tu(70)} {vdd} {tk(72)} {vdd} {tu(72)} 0 {tk(109)} 0 {tu(109)} {vdd} {tk(111)} {vdd} {tu(111)} 0)
vbhi1 bhi1_src 0 pwl(0 0 {tk(0)} 0 {tu(0)} {vdd} {tk(2)} {vdd} {tu(2)} 0 {tk(70)} 0 {tu(70)} {vdd}
+ {tk(72)} {vdd} {tu(72)} 0 {tk(109)} 0 {tu(109)} {vdd} {tk(111)} {vdd} {tu(111)} 0)
vbhi2 bhi2_src 0 pwl(0 0 {tk(31)} 0 {tu(31)} {vdd} {tk(33)} {vdd} {tu(33)} 0 {tk(70)} 0
+ {tu(70)} {vdd} {tk(72)} {vdd} {tu(72)} 0)
vbhi3 bhi3_src 0 pwl(0 0 {tk(0)} 0 {tu(0)} {vdd} {tk(2)} {vdd} {tu(2)} 0 {tk(109)} 0 {tu(109)} {vdd}
+ {tk(111)} {vdd} {tu(111)} 0)
vblo0 blo0_src 0 pwl(0 0 {tk(33)} 0 {tu(33)} {vdd} {tk(34)} {vdd} {tu(34)} 0 {tk(72)} 0
+ {tu(72)} {vdd} {tk(73)} {vdd} {tu(73)} 0 {tk(111)} 0 {tu(111)} {vdd} {tk(112)} {vdd} {tu(112)} 0)
vblo1 blo1_src 0 pwl(0 0 {tk(2)} 0 {tu(2)} {vdd} {tk(34)} {vdd} {tu(34)} 0 {tk(72)} 0 {tu(72)} {vdd}
+ {tk(73)} {vdd} {tu(73)} 0 {tk(111)} 0 {tu(111)} {vdd} {tk(112)} {vdd} {tu(112)} 0)
vblo2 blo2_src 0 pwl(0 0 {tk(33)} 0 {tu(33)} {vdd} {tk(34)} {vdd} {tu(34)} 0 {tk(72)} 0
+ {tu(72)} {vdd} {tk(73)} {vdd} {tu(73)} 0)
vblo3 blo3_src 0 pwl(0 0 {tk(2)} 0 {tu(2)} {vdd} {tk(34)} {vdd} {tu(34)} 0 {tk(111)} 0
+ {tu(111)} {vdd} {tk(112)} {vdd} {tu(112)} 0)
vbcm bcm_src 0 pwl(0 {vdd} {tk(35)} {vdd} {tu(35)} 0 {tk(39)} 0 {tu(39)} {vdd} {tk(74)} {vdd}
+ {tu(74)} 0 {tk(78)} 0 {tu(78)} {vdd} {tk(113)} {vdd} {tu(113)} 0 {tk(117)} 0 {tu(117)} {vdd}
+ {tk(118)} {vdd} {tu(118)} 0)
vtransfer transfer_src 0 pwl(0 0 {tk(35)} 0 {tu(35)} {vdd} {tk(38)} {vdd} {tu(38)} 0 {tk(74)} 0
+ {tu(74)} {vdd} {tk(77)} {vdd} {tu(77)} 0 {tk(113)} 0 {tu(113)} {vdd} {tk(116)} {vdd} {tu(116)} 0)
vrst rst_src 0 pwl(0 {vdd} {tk(1)} {vdd} {tu(1)} 0)
vcma cma_src 0 pwl(0 0 2.5u 0 2.501u {vdd} 4.5u {vdd} 4.501u 0 7.5u 0 7.501u {vdd} 9.5u {vdd}
+ 9.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 17.5u 0 17.501u {vdd} 19.5u {vdd} 19.501u 0
+ 22.5u 0 22.501u {vdd} 24.5u {vdd} 24.501u 0 27.5u 0 27.501u {vdd} 29.5u {vdd} 29.501u 0 32.5u 0
+ 32.501u {vdd} 34.5u {vdd} 34.501u 0 37.5u 0 37.501u {vdd} 39.5u {vdd} 39.501u 0 42.5u 0
+ 42.501u {vdd} 44.5u {vdd} 44.501u 0 47.5u 0 47.501u {vdd} 49.5u {vdd} 49.501u 0 52.5u 0
+ 52.501u {vdd} 54.5u {vdd} 54.501u 0 57.5u 0 57.501u {vdd} 59.5u {vdd} 59.501u 0 {tk(9)} 0
+ {tu(9)} {vdd} {tk(10)} {vdd} {tu(10)} 0 {tk(13)} 0 {tu(13)} {vdd} {tk(14)} {vdd} {tu(14)} 0
+ {tk(17)} 0 {tu(17)} {vdd} {tk(18)} {vdd} {tu(18)} 0 {tk(21)} 0 {tu(21)} {vdd} {tk(22)} {vdd}
+ {tu(22)} 0 {tk(25)} 0 {tu(25)} {vdd} {tk(26)} {vdd} {tu(26)} 0 {tk(48)} 0 {tu(48)} {vdd}
+ {tk(49)} {vdd} {tu(49)} 0 {tk(52)} 0 {tu(52)} {vdd} {tk(53)} {vdd} {tu(53)} 0 {tk(56)} 0
+ {tu(56)} {vdd} {tk(57)} {vdd} {tu(57)} 0 {tk(60)} 0 {tu(60)} {vdd} {tk(61)} {vdd} {tu(61)} 0
+ {tk(64)} 0 {tu(64)} {vdd} {tk(65)} {vdd} {tu(65)} 0 {tk(87)} 0 {tu(87)} {vdd} {tk(88)} {vdd}
+ {tu(88)} 0 {tk(91)} 0 {tu(91)} {vdd} {tk(92)} {vdd} {tu(92)} 0 {tk(95)} 0 {tu(95)} {vdd}
+ {tk(96)} {vdd} {tu(96)} 0 {tk(99)} 0 {tu(99)} {vdd} {tk(100)} {vdd} {tu(100)} 0 {tk(103)} 0
+ {tu(103)} {vdd} {tk(104)} {vdd} {tu(104)} 0)
vcmb cmb_src 0 pwl(0 0 5u 0 5.001u {vdd} 7u {vdd} 7.001u 0 10u 0 10.001u {vdd} 12u {vdd} 12.001u 0
+ 15u 0 15.001u {vdd} 17u {vdd} 17.001u 0 20u 0 20.001u {vdd} 22u {vdd} 22.001u 0 25u 0
+ 25.001u {vdd} 27u {vdd} 27.001u 0 30u 0 30.001u {vdd} 32u {vdd} 32.001u 0 35u 0 35.001u {vdd}
+ 37u {vdd} 37.001u 0 40u 0 40.001u {vdd} 42u {vdd} 42.001u 0 45u 0 45.001u {vdd} 47u {vdd}
+ 47.001u 0 50u 0 50.001u {vdd} 52u {vdd} 52.001u 0 55u 0 55.001u {vdd} 57u {vdd} 57.001u 0 60u 0
+ 60.001u {vdd} 62u {vdd} 62.001u 0 {tk(11)} 0 {tu(11)} {vdd} {tk(12)} {vdd} {tu(12)} 0 {tk(15)} 0
+ {tu(15)} {vdd} {tk(16)} {vdd} {tu(16)} 0 {tk(19)} 0 {tu(19)} {vdd} {tk(20)} {vdd} {tu(20)} 0
+ {tk(23)} 0 {tu(23)} {vdd} {tk(24)} {vdd} {tu(24)} 0 {tk(27)} 0 {tu(27)} {vdd} {tk(28)} {vdd}
+ {tu(28)} 0 {tk(50)} 0 {tu(50)} {vdd} {tk(51)} {vdd} {tu(51)} 0 {tk(54)} 0 {tu(54)} {vdd}
+ {tk(55)} {vdd} {tu(55)} 0 {tk(58)} 0 {tu(58)} {vdd} {tk(59)} {vdd} {tu(59)} 0 {tk(62)} 0
+ {tu(62)} {vdd} {tk(63)} {vdd} {tu(63)} 0 {tk(66)} 0 {tu(66)} {vdd} {tk(67)} {vdd} {tu(67)} 0
+ {tk(89)} 0 {tu(89)} {vdd} {tk(90)} {vdd} {tu(90)} 0 {tk(93)} 0 {tu(93)} {vdd} {tk(94)} {vdd}
+ {tu(94)} 0 {tk(97)} 0 {tu(97)} {vdd} {tk(98)} {vdd} {tu(98)} 0 {tk(101)} 0 {tu(101)} {vdd}
+ {tk(102)} {vdd} {tu(102)} 0 {tk(105)} 0 {tu(105)} {vdd} {tk(106)} {vdd} {tu(106)} 0)
vsmp2 smp2_src 0 pwl(0 0 {tk(1)} 0 {tu(1)} {vdd} {tk(2)} {vdd} {tu(2)} 0 {tk(40)} 0 {tu(40)} {vdd}
+ {tk(41)} {vdd} {tu(41)} 0 {tk(79)} 0 {tu(79)} {vdd} {tk(80)} {vdd} {tu(80)} 0)
vint2 int2_src 0 pwl(0 0 {tk(3)} 0 {tu(3)} {vdd} {tk(4)} {vdd} {tu(4)} 0 {tk(42)} 0 {tu(42)} {vdd}
+ {tk(43)} {vdd} {tu(43)} 0 {tk(81)} 0 {tu(81)} {vdd} {tk(82)} {vdd} {tu(82)} 0)

* kit buffers, one for each waveform
xdrv_pre0 pre0_src vss vss vdd vdd pre0 sky130_fd_sc_hd__buf_2
xdrv_pre1 pre1_src vss vss vdd vdd pre1 sky130_fd_sc_hd__buf_2
xdrv_pre2 pre2_src vss vss vdd vdd pre2 sky130_fd_sc_hd__buf_2
xdrv_pre3 pre3_src vss vss vdd vdd pre3 sky130_fd_sc_hd__buf_2
xdrv_emp2 emp2_src vss vss vdd vdd emp2 sky130_fd_sc_hd__buf_2
xdrv_emp3 emp3_src vss vss vdd vdd emp3 sky130_fd_sc_hd__buf_2
xdrv_bhi0 bhi0_src vss vss vdd vdd bhi0 sky130_fd_sc_hd__buf_2
xdrv_bhi1 bhi1_src vss vss vdd vdd bhi1 sky130_fd_sc_hd__buf_2
xdrv_bhi2 bhi2_src vss vss vdd vdd bhi2 sky130_fd_sc_hd__buf_2
xdrv_bhi3 bhi3_src vss vss vdd vdd bhi3 sky130_fd_sc_hd__buf_2
xdrv_blo0 blo0_src vss vss vdd vdd blo0 sky130_fd_sc_hd__buf_2
xdrv_blo1 blo1_src vss vss vdd vdd blo1 sky130_fd_sc_hd__buf_2
xdrv_blo2 blo2_src vss vss vdd vdd blo2 sky130_fd_sc_hd__buf_2
xdrv_blo3 blo3_src vss vss vdd vdd blo3 sky130_fd_sc_hd__buf_2
xdrv_idle idle_src vss vss vdd vdd idle sky130_fd_sc_hd__buf_2
xdrv_bcm bcm_src vss vss vdd vdd bcm sky130_fd_sc_hd__buf_2
xdrv_transfer transfer_src vss vss vdd vdd transfer sky130_fd_sc_hd__buf_2
xdrv_rst rst_src vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xdrv_cma cma_src vss vss vdd vdd cm_a sky130_fd_sc_hd__buf_2
xdrv_cmb cmb_src vss vss vdd vdd cm_b sky130_fd_sc_hd__buf_2
xdrv_smp2 smp2_src vss vss vdd vdd smp2 sky130_fd_sc_hd__buf_2
xdrv_int2 int2_src vss vss vdd vdd int2 sky130_fd_sc_hd__buf_2

.control
save v(x1p) v(x1n) v(xcore.sum1p) v(xcore.sum1n)
let guard = 10n
let tstop = tlead + 118*th
let first = vector(3)
let settled = vector(3)
let before = vector(3)
tran 100n $&tstop 0 0.125u
let x1 = v(x1p) - v(x1n)
let c = 0
while c < 3
  let k = 35 + 39*c
  let t_before = tlead + k*th - guard
  let t_first = tlead + (k + 1)*th
  let t_settled = tlead + (k + 3)*th - guard
  meas tran x1_before find x1 at=$&t_before
  meas tran x1_first find x1 at=$&t_first
  meas tran x1_settled find x1 at=$&t_settled
  let before[c] = x1_before
  let first[c] = x1_first
  let settled[c] = x1_settled
  let c = c + 1
end

* summing and output common modes once the last step has settled
let t_last = tlead + 116*th - guard
let sum1_cm = (v(xcore.sum1p) + v(xcore.sum1n))/2
let x1_cm = (v(x1p) + v(x1n))/2
meas tran sum1_cm_v find sum1_cm at=$&t_last
meas tran x1_cm_v find x1_cm at=$&t_last

let step = settled - before
let step_normal_v = step[0]
let step_cal_up_v = step[1]
let step_cal_down_v = step[2]
let settle_uv = 1e6*vecmax(abs(first - settled))
print step_normal_v step_cal_up_v step_cal_down_v
print settle_uv
print sum1_cm_v x1_cm_v
rusage time
.endc
