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

* In HSPICE mode ngspice solves every sweep point from scratch, so the starting guess sets the cost
* of the sweep. These nodes cut each point's Newton steps from about 55 to 25 at 35 and 70 C, and a
* little at 0 C. The first four are the floating inner nodes of the bcm NOR4 and short-enable NAND2
* stacks under their extracted names; where a netlist lacks them, ngspice warns and ignores them.
* A longer list costs more than it saves, since each nodeset is searched for across the matrix at
* every step until the nodesets are released.
.nodeset v(xfe.xoff_a_109_297)={vdd-0.04} v(xfe.xoff_a_191_297)={vdd-0.01} v(xfe.xoff_a_297_297)={vdd}
.nodeset v(xfe.xenable_a_113_47)=0.06
.nodeset v(vcm)=0.71 v(ib_vb)=0.61 v(xbias.va)=1.18 v(xbias.vb)=0.52 v(xbias.vr)=0.67

.control
* The hold switches are XSPICE devices, for which ngspice cuts trtol to 1 unless xtrtol says
* otherwise. At 7, the analog decks' default, the transients take 30 % less time, and the hold
* shifts moved by under 4 uV of 2.1 mV and the emptied level by 0.1 uV at tt.
set xtrtol=7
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
  * The model needs the current from near the top, where the fall takes nanoseconds, down to 0.1 V
  * below the L level. Where the windows end, from 50 mV above the S level to 30 mV below the L
  * level, the points are 10 mV apart, above that 20 mV and below it 30 mV, all on the 10 mV grid
  * from 0.85 V. Against 10 mV throughout, VBE(t) and dVBE moved by under 0.2 uV at every corner.
  let v_low = l_level - 0.1
  let top_end = 0.85 - 0.02*floor((0.8 - s_level)/0.02)
  let band_end = top_end - 0.01*(1 + floor((top_end - l_level + 0.02)/0.01))
  let top_stop = top_end - 0.01
  let band_start = top_end - 0.01
  let band_stop = band_end - 0.005
  let bottom_start = band_end - 0.03
  set iv_file = "model_iv_$k"
  unset appendwrite
  dc vgrid 0.85 $&top_stop -0.02
  wrdata $iv_file i(vam0) i(vam1) i(vam2) i(vam3)
  set appendwrite
  dc vgrid $&band_start $&band_stop -0.01
  wrdata $iv_file i(vam0) i(vam1) i(vam2) i(vam3)
  dc vgrid $&bottom_start $&v_low -0.03
  wrdata $iv_file i(vam0) i(vam1) i(vam2) i(vam3)
  unset appendwrite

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

  * End of the window, from the S level. The step at the end of an L window differed from it by
  * under 2 uV at typical, 0 to 70 C, so the model takes this one for both.
  * The emptied level is taken at the first point only and stands for all of them. It was 0.02 to
  * 0.12 uV at every corner from 0 to 70 C, which moves a reading by under 0.001 C, and the
  * emptying is half of the transient's time steps.
  alter vgrid dc=$&const.s_level
  if $k = 0
    tran 10n 4u 0 100n
  else
    tran 10n 2u 0 100n
  end
  meas tran e0_end find v(xfe.e0) at=0.99u
  meas tran e1_end find v(xfe.e1) at=0.99u
  meas tran e2_end find v(xfe.e2) at=0.99u
  meas tran e3_end find v(xfe.e3) at=0.99u
  meas tran e0_held find v(xfe.e0) at=1.9u
  meas tran e1_held find v(xfe.e1) at=1.9u
  meas tran e2_held find v(xfe.e2) at=1.9u
  meas tran e3_held find v(xfe.e3) at=1.9u
  let shift0 = e0_held - e0_end
  let shift1 = e1_held - e1_end
  let shift2 = e2_held - e2_end
  let shift3 = e3_held - e3_end
  echo "point $k hold_shift_s_v $&shift0 $&shift1 $&shift2 $&shift3"
  if $k = 0
    meas tran z0 find v(xfe.e0) at=3.9u
    meas tran z1 find v(xfe.e1) at=3.9u
    meas tran z2 find v(xfe.e2) at=3.9u
    meas tran z3 find v(xfe.e3) at=3.9u
    let z_mean = (z0 + z1 + z2 + z3)/4
    echo "point $k z_residue_v $&z_mean"
  end
  setplot const
  let next_point = $k + 1
  set k = "$&next_point"
end
rusage time
.endc
.end
