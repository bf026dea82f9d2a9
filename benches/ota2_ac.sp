* saat_ota in the second integrator: open-loop gain, differential and common-mode loop gain

.include ../cells/saat_int1.spice

vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vss vss 0 0
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias
cibvb ib_vb vss 10f
xqvb vss vss ib_vb sky130_fd_pr__pnp_05v5_W0p68L0p68

* static controls through kit buffers
vlow low_src 0 0
vhigh high_src 0 {vdd}
xdrv_low low_src vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xdrv_high high_src vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
vintegrate integrate_src 0 {vdd}
xdrv_integrate integrate_src vss vss vdd vdd int2 sky130_fd_sc_hd__buf_2

* first integrator in reset drives x1, with the front-end's summing-node load
xint1 vdd vss sum1p sum1n x1p x1n ib1 lo lo vcm hi saat_int1
csum1p sum1p vss 1p
csum1n sum1n vss 1p
cx1p x1p vss 10f
cx1n x1n vss 10f

* second integrator with the loop broken at the OTA inputs, integrating (h2): Cs2 dumps into sum2
xota vdd_ota vss gp gn x2p x2n ib2 lo lo vcm saat_ota
xsc2 vdd vss vcm x1p x1n sum2p sum2n x2p x2n lo int2 lo saat_sc2
vprobep gp sum2p dc 0 ac 0.5
vproben gn sum2n dc 0 ac 0.5 180
iinjp 0 sum2p dc 0 ac 0
iinjn 0 sum2n dc 0 ac 0 180

* DC feedback for the operating point, open above a few mHz
lfbp x2n sum2p 1e15
lfbn x2p sum2n 1e15

* comparator input and wiring
ccmpp x2p vss 20f
ccmpn x2n vss 20f
cx2p x2p vss 10f
cx2n x2n vss 10f
cvcm vcm vss 20f

* Continuous equivalent of the SC CMFB. Each refresh capacitor (25 fF, two refreshes in 564.6 us)
* acts as 11 Gohm in series with its stored vcm - nr between an output and vctl. With cm_a and
* cm_b held low this gives vctl its DC level and the outputs their SC load.
e1p x1p r1p vcm xint1.xota.nr 1
r1p r1p xint1.xota.vctl 11g
e1n x1n r1n vcm xint1.xota.nr 1
r1n r1n xint1.xota.vctl 11g
e2p x2p r2p vcm xota.nr 1
r2p r2p xota.vctl 11g
e2n x2n r2n vcm xota.nr 1
r2n r2n xota.vctl 11g

* common-mode test: equal currents into both outputs, with vctl free and then held (Blackman)
icmp 0 x2p dc 0 ac 0
icmn 0 x2n dc 0 ac 0
chold xota.vctl vss 1e-21

.control
save v(x2p) v(x2n) v(sum2p) v(sum2n) v(gp) v(gn) v(vcm) i(vprobep) i(vproben) i(vdd_ota)
op
let out_cm_v = (v(x2p) + v(x2n))/2
let vcm_v = v(vcm)
let ota_supply_ua = -i(vdd_ota)*1e6
print out_cm_v vcm_v ota_supply_ua

* differential loop, Middlebrook's double injection at the OTA inputs
ac dec 20 0.1 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 0.1 1g

* common-mode loop
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @icmp[acmag]=1
alter @icmn[acmag]=1
ac dec 20 0.1 1g
alter chold=1
ac dec 20 0.1 1g

let vy = ac1.v(gp) - ac1.v(gn)
let tv = -(ac1.v(sum2p) - ac1.v(sum2n))/vy
let iy = -(ac2.i(vprobep) - ac2.i(vproben))
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_open_db = db((ac1.v(x2p) - ac1.v(x2n))/vy)
let cm_loop = (ac4.v(x2p) + ac4.v(x2n))/(ac3.v(x2p) + ac3.v(x2n)) - 1
let cm_loop_db = db(cm_loop)
let cm_loop_deg = 180/pi*cph(cm_loop)

meas ac gain_db find gain_open_db at=0.1
meas ac ugf_hz when loop_db=0 fall=1
meas ac ugf_deg find loop_deg when loop_db=0 fall=1
meas ac cm_ugf_hz when cm_loop_db=0 fall=1
meas ac cm_ugf_deg find cm_loop_deg when cm_loop_db=0 fall=1
* After extraction cph can land a whole turn away from the schematic's phase, so each margin is
* taken within one turn, from -180 to 180 degrees
let pm_deg = 180 + ugf_deg - 360*floor((ugf_deg + 360)/360)
let cm_pm_deg = 180 + cm_ugf_deg - 360*floor((cm_ugf_deg + 360)/360)
print pm_deg cm_pm_deg

* hold with Cs2 off sum2: the lightest load and the highest feedback factor
alter chold=1e-21
alter @icmp[acmag]=0
alter @icmn[acmag]=0
alter @vprobep[acmag]=0.5
alter @vproben[acmag]=0.5
alter vintegrate dc=0
ac dec 20 0.1 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 0.1 1g
let vy = ac5.v(gp) - ac5.v(gn)
let tv = -(ac5.v(sum2p) - ac5.v(sum2n))/vy
let iy = -(ac6.i(vprobep) - ac6.i(vproben))
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac hold_ugf_hz when loop_db=0 fall=1
meas ac hold_ugf_deg find loop_deg when loop_db=0 fall=1
let hold_pm_deg = 180 + hold_ugf_deg - 360*floor((hold_ugf_deg + 360)/360)
print hold_pm_deg
rusage time
.endc
