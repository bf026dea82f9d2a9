* saat_ota in the first integrator: open-loop gain, differential and common-mode loop gain

.include ../cells/saat_bias.spice
.include ../cells/saat_sc1.spice
.include ../cells/saat_sc2.spice
.include ../cells/saat_int2.spice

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
vtransfer transfer_src 0 {vdd}
xdrv_transfer transfer_src vss vss vdd vdd tr sky130_fd_sc_hd__buf_2
vsample sample_src 0 {vdd}
xdrv_sample sample_src vss vss vdd vdd smp2 sky130_fd_sc_hd__buf_2

* Front-end at the transfer (h34) as a fixture, with the switches of saat_fe. AP and BP are
* switched onto the sum1p bus and AN and BN onto the sum1n bus by minimum transfer switches, and
* each bus onto its summing node by the thick-oxide switch that tsh drives. Each bottom plate also
* carries its open switches to the other bus and to ground, and each bus its open grounding switch.
* In hold every one of them is open. The bottom plates sample against ground, so sum1 sits near
* 0 V. The emitters are shorted through two series switches each, and 1 Gohm gives them their DC
* level near the mean of the samples.
xcap eap bap sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcbp ebp bbp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcan ean ban sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcbn ebn bbn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xtap bus_p tr bap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoap bus_n lo bap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgap bap lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbp bus_p tr bbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobp bus_n lo bbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbp bbp lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtan bus_n tr ban vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoan bus_p lo ban vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgan ban lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbn bus_n tr bbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobn bus_p lo bbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgbn bbn lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsump sum1p tr bus_p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsumn sum1n tr bus_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbusp bus_p lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbusn bus_n lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap1 eap hi sap lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsap2 sap hi top lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp1 ebp hi sbp lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp2 sbp hi top lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsan1 ean hi san lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsan2 san hi top lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbn1 ebn hi sbn lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbn2 sbn hi top lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqap vss vb eap sky130_fd_pr__pnp_05v5_W0p68L0p68
xqbp vss vb ebp sky130_fd_pr__pnp_05v5_W0p68L0p68
xqan vss vb ean sky130_fd_pr__pnp_05v5_W0p68L0p68
xqbn vss vb ebn sky130_fd_pr__pnp_05v5_W0p68L0p68
cbap bap vss 8f
cbbp bbp vss 8f
cban ban vss 8f
cbbn bbn vss 8f
ceap eap vss 3f
cebp ebp vss 3f
cean ean vss 3f
cebn ebn vss 3f
vvb vb 0 0.75
vmean mean 0 0.5
rmean mean top 1g

* first integrator with the loop broken at the OTA inputs
xota vdd_ota vss gn gp x1p x1n ib1 lo lo vcm saat_ota
xsc1 vdd vss sum1p sum1n x1p x1n lo saat_sc1
vprobep gp sum1p dc 0 ac 0.5
vproben gn sum1n dc 0 ac 0.5 180
iinjp 0 sum1p dc 0 ac 0
iinjn 0 sum1n dc 0 ac 0 180

* DC feedback for the operating point, open above a few mHz. It returns only the differential
* part of x1, so the inputs sit at ground as after a reset.
efbp fbp vss x1p x1n 0.5
efbn fbn vss x1n x1p 0.5
lfbp fbp sum1p 1e15
lfbn fbn sum1n 1e15

* second integrator as the load of x1, in reset so that sum2 is a virtual ground
xint2 vdd vss vcm x1p x1n x2p x2n ib2 lo lo smp2 lo hi saat_int2
cx2p x2p vss 30f
cx2n x2n vss 30f

* wiring, as in saat_core and saat_analog
csum1p sum1p vss 5f
csum1n sum1n vss 5f
cbusp bus_p vss 5f
cbusn bus_n vss 5f
cx1p x1p vss 10f
cx1n x1n vss 10f
cvcm vcm vss 20f

* Continuous equivalent of the SC CMFB. Each refresh capacitor (25 fF, two refreshes in 564.6 us)
* acts as 11 Gohm in series with its stored vcm - nr between an output and vctl. With cm_a and
* cm_b held low this gives vctl its DC level and the outputs their SC load.
e1p x1p r1p vcm xota.nr 1
r1p r1p xota.vctl 11g
e1n x1n r1n vcm xota.nr 1
r1n r1n xota.vctl 11g
e2p x2p r2p vcm xint2.xota.nr 1
r2p r2p xint2.xota.vctl 11g
e2n x2n r2n vcm xint2.xota.nr 1
r2n r2n xint2.xota.vctl 11g

* common-mode test: equal currents into both outputs, with vctl free and then held (Blackman)
icmp 0 x1p dc 0 ac 0
icmn 0 x1n dc 0 ac 0
chold xota.vctl vss 1e-21

.control
save v(x1p) v(x1n) v(sum1p) v(sum1n) v(gp) v(gn) v(vcm) i(vprobep) i(vproben) i(vdd_ota)
op
let out_cm_v = (v(x1p) + v(x1n))/2
let vcm_v = v(vcm)
let in_cm_v = (v(sum1p) + v(sum1n))/2
let ota_supply_ua = -i(vdd_ota)*1e6
print out_cm_v in_cm_v vcm_v ota_supply_ua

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
let tv = -(ac1.v(sum1p) - ac1.v(sum1n))/vy
let iy = -(ac2.i(vprobep) - ac2.i(vproben))
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_open_db = db((ac1.v(x1p) - ac1.v(x1n))/vy)
let cm_loop = (ac4.v(x1p) + ac4.v(x1n))/(ac3.v(x1p) + ac3.v(x1n)) - 1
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

* hold with Cs2 off x1: the lightest load and the highest feedback factor
alter chold=1e-21
alter @icmp[acmag]=0
alter @icmn[acmag]=0
alter @vprobep[acmag]=0.5
alter @vproben[acmag]=0.5
alter vtransfer dc=0
alter vsample dc=0
ac dec 20 0.1 1g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 0.1 1g
let vy = ac5.v(gp) - ac5.v(gn)
let tv = -(ac5.v(sum1p) - ac5.v(sum1n))/vy
let iy = -(ac6.i(vprobep) - ac6.i(vproben))
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac hold_ugf_hz when loop_db=0 fall=1
meas ac hold_ugf_deg find loop_deg when loop_db=0 fall=1
let hold_pm_deg = 180 + hold_ugf_deg - 360*floor((hold_ugf_deg + 360)/360)
let pm_min_deg = (ac4.pm_deg + hold_pm_deg - abs(ac4.pm_deg - hold_pm_deg))/2
print hold_pm_deg pm_min_deg
rusage time
.endc
