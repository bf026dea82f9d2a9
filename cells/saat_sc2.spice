* saat_sc2: second integrator capacitors and switches
.subckt saat_sc2 vdd vss vcm x1p x1n sum2p sum2n x2p x2n smp2 int2 rst2

* sampling, integrating and feed-forward capacitors, bottom plates on the driven side
xcs1 sbp sap sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; Cs2, 100 fF, bottom plate on the x1 side
xcs2 sbn san sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matches xcs1
xci1 sum2p x2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; one of two Cs2 units in Cint2
xci2 sum2p x2n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; second unit
xci3 sum2n x2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matches xci1
xci4 sum2n x2p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matches xci2
xcf1 sum2p x1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; one of two units in Cff
xcf2 sum2p x1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; second unit
xcf3 sum2n x1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matches xcf1
xcf4 sum2n x1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; matches xcf2

* clock complements
xmia smp2b smp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmib smp2b smp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter

* sample x1 against vcm
xms1 sap smp2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; x1 reaches 0.93 V, so a low-threshold gate
xms2 sap smp2b x1n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; p side of the gate
xms3 sbp smp2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; near vcm, n side alone
xms4 san smp2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xms1
xms5 san smp2b x1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xms2
xms6 sbn smp2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xms3

* dump into sum2
xmi1 sap int2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one end always at vcm
xmi2 sbp int2 sum2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regular threshold for low leakage on sum2p
xmi3 san int2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi1
xmi4 sbn int2 sum2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmi2

* reset
xmr1 x2n rst2 sum2p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regular threshold for low leakage on sum2p
xmr2 x2p rst2 sum2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xmr1
.ends saat_sc2
