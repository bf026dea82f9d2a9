* saat_sc1: first integrator capacitors and reset
.subckt saat_sc1 vdd vss sum1p sum1n x1p x1n rst1

* integrating capacitors, bottom plates on the OTA outputs
xci1 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; one Cs unit of 490 fF, two make Cint1
xci2 sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; second unit
xci3 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; matches xci1
xci4 sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; matches xci2

* Reset. The summing nodes go to ground and the outputs are shorted, so each Cint1 is left holding
* vcm with x1 at zero. The CMFB keeps the output common mode at vcm throughout.
xmr1 sum1p rst1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thick oxide and L=8, 0.7 fA per mV at fast, 70 C, 250 kohm at slow
xmr2 sum1n rst1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xmr1
xmr3 x1p rst1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; low threshold passes vcm at 1.62 V, leakage on x1 is harmless
.ends saat_sc1
