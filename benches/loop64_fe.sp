* loop64's reference: the front-end alone at the loop's supply and temperature, fed by saat_bias
.include header.spice
.include cells.spice
.option gmin=1e-15

* Cycle 0 settles vcm and the emitters and is not measured.
.param duty = 0.5
.param cycles = 3
.include benches/fe_drive.inc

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

* first integrator input, held at ground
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
let tstop = edge(37*(cycles - 1) + 35)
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
let vbe_t = sum_s/(cycles - 1)
let dvbe = (sum_s - sum_l)/(cycles - 1)
print vbe_t dvbe
.endc
.end
