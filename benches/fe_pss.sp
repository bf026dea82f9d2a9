* saat_fe: shift of 2 dVBE / VBE(t) from 1.62 V to 1.98 V at 35 C

* Junction gmin would add picoamperes to the emitter nodes, see the slope bench, which also says why KLU.
.option gmin=1e-15 klu

* The supply is swept here, so the drive keeps the corner's level and its buffers restore
* the swing to the swept supply. Cycle 0 settles the bias and is not measured.
.param duty = 0.5
.param cycles = {abs(duty - 0.5) < 1e-6 ? 2 : 3}
.include fe_drive.inc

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

* The first integrator is stood in for by its summing-node capacitance, held at ground, because
* every sample is read before a transfer reaches it.
csum1p sum1p 0 1.3p
csum1n sum1n 0 1.3p
rsum1p sum1p 0 100meg
rsum1n sum1n 0 100meg

* wiring between blocks
cvcm vcm 0 20f
cibvb ib_vb 0 10f

.control
save v(xfe.e0) v(xfe.e1) v(xfe.e2) v(xfe.e3)

define edge(n) tlead + floor(n/2)*tclk + (n - 2*floor(n/2))*duty*tclk

* mu at both supply ends at 35 C, then at 30 C and 40 C on 1.8 V, which give
* dmu/dT = (mu(40 C) - mu(30 C))/10 to turn the shift into degrees
let supplies = vector(4)
let temps = vector(4)
let supplies[0] = 1.62
let supplies[1] = 1.98
let supplies[2] = 1.8
let supplies[3] = 1.8
let temps[0] = 35
let temps[1] = 35
let temps[2] = 30
let temps[3] = 40
let mu = vector(4)
let tstop = edge(37*(cycles - 1) + 35)
let run = 0
while run < 4
  let supply = supplies[run]
  let temp_c = temps[run]
  alter vdd dc = $&supply
  option temp = $&temp_c
  tran 20n $&tstop 0 0.5u

  * held samples, 50 ns before each transfer
  let sum_s = 0
  let sum_l = 0
  let c = 1
  while c < cycles
    let tsample = edge(37*c + 35) - 50n
    meas tran e0 find v(xfe.e0) at=$&tsample
    meas tran e1 find v(xfe.e1) at=$&tsample
    meas tran e2 find v(xfe.e2) at=$&tsample
    meas tran e3 find v(xfe.e3) at=$&tsample
    let sum_s = sum_s + (e0 + e2)/2
    let sum_l = sum_l + (e1 + e3)/2
    let c = c + 1
  end
  let const.mu[const.run] = 2*(sum_s - sum_l)/sum_s
  let const.run = const.run + 1
end

setplot const
let mu_162 = mu[0]
let mu_198 = mu[1]
let dmu_dt = (mu[3] - mu[2])/10
let shift_c = (mu_198 - mu_162)/dmu_dt
print mu_162 mu_198 dmu_dt shift_c
rusage time
.endc
.end
