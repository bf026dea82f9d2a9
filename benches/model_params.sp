* model_params: offset, leakage, gain and noise of the integrators for the model, at each temperature point
.include header.spice
.include cells.spice
.include cells/saat_int1.spice

* Junction gmin would add picoamperes to the emitter nodes, as in the front-end benches. At slow and
* 0 C with mismatch the fixture's operating point needs more Newton steps than the default, since
* gmin and source stepping failed there for some seeds. keepopinfo hands the AC run's own operating
* point to the control script, so each temperature point solves the circuit once.
.option gmin=1e-15 itl1=300 keepopinfo

vdd vdd 0 {vdd}
.csparam supply = {vdd}
vss vss 0 0
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias

* front-end in hold
vlow low_src 0 0
vhigh high_src 0 {vdd}
xdrv_low low_src vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xdrv_high high_src vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
vblo blo_src 0 0
vemp emp_src 0 0
xdrv_blo blo_src vss vss vdd vdd blo sky130_fd_sc_hd__buf_2
xdrv_emp emp_src vss vss vdd vdd emp sky130_fd_sc_hd__buf_2


xfe vdd vss lo lo lo lo emp emp emp emp lo lo lo lo blo blo blo blo hi hi hi hi lo lo lo lo lo lo lo lo lo
+ ib_vb vcm fe_p fe_n saat_fe

* Every state Z latch is held clear through 1 ohm, as in model_fe. Without it the gmin steps at slow
* left some latches set or at their metastable level.
vzclear zclear 0 0
rz0 xfe.zstate0 zclear 1
rz1 xfe.zstate1 zclear 1
rz2 xfe.zstate2 zclear 1
rz3 xfe.zstate3 zclear 1

* Each emitter is held at vgrid through an ammeter.
vgrid ngrid 0 dc 0.4 ac 0
vam0 ngrid xfe.e0 0
vam1 ngrid xfe.e1 0
vam2 ngrid xfe.e2 0
vam3 ngrid xfe.e3 0

* first integrator in hold, as sum1_leak holds it: the summing nodes' common mode at sum_cm and
* their split left to the OTA's own offset; the ammeters on the OTA side also inject the AC probe
.param sum_cm = 0.088
xint1 vdd vss int_p int_n x1p x1n ib1 lo lo vcm lo saat_int1
vleak_fe_p sum1p fe_p 0
vleak_fe_n sum1n fe_n 0
vleak_int_p sum1p int_p dc 0 ac 1
vleak_int_n sum1n int_n 0
vcmin cmin 0 {sum_cm}
efbp fbp cmin x1p x1n 0.5
efbn fbn cmin x1n x1p 0.5
lfbp fbp sum1p 1e15
lfbn fbn sum1n 1e15
e1p x1p r1p vcm xint1.xota.nr 1
r1p r1p xint1.xota.vctl 11g
e1n x1n r1n vcm xint1.xota.nr 1
r1n r1n xint1.xota.vctl 11g

* second OTA in the same feedback around vcm, with the second integrator's capacitors as its load
xota2 vdd vss s2n s2p o2p o2n ib2 lo lo vcm saat_ota
e2p f2p vcm o2p o2n 0.5
e2n f2n vcm o2n o2p 0.5
vprobe2 f2p s2p dc 0 ac 1
vfeed2 f2n s2n 0
co2p o2p vss 230f
co2n o2n vss 230f
e2cp o2p r2p vcm xota2.nr 1
r2p r2p xota2.vctl 11g
e2cn o2n r2n vcm xota2.nr 1
r2n r2n xota2.vctl 11g

* Starting guesses at 35 C, midway between the corners. From them the direct Newton steps converge
* within 200 iterations at every point except slow at 0 C, where the gmin steps take over as before.
* Each nodeset costs time at every step until the nodesets are released, so the list is short: a
* list of 75 nodes took 13 ms a step against 1 ms. xoff_a and xenable_a are the floating inner
* nodes of the bcm NOR4 and short-enable NAND2 stacks under their extracted names; where a netlist
* lacks them, ngspice warns and ignores them.
* bias and vcm, whose bias has a second operating point with no current
.nodeset v(xbias.ng)=0.46 v(xbias.pg)={vdd-0.38} v(xbias.va)=1.18 v(xbias.vb)=0.52 v(xbias.vr)=0.67
.nodeset v(vcm)=0.71 v(ib1)={vdd-0.97} v(ib2)={vdd-0.92} v(ib_vb)=0.61
* first OTA
.nodeset v(x1p)=0.71 v(x1n)=0.71 v(xint1.xota.tail)=0.71 v(xint1.xota.fp)=0.22 v(xint1.xota.fn)=0.22
.nodeset v(xint1.xota.sp)={vdd-0.26} v(xint1.xota.sn)={vdd-0.26} v(xint1.xota.nk)=0.61
.nodeset v(xint1.xota.nq)={vdd-1.04} v(xint1.xota.nr)=0.56 v(xint1.xota.vctl)=0.56
* second OTA
.nodeset v(o2p)=0.71 v(o2n)=0.71 v(xota2.tail)=1.19 v(xota2.fp)=0.2 v(xota2.fn)=0.2
.nodeset v(xota2.sp)={vdd-0.24} v(xota2.sn)={vdd-0.24} v(xota2.nk)=0.56
.nodeset v(xota2.nq)={vdd-0.97} v(xota2.nr)=0.51 v(xota2.vctl)=0.51
* front-end logic
.nodeset v(xfe.xoff_a_109_297)={vdd-0.04} v(xfe.xoff_a_191_297)={vdd-0.01} v(xfe.xoff_a_297_297)={vdd}
.nodeset v(xfe.xenable_a_113_47)=0.06

.control
* replaced by the driver with the run's temperature points
set temps = ( 35 )
set with_noise = 0

set k = 0
foreach tc $temps
  option temp=$tc

  * OTA gains at 1 Hz and unity-gain frequencies, from output over actual input
  ac dec 5 1 100meg
  let a1 = abs(v(x1p) - v(x1n))/abs(v(int_p) - v(int_n))
  let a2 = abs(v(o2p) - v(o2n))/abs(v(s2p) - v(s2n))
  * A failed meas keeps an old value, so each one starts from zero, which the reader refuses.
  let ugf1 = 0
  let ugf2 = 0
  meas ac ugf1 when a1=1
  meas ac ugf2 when a2=1
  let gain1 = a1[0]
  let gain2 = a2[0]
  echo "point $k ota1_gain $&gain1"
  echo "point $k ota1_ugf_hz $&ugf1"
  echo "point $k ota2_gain $&gain2"
  echo "point $k ota2_ugf_hz $&ugf2"

  * summing nodes in hold, from the AC run's operating point: offset and net leakage
  setplot previous
  let offset_v = v(sum1p) - v(sum1n)
  let leak_a = -(i(vleak_fe_p) + i(vleak_int_p)) + (i(vleak_fe_n) + i(vleak_int_n))
  echo "point $k ota1_offset_v $&offset_v"
  echo "point $k sum_leak_a $&leak_a"
  setplot next

  * First OTA's noise, an estimate: in this fixture the integrator's noise gain is near one, so the
  * output noise from 10 Hz to the transfer's bandwidth stands for the OTA's input noise.
  * Only the resolution bench runs it; the others print -1, which the model refuses to use.
  let noise_v2 = -1
  if $with_noise
    let fmax = ugf1/2
    noise v(x1p,x1n) vleak_int_p dec 10 10 $&fmax 0
    let noise_v2 = onoise_total^2
  end
  echo "point $k ota1_noise_v2 $&noise_v2"

  setplot const
  let next_point = $k + 1
  set k = "$&next_point"
end
rusage time
.endc
.end
