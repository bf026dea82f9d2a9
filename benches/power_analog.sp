* power: every analog block with the controller in d_cosim, supply current over two cycles
.include header.spice
.include cells.spice
.include cells/saat_int1.spice
.include cells/saat_int2.spice
.include cells/saat_core.spice
.include cells/saat_analog.spice
.option gmin=1e-15

.param tclk = {1/32768}
.param thalf = {tclk/2}
.param treset = {4*tclk}
.param tcycle = {37*thalf}
* one cycle to settle, two measured
.param tfrom = {treset + 2*thalf + tcycle}
.param tstop = {tfrom + 2*tcycle}
.csparam tfrom = {tfrom}
.csparam tstop = {tstop}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {thalf} 2n 2n {thalf - 2n} {tclk})
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
.model ctrl_logic d_cosim simulation="./saat_ctrl_cosim.so"
.include benches/ctrl_cosim.inc

xana vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm bcm bcm bcm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh
+ reset reset smp2 int2 cmpclk cm_a cm_b bs saat_analog

.control
save i(vdd)
tran 50n $&tstop 0 1u
meas tran analog_avg_a avg i(vdd) from=$&tfrom to=$&tstop
let analog_uw = -1e6*analog_avg_a*supply
print analog_uw
.endc
.end
