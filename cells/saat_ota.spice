* saat_ota: folded-cascode OTA with switched-capacitor CMFB
.subckt saat_ota vdd vss inp inn outp outn ib cm_a cm_b vcm

* mirror from ib, 25 nA units
xmpb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 nA unit, gm/ID 15, L=8 for output resistance
xmpb2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, four make the ib diode
xmpb3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, four make the ib diode
xmpb4 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, four make the ib diode
xmpr nr ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, feeds the sink replica
xmpk nk ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, feeds the n cascode bias
xmnr nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit as a diode, sets the CMFB refresh level
xmnq nq nr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit, feeds the p cascode bias
xmnk nk nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; regular threshold over the lvt cascode leaves 0.24 V on the sinks
xmpq nq nq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 190 times the density of xmpc, 0.2 V on the top sources

* Tail and input pair. The pair's well is tied to vdd rather than to tail. With the inputs at
* ground the body effect raises its vsg by about 0.25 V, which keeps the pair saturated above
* the folding nodes at the fast corner.
xmpt1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, ten make the 250 nA tail
xmpt2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt7 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt8 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt9 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmpt10 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail unit
xmp1a fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; gm/ID 17, L=4 for gain, one of four fingers
xmp1b fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger
xmp1c fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger
xmp1d fn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger
xmp2a fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; matches xmp1a
xmp2b fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger
xmp2c fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger
xmp2d fp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.55 l=4 ad=0.7395 as=0.7395 pd=5.68 ps=5.68 ; finger

* sinks, driven by the CMFB
xmns1_1 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit, ten make 250 nA
xmns1_2 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_3 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_4 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_5 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_6 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_7 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_8 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_9 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns1_10 fp vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_1 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_2 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_3 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_4 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_5 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_6 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_7 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_8 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_9 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit
xmns2_10 fn vctl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sink unit

* cascodes and top sources
xmnc1 outp nk fp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm/ID 22, 25 um2 of gate on the folding node, not 64, for the margin in hold
xmnc2 outn nk fn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xmnc1
xmpc1 outp nq sp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; deep weak inversion, the lower vsg leaves the top sources more headroom at slow
xmpc2 outn nq sn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmpc1
xmps1_1 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, five make 125 nA
xmps1_2 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps1_3 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps1_4 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps1_5 sp ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps2_1 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps2_2 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps2_3 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps2_4 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit
xmps2_5 sn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source unit

* clock complements
xmia cm_ab cm_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmib cm_ab cm_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmic cm_bb cm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmid cm_bb cm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter

* refresh switches
xmsa1 rpo cm_a vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with xmsa2 passes 0.93 V at a 1.62 V supply
xmsa2 rpo cm_ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; p side of the gate
xmsa3 rpc cm_a nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes about 0.57 V, n side alone
xmsb1 rpo cm_b outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa1
xmsb2 rpo cm_bb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa2
xmsb3 rpc cm_b vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.5 for low leakage onto vctl
xmsa4 rno cm_a vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa1
xmsa5 rno cm_ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa2
xmsa6 rnc cm_a nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa3
xmsb4 rno cm_b outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa1
xmsb5 rno cm_bb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsa2
xmsb6 rnc cm_b vctl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmsb3

* Sensing and refresh capacitors, top plate first. vctl has no DC path, so an operating point
* leaves it near ground and both outputs at vdd, and four to six refreshes pass before the loop
* takes over.
xccp vctl outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF, top plate on vctl, bottom plate on the output
xccn vctl outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; matches xccp
xcrp rpc rpo sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; 25 fF, half of xccp, bottom plate on rpo, driven by vcm or outp
xcrn rnc rno sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; matches xcrp, bottom plate on rno
.ends saat_ota
