* loop64: whole modulator with the controller, start-up wait and 64 normal cycles
.include header.spice
.include cells.spice
.include cells/saat_int1.spice
.include cells/saat_int2.spice
.include cells/saat_core.spice
.include cells/saat_analog.spice

* Junction gmin would add picoamperes to the emitter nodes, as in the front-end benches. KLU takes
* 16 % less time than Sparse on this transient-only deck, with the same time steps and x1 within
* 9 uV over 12 cycles at tt (KLU is kept out of decks with .noise, which it breaks).
.option gmin=1e-15 klu

.param tclk = {1/32768}
.param thalf = {tclk/2}
.param treset = {4*tclk}
.param cycles = 72
.param tstop = {treset + 6*thalf + 37*cycles*thalf}
.csparam tstop = {tstop}

vdd vdd 0 {vdd}

* 32.768 kHz clock, and the power-on reset through a kit buffer
vclk clk_src 0 pulse(0 {vdd} {thalf} 2n 2n {thalf - 2n} {tclk})
vrst rst_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
.model ctrl_logic d_cosim simulation="./saat_ctrl_cosim.so"
.include benches/ctrl_cosim.inc

xana vdd 0 pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm bcm bcm bcm tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh
+ reset reset smp2 int2 cmpclk cm_a cm_b bs saat_analog

.control
* d_cosim is an XSPICE device, for which ngspice cuts trtol to 1 unless xtrtol says otherwise. At
* tt, trtol 1 read mu_err -0.000580 (1523 CPU-s in a sign-off run), 2 read -0.000597 (1106 CPU-s
* under a lighter load) and 7 read -0.000842 (913 CPU-s), so the run takes 2. At fast, 2 moved
* mu_err from -0.000877 to -0.000977 (sign-off runs of feff68b and 62aaeea).
set xtrtol=2
save v(xana.x1p) v(xana.x1n) v(xana.x2p) v(xana.x2n) v(bs) v(reset) v(tsh) v(mode) v(run)
tran 50n $&tstop 0 1u
wrdata loop64_waves.txt v(xana.x1p) v(xana.x1n) v(xana.x2p) v(xana.x2n) v(bs) v(reset) v(tsh) v(mode) v(run)
.endc
.end
