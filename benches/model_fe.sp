* model_fe: each unit's emitter current and capacitance, its step from the window's end to the transfer,
* and the emptied level, for the model at each temperature point
.include header.spice
.include cells.spice

* Junction gmin would add picoamperes to the emitter nodes, as in the front-end benches. At slow and
* 0 C with mismatch the sweep's first operating point needs more Newton steps than the default
* before gmin stepping, which failed there.
.option gmin=1e-15 itl1=300

vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib1 ib2 ib_vb vcm saat_bias

* the window ends at 1 us and the emptying runs from 2 to 3 us
vlow low_src 0 0
vhigh high_src 0 {vdd}
xdrv_low low_src vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
xdrv_high high_src vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
vblo blo_src 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.002u 0)
vemp emp_src 0 dc 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)
xdrv_blo blo_src vss vss vdd vdd blo sky130_fd_sc_hd__buf_2
xdrv_emp emp_src vss vss vdd vdd emp sky130_fd_sc_hd__buf_2

* A source holds every state Z latch clear during the sweep and the AC run, where a latch that
* flipped would empty its unit into the ammeter. It carries nothing while the latch agrees, and the
* transients open it.
vzclear zclear 0 0
rz0 xfe.zstate0 zclear 1
rz1 xfe.zstate1 zclear 1
rz2 xfe.zstate2 zclear 1
rz3 xfe.zstate3 zclear 1

* summing nodes at their common mode in hold
.param sum_cm = 0.088
vsump sum1p 0 {sum_cm}
vsumn sum1n 0 {sum_cm}
xfe vdd vss lo lo lo lo emp emp emp emp lo lo lo lo blo blo blo blo hi hi hi hi lo lo lo lo lo lo lo lo lo
+ ib_vb vcm sum1p sum1n saat_fe

* Each emitter is held at vgrid through an ammeter and a fixture switch. In the transients the switch
* opens 0.5 us into the run so that the window's end and the emptying act on a free node. Its
* resistance moves smoothly on a log scale, since an abrupt switch stops the transient.
vgrid ngrid 0 dc 0.5 ac 0
vhold hold_ctl 0 dc 1 pwl(0 1 0.5u 1 0.51u 0)
.model hold_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e16 r_on=1 log=true)
vam0 ngrid m0 0
vam1 ngrid m1 0
vam2 ngrid m2 0
vam3 ngrid m3 0
asw0 %v(hold_ctl) %gd(m0 xfe.e0) hold_switch
asw1 %v(hold_ctl) %gd(m1 xfe.e1) hold_switch
asw2 %v(hold_ctl) %gd(m2 xfe.e2) hold_switch
asw3 %v(hold_ctl) %gd(m3 xfe.e3) hold_switch
.nodeset v(xfe.zstate0)=0 v(xfe.zstate1)=0 v(xfe.zstate2)=0 v(xfe.zstate3)=0
* the bias has a second operating point with no current, which a later analysis can fall into
.nodeset v(xbias.ng)=0.45 v(xbias.pg)={vdd-0.4}

.control
* replaced by the driver with the run's temperature points
set temps = ( 35 )

* Every sweep first and every transient after, since a transient followed by a sweep at another
* temperature can leave the bias without current.
alter rz0 1
alter rz1 1
alter rz2 1
alter rz3 1
set k = 0
foreach tc $temps
  option temp=$tc
  setplot const
  let tcv = $tc
  let s_level = 0.6137 - 0.00228*tcv
  let l_level = s_level - 0.0866 - 0.000297*tcv

  * window state: each emitter's current against its voltage
  * The model needs the current from near the top, where the fall takes nanoseconds, down to below
  * the L level. The sweep runs downwards and stops 0.1 V below the L level, since it slows where the
  * current nears picoamperes.
  let v_low = l_level - 0.1
  dc vgrid 0.85 $&v_low -0.01
  set iv_file = "model_iv_$k"
  wrdata $iv_file i(vam0) i(vam1) i(vam2) i(vam3)

  * capacitance at each emitter near the S level
  alter vgrid dc=$&const.s_level
  alter vgrid ac=1
  ac lin 1 1k 1k
  let c0 = imag(i(vam0))/(2*pi*1k)
  let c1 = imag(i(vam1))/(2*pi*1k)
  let c2 = imag(i(vam2))/(2*pi*1k)
  let c3 = imag(i(vam3))/(2*pi*1k)
  echo "point $k c_node_f $&c0 $&c1 $&c2 $&c3"
  alter vgrid ac=0

  setplot const
  let next_point = $k + 1
  set k = "$&next_point"
end

alter rz0 1e15
alter rz1 1e15
alter rz2 1e15
alter rz3 1e15
set k = 0
foreach tc $temps
  option temp=$tc
  setplot const
  let tcv = $tc
  let s_level = 0.6137 - 0.00228*tcv
  let l_level = s_level - 0.0866 - 0.000297*tcv

  * End of the window and emptying, from the S level. The step at the end of an L window differed
  * from it by under 2 uV at typical, 0 to 70 C, so the model takes this one for both.
  alter vgrid dc=$&const.s_level
  tran 10n 4u 0 100n
  meas tran e0_end find v(xfe.e0) at=0.99u
  meas tran e1_end find v(xfe.e1) at=0.99u
  meas tran e2_end find v(xfe.e2) at=0.99u
  meas tran e3_end find v(xfe.e3) at=0.99u
  meas tran e0_held find v(xfe.e0) at=1.9u
  meas tran e1_held find v(xfe.e1) at=1.9u
  meas tran e2_held find v(xfe.e2) at=1.9u
  meas tran e3_held find v(xfe.e3) at=1.9u
  meas tran z0 find v(xfe.e0) at=3.9u
  meas tran z1 find v(xfe.e1) at=3.9u
  meas tran z2 find v(xfe.e2) at=3.9u
  meas tran z3 find v(xfe.e3) at=3.9u
  let shift0 = e0_held - e0_end
  let shift1 = e1_held - e1_end
  let shift2 = e2_held - e2_end
  let shift3 = e3_held - e3_end
  let z_mean = (z0 + z1 + z2 + z3)/4
  echo "point $k hold_shift_s_v $&shift0 $&shift1 $&shift2 $&shift3"
  echo "point $k z_residue_v $&z_mean"
  setplot const
  let next_point = $k + 1
  set k = "$&next_point"
end
rusage time
.endc
.end
