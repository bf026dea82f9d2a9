* cmp: StrongARM comparator, its offset and the smallest input it resolves

* The x2 nodes drive the comparator through about 10 kohm with 100 fF on each side. Each run
* clocks it twice: the first decision, on an input 10 mV the other way, sets bs opposite to the
* expected answer, and bs is read 100 ns after the second clock edge. The controller reads bs two
* half-periods later, and the SR latch holds it until then.
.param tfirst = 10n
.param tswitch = 50n
.param tsecond = 150n
.param tread = {tsecond + 100n}
.param cm_in = 0.7
.param preset = -0.01
.param delta = 0.001
.csparam tread = {tread}

vdd vdd 0 {vdd}
vinp inp_src 0 pwl(0 {cm_in + preset/2} {tswitch} {cm_in + preset/2} {tswitch + 1n} {cm_in + delta/2})
vinn inn_src 0 pwl(0 {cm_in - preset/2} {tswitch} {cm_in - preset/2} {tswitch + 1n} {cm_in - delta/2})
xrp inp_src inp 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrn inn_src inn 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* clock through a kit buffer, bs into a kit buffer as the controller's input
vclk clk_src 0 pwl(0 0 {tfirst} 0 {tfirst + 1n} {vdd} {tswitch - 20n} {vdd} {tswitch - 19n} 0
+ {tsecond} 0 {tsecond + 1n} {vdd})
xdrv_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xcmp vdd 0 inp inn clk bs saat_cmp
xload bs 0 0 vdd vdd bs_read sky130_fd_sc_hd__buf_2

.control
save v(bs)

* The latch regenerates in about a nanosecond, and a coarser step gave wrong decisions on
* sub-millivolt inputs. Each run opens a new plot, so the search keeps its state in the const plot, made here.
let tstop = tread + 1n
let low = 0
let high = 0
let k = 0
let middle = 0
let set = 0
let turn = 0
let resolve_uv = 0
let decade = 0
let above = 0
let below = 0
let up = 0

* offset: the input where the decision turns, by bisection between -20 and +20 mV
let const.low = -0.02
let const.high = 0.02
let const.k = 0
while const.k < 12
  let const.middle = (const.low + const.high)/2
  let const.set = 0.01
  if const.middle > 0
    let const.set = -0.01
  end
  alterparam delta=$&const.middle
  alterparam preset=$&const.set
  reset
  tran 20p $&const.tstop 0 100p
  meas tran bs_read find v(bs) at=$&const.tread
  if bs_read > 0.5*vdd
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.k = const.k + 1
end
let const.turn = (const.low + const.high)/2

* resolution: the smallest step in decades beside the offset that gives a full level both ways
let const.resolve_uv = 1e5
let const.decade = 1e-2
while const.decade > 5e-5
  let const.above = const.turn + const.decade
  alterparam delta=$&const.above
  alterparam preset=-0.01
  reset
  tran 20p $&const.tstop 0 100p
  meas tran bs_up find v(bs) at=$&const.tread
  let const.up = bs_up
  let const.below = const.turn - const.decade
  alterparam delta=$&const.below
  alterparam preset=0.01
  reset
  tran 20p $&const.tstop 0 100p
  meas tran bs_down find v(bs) at=$&const.tread
  if const.up > 0.9*vdd
    if bs_down < 0.1*vdd
      let const.resolve_uv = 1e6*const.decade
    end
  end
  let const.decade = const.decade/10
end
setplot const
let offset_mv = 1000*turn
print offset_mv resolve_uv
rusage time
.endc
.end
