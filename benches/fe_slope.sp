* saat_fe: dVBE slope from 0 C to 70 C and unit-state check

* Every junction carries a parallel gmin, which at the default 1e-12 S adds about a picoampere
* to an emitter node and tilts the slope by 1.6 %, so gmin is set well below the leakage. KLU takes
* a third less time than Sparse here and read the same figures to ten digits at tt (KLU is kept out
* of decks with .noise, which it breaks).
.option gmin=1e-15 klu

* Cycle 0 settles vcm and the emitters from the operating point and is not measured. A duty
* other than 0.5 needs two measured cycles, one with S in each clock phase.
.param duty = 0.5
.param cycles = {abs(duty - 0.5) < 1e-6 ? 2 : 3}
.include fe_drive.inc

* neighbour block, dropped where the configuration lists it
.include ../cells/saat_bias.spice

.csparam tclk = {tclk}
.csparam duty = {duty}
.csparam tlead = {tlead}
.csparam cycles = {cycles}

vdd vdd 0 {vdd}

xfe vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm
+ sum1p sum1n saat_fe
xbias vdd 0 ib_ota1 ib_ota2 ib_vb vcm saat_bias

* OTA tails
xtail1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The first integrator is stood in for by its summing-node capacitance, held at ground. Every
* sample is read before a transfer reaches it, and the emptied unit's charge check compares two
* front-ends on the same stand-in.
csum1p sum1p 0 1.3p
csum1n sum1n 0 1.3p
rsum1p sum1p 0 100meg
rsum1n sum1n 0 100meg

* wiring between blocks
cvcm vcm 0 20f
cibvb ib_vb 0 10f

* A second front-end runs normal mode with bs = 1 (S, L, Z, L), so its unit 2 is emptied at h31.
* It shares the first one's drivers, and has its own bias block and integrator stand-in.
vemp_z emp_z 0 pwl(0 0 {tedge(32)} 0 {up(32)} {vdd} {tedge(33)} {vdd} {up(33)} 0
+ {tedge(69)} 0 {up(69)} {vdd} {tedge(70)} {vdd} {up(70)} 0
+ {tedge(106)} 0 {up(106)} {vdd} {tedge(107)} {vdd} {up(107)} 0)
xdrv_emp_z emp_z 0 0 vdd vdd emp2_z sky130_fd_sc_hd__buf_2
xdrv_idle_z idle 0 0 vdd vdd idle_z sky130_fd_sc_hd__buf_2

xfez vdd 0 pre0 pre1 idle_z pre3 emp0 emp1 emp2_z emp3 bhi0 bhi1 idle_z bhi3
+ blo0 blo1 idle_z blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb_z vcm_z
+ sum1p_z sum1n_z saat_fe
xbiasz vdd 0 ib_ota1_z ib_ota2_z ib_vb_z vcm_z saat_bias
xtail1z ib_ota1_z ib_ota1_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2z ib_ota2_z ib_ota2_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
csum1pz sum1p_z 0 1.3p
csum1nz sum1n_z 0 1.3p
rsum1pz sum1p_z 0 100meg
rsum1nz sum1n_z 0 100meg
cvcmz vcm_z 0 20f
cibvbz ib_vb_z 0 10f

.control
save v(xfe.e0) v(xfe.e1) v(xfe.e2) v(xfe.e3) v(xfe.well0) v(xfe.well1) v(xfe.well2) v(xfe.well3) v(vdd)
save v(xfez.e0) v(xfez.e1) v(xfez.e2) v(xfez.e3) v(xfez.bot2)
save v(sum1p) v(sum1n) v(sum1p_z) v(sum1n_z)

define edge(n) tlead + floor(n/2)*tclk + (n - 2*floor(n/2))*duty*tclk

let guard = 0.5u
let tstop = edge(37*(cycles - 1) + 36)
let vs = vector(2)
let vl = vector(2)
let veb = vector(2)
let precharge = vector(2)
let z_hold = 0
let z_transfer = 0
let run = 0
foreach temp_c 0 70
  option temp=$temp_c
  tran 20n $&tstop 0 0.5u

  * held samples, 50 ns before each transfer
  let sum_s = 0
  let sum_l = 0
  let sum_z = 0
  let c = 1
  while c < cycles
    let tsample = edge(37*c + 35) - 50n
    meas tran e0 find v(xfe.e0) at=$&tsample
    meas tran e1 find v(xfe.e1) at=$&tsample
    meas tran e2 find v(xfe.e2) at=$&tsample
    meas tran e3 find v(xfe.e3) at=$&tsample
    let sum_s = sum_s + (e0 + e2)/2
    let sum_l = sum_l + (e1 + e3)/2

    * emptied unit against its bottom plate
    meas tran z2 find v(xfez.e2) at=$&tsample
    meas tran zbottom2 find v(xfez.bot2) at=$&tsample
    if abs(z2 - zbottom2) > abs(const.z_hold)
      let const.z_hold = z2 - zbottom2
    end

    * Charge error of the emptied unit at the transfer, against one that holds exactly 0 V. The
    * step of sum1p - sum1n per volt of held difference comes from the first front-end. One cycle
    * resolves only about 0.3 mV, so the error is averaged over the measured cycles.
    meas tran zs0 find v(xfez.e0) at=$&tsample
    meas tran zl1 find v(xfez.e1) at=$&tsample
    meas tran zl3 find v(xfez.e3) at=$&tsample
    let tsettled = edge(37*c + 35) + 1u
    let split = v(sum1p) - v(sum1n)
    let split_z = v(sum1p_z) - v(sum1n_z)
    meas tran split_before find split at=$&tsample
    meas tran split_after find split at=$&tsettled
    meas tran split_z_before find split_z at=$&tsample
    meas tran split_z_after find split_z at=$&tsettled
    let held = (e0 - e1) + (e2 - e3)
    let held_z = (zs0 - zl1) - zl3
    let sum_z = sum_z + (split_z_after - split_z_before)*held/(split_after - split_before) - held_z
    let c = c + 1
  end
  let const.vs[const.run] = sum_s/(cycles - 1)
  let const.vl[const.run] = sum_l/(cycles - 1)
  if abs(sum_z/(cycles - 1)) > abs(const.z_transfer)
    let const.z_transfer = sum_z/(cycles - 1)
  end

  * precharge level at the end of the last precharge
  let tpre_s = edge(37*(cycles - 1) + 33) - 20n
  let tpre_l = edge(37*(cycles - 1) + 2) - 20n
  let pre_gap0 = v(vdd) - v(xfe.e0)
  meas tran p0 find pre_gap0 at=$&tpre_s
  let pre_gap1 = v(vdd) - v(xfe.e1)
  meas tran p1 find pre_gap1 at=$&tpre_l
  let pre_gap2 = v(vdd) - v(xfe.e2)
  meas tran p2 find pre_gap2 at=$&tpre_s
  let pre_gap3 = v(vdd) - v(xfe.e3)
  meas tran p3 find pre_gap3 at=$&tpre_l
  let short = p0
  foreach p p1 p2 p3
    if $p > short
      let short = $p
    end
  end
  let const.precharge[const.run] = short

  * forward voltage of every junction outside its own window
  let veb0 = v(xfe.e0) - v(xfe.well0)
  let veb1 = v(xfe.e1) - v(xfe.well1)
  let veb2 = v(xfe.e2) - v(xfe.well2)
  let veb3 = v(xfe.e3) - v(xfe.well3)
  let worst = -10
  let c = 1
  while c <= cycles
    let t_from = edge(37*c - 3) + guard
    let t_to_s = edge(37*c + 33) - 20n
    let t_to_l = edge(37*c + 2) - 20n
    if c = cycles
      let t_to_s = tstop
      let t_to_l = tstop
    end
    meas tran f0 max veb0 from=$&t_from to=$&t_to_s
    meas tran f1 max veb1 from=$&t_from to=$&t_to_l
    meas tran f2 max veb2 from=$&t_from to=$&t_to_s
    meas tran f3 max veb3 from=$&t_from to=$&t_to_l
    foreach f f0 f1 f2 f3
      if $f > worst
        let worst = $f
      end
    end
    let c = c + 1
  end
  let const.veb[const.run] = worst
  let const.run = const.run + 1
end

setplot const
let kq = 86.173e-6
let dvbe_0 = vs[0] - vl[0]
let dvbe_70 = vs[1] - vl[1]
let slope_err_pct = 100*((dvbe_70 - dvbe_0)/70/(kq*ln(32)) - 1)
let vbe_t_0_mv = 1000*vs[0]
let vbe_t_70_mv = 1000*vs[1]
let dvbe_0_mv = 1000*dvbe_0
let dvbe_70_mv = 1000*dvbe_70
let mu_0 = 2*dvbe_0/vs[0]
let mu_70 = 2*dvbe_70/vs[1]
let off_veb_max_mv = 1000*vecmax(veb)
let precharge_short_mv = 1000*vecmax(precharge)
let z_hold_mv = 1000*z_hold
let z_transfer_mv = 1000*z_transfer
print slope_err_pct vbe_t_0_mv vbe_t_70_mv dvbe_0_mv dvbe_70_mv mu_0 mu_70
print off_veb_max_mv precharge_short_mv z_hold_mv z_transfer_mv
rusage time
.endc
.end
