* model_cmp: the comparator's offset for the model, by a short bisection
.include header.spice
.include cells.spice

* The run's reltol of 1e-4 lets a decision within about 1 mV of the turning point go either way,
* whatever the step limit: at fast, seed 1, 70 C a 0.1 ns limit decided -5 mV wrongly, 0.5 mV from
* the turning point, where 1 ns, 30 ps and 10 ps did not. At reltol 1e-5 with a 5 ns limit all 17
* searches at tt, slow and fast, 0 and 70 C matched reltol 1e-6 with a 0.1 ns limit, and each
* decision takes a fifth of the time.
.option reltol=1e-5

vdd vdd 0 {vdd}
.csparam supply = {vdd}

* The x2 nodes drive the comparator through about 10 kohm with 100 fF on each side. Each run
* clocks it twice: the first decision, on an input 10 mV the other way, sets bs opposite to the
* expected answer, and bs is read 100 ns after the second clock edge. The controller reads bs two
* half-periods later, and the SR latch holds it until then. The inputs are steered by the gains of
* controlled sources, which the search alters without parsing the deck again.
.param tfirst = 10n
.param tswitch = 50n
.param tsecond = 150n
.csparam tread = {tsecond + 100n}
vcmid cmp_mid 0 0.7
vpreset preset_on 0 pwl(0 1 {tswitch} 1 {tswitch + 1n} 0)
vfinal final_on 0 pwl(0 0 {tswitch} 0 {tswitch + 1n} 1)
epre_p inp_a cmp_mid preset_on 0 -0.005
efin_p inp_src inp_a final_on 0 0.0005
epre_n inn_a cmp_mid preset_on 0 0.005
efin_n inn_src inn_a final_on 0 -0.0005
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

* Seven steps between -40 and +40 mV leave 0.6 mV. The offset moves the mean reading little, but
* the trim search and the calibration each turn on single decisions. At fast, seed 2, 0 C an error
* of 1.1 mV moved the trim word by one step, and at fast, seed 1 the 55 % duty calibration residue
* stepped by 0.06 C between -6.25 and -5.5 mV.
let tstop = const.tread + 1n
let low = -0.04
let high = 0.04
let k = 0
let middle = 0
let set = 0
while const.k < 7
  let const.middle = (const.low + const.high)/2
  let const.set = 0.01
  if const.middle > 0
    let const.set = -0.01
  end
  let half_set = const.set/2
  let half_middle = const.middle/2
  alter epre_p gain=$&half_set
  alter efin_p gain=$&half_middle
  let half_set = -half_set
  let half_middle = -half_middle
  alter epre_n gain=$&half_set
  alter efin_n gain=$&half_middle
  tran 20p $&const.tstop 0 5n
  meas tran bs_read find v(bs) at=$&const.tread
  if bs_read > 0.5*const.supply
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.k = const.k + 1
end
setplot const
let offset_v = (low + high)/2
print offset_v
rusage time
.endc
.end
