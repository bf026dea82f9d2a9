* saat_fe: four capacitively-biased PNP units with their switches and the VB generator
.subckt saat_fe vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm sum1p sum1n

* unit 0
xcs0 e0 bot0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 490 fF at 2 fF/um2 with the kit's 0.15 um edge growth
xq0 vss well0 e0 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; smaller PNP, least slope error from beta

* precharge to vdd
xmpre0 e0 pre_n0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thick oxide, L=1 keeps leakage near 30 fA, 100 kohm at slow
xpreinv0 pre0 vss vss vdd vdd pre_n0 sky130_fd_sc_hd__inv_1 ; smallest kit inverter, drives one gate

* empty to ground, middle held at vcm or, in state Z, at ground
* The latch holds an emptied unit at ground until the top plates are shorted. The switch's
* channel charge then lands on all four top plates at once and cancels between sum1p and sum1n.
xmemp0 e0 zstate0 empty_mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thick oxide, least junction leakage on the emitter
xmemplow0 empty_mid0 zstate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 10 kohm
xmemphold0 empty_mid0 zstate0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum LVT, holds picoamperes and stays off while the latch is undecided

* state Z latch, set by emp, cleared by pre or the top-plate short
xzclear0 pre0 short_on zstate_n0 vss vss vdd vdd zstate0 sky130_fd_sc_hd__nor3_1 ; smallest kit gates
xzset0 emp0 zstate0 vss vss vdd vdd zstate_n0 sky130_fd_sc_hd__nor2_1 ; smallest kit gates

* top-plate short, middle held at the empty switch's middle
xmshort0 e0 short_on short_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 50 kohm at slow near 0.65 V
xmshortc0 short_mid0 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the emitter side
xmshorthold0 short_mid0 short_on_n empty_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds picoamperes

* base to vdd, ground or VB
xmhigh0 well0 high_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, charges 10 fF
xmlow0 well0 blo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, base current is below 1 uA after 1 us
xmvb0 well0 vb_on0 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.5 trims the leakage out of VB
xhighinv0 bhi0 vss vss vdd vdd high_n0 sky130_fd_sc_hd__inv_1 ; smallest kit inverter, drives one gate
xmvbpa0 vb_a0 bhi0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=2 slows the turn-on, so a skew between bhi and blo never reaches VB
xmvbpb0 vb_on0 blo0 vb_a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmvbna0 vb_on0 bhi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast turn-off
xmvbnb0 vb_on0 blo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast turn-off

* bottom plate to ground
xmbcm0 bot0 bcm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 3 kohm at slow puts the bottom plate back at ground within nanoseconds

* bottom plate to the transfer bus of sum1p or sum1n
xmtp0 bus_p tp0 bot0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in nanoseconds
xmtn0 bus_n tn0 bot0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the sum1p side

* unit 1
xcs1 e1 bot1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq1 vss well1 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0

* precharge to vdd
xmpre1 e1 pre_n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xpreinv1 pre1 vss vss vdd vdd pre_n1 sky130_fd_sc_hd__inv_1 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp1 e1 zstate1 empty_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow1 empty_mid1 zstate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold1 empty_mid1 zstate1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xzclear1 pre1 short_on zstate_n1 vss vss vdd vdd zstate1 sky130_fd_sc_hd__nor3_1 ; as unit 0
xzset1 emp1 zstate1 vss vss vdd vdd zstate_n1 sky130_fd_sc_hd__nor2_1 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort1 e1 short_on short_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc1 short_mid1 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold1 short_mid1 short_on_n empty_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh1 well1 high_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow1 well1 blo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb1 well1 vb_on1 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xhighinv1 bhi1 vss vss vdd vdd high_n1 sky130_fd_sc_hd__inv_1 ; as unit 0
xmvbpa1 vb_a1 bhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb1 vb_on1 blo1 vb_a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna1 vb_on1 bhi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb1 vb_on1 blo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm1 bot1 bcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to the transfer bus of sum1p or sum1n
xmtp1 bus_p tp1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn1 bus_n tn1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* unit 2
xcs2 e2 bot2 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq2 vss well2 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0

* precharge to vdd
xmpre2 e2 pre_n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xpreinv2 pre2 vss vss vdd vdd pre_n2 sky130_fd_sc_hd__inv_1 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp2 e2 zstate2 empty_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow2 empty_mid2 zstate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold2 empty_mid2 zstate2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xzclear2 pre2 short_on zstate_n2 vss vss vdd vdd zstate2 sky130_fd_sc_hd__nor3_1 ; as unit 0
xzset2 emp2 zstate2 vss vss vdd vdd zstate_n2 sky130_fd_sc_hd__nor2_1 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort2 e2 short_on short_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc2 short_mid2 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold2 short_mid2 short_on_n empty_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh2 well2 high_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow2 well2 blo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb2 well2 vb_on2 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xhighinv2 bhi2 vss vss vdd vdd high_n2 sky130_fd_sc_hd__inv_1 ; as unit 0
xmvbpa2 vb_a2 bhi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb2 vb_on2 blo2 vb_a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna2 vb_on2 bhi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb2 vb_on2 blo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm2 bot2 bcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to the transfer bus of sum1p or sum1n
xmtp2 bus_p tp2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn2 bus_n tn2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* unit 3
xcs3 e3 bot3 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq3 vss well3 e3 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0

* precharge to vdd
xmpre3 e3 pre_n3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xpreinv3 pre3 vss vss vdd vdd pre_n3 sky130_fd_sc_hd__inv_1 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp3 e3 zstate3 empty_mid3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow3 empty_mid3 zstate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold3 empty_mid3 zstate3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xzclear3 pre3 short_on zstate_n3 vss vss vdd vdd zstate3 sky130_fd_sc_hd__nor3_1 ; as unit 0
xzset3 emp3 zstate3 vss vss vdd vdd zstate_n3 sky130_fd_sc_hd__nor2_1 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort3 e3 short_on short_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc3 short_mid3 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold3 short_mid3 short_on_n empty_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh3 well3 high_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow3 well3 blo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb3 well3 vb_on3 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xhighinv3 bhi3 vss vss vdd vdd high_n3 sky130_fd_sc_hd__inv_1 ; as unit 0
xmvbpa3 vb_a3 bhi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb3 vb_on3 blo3 vb_a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna3 vb_on3 bhi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb3 vb_on3 blo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm3 bot3 bcm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to the transfer bus of sum1p or sum1n
xmtp3 bus_p tp3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn3 bus_n tn3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* Transfer buses onto sum1p and sum1n. Each summing node sees one switch, and its leakage follows
* the node's voltage, so the switch is thick oxide and long. Both buses carry two units every cycle
* in both modes, so the switch's charge at turn-off is the same in every cycle.
xmsump sum1p tsh bus_p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.7 fA per mV at fast, 70 C, 250 kohm at slow
xmsumn sum1n tsh bus_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xmsump

* A window start drags a bottom plate about 0.5 V below ground for a nanosecond at fast and turns
* on its off transfer switches. The buses are grounded whenever bcm is high, so that charge comes
* from ground and never from sum1p or sum1n.
xmbusp bus_p bcm_any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, a few kohm keeps the bus within a millivolt of ground during a dip
xmbusn bus_n bcm_any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches xmbusp
xanyinv bcm_off vss vss vdd vdd bcm_any sky130_fd_sc_hd__inv_1 ; smallest kit inverter, drives two minimum gates

* VB generator
xqvb vss vss ib_vb sky130_fd_pr__pnp_05v5_W0p68L0p68 ; same device as the units, so VB tracks their VBE
xcvb0 ib_vb vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74 ; four units make 2 pF, which keeps the dip below 15 mV when four wells step to VB
xcvb1 ib_vb vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74 ; as xcvb0
xcvb2 ib_vb vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74 ; as xcvb0
xcvb3 ib_vb vss sky130_fd_pr__cap_mim_m3_1 w=15.74 l=15.74 ; as xcvb0

* top-plate short centre
xmcenter short_center short_on_n vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds picoamperes

* tsh late, so the short opens after tp and tn
xmdly1p tsh_late_n tsh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=4 delays tsh behind tp and tn
xmdly1n tsh_late_n tsh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmdly2p tsh_late tsh_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmdly2n tsh_late tsh_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above

* every bcm open
xoff bcm0 bcm1 bcm2 bcm3 vss vss vdd vdd bcm_off sky130_fd_sc_hd__nor4_1 ; smallest kit gate

* short enable
xenable tsh_late bcm_off vss vss vdd vdd short_on_n sky130_fd_sc_hd__nand2_1 ; smallest kit gate
xshortinv short_on_n vss vss vdd vdd short_on sky130_fd_sc_hd__inv_1 ; its 1 um pfet drives the eight short gates and four latch inputs

* short charge dummy
* Closing the short pulls channel charge out of the top plates, and with the bottom plates on
* sum1p and sum1n it lifted their common mode by up to 2.7 mV a transfer. The dummy on the centre
* gives the same charge back just after the short closes, so we invert short_on once more.
xdummyinv short_on vss vss vdd vdd short_on_late_n sky130_fd_sc_hd__inv_1 ; smallest kit inverter
xmdummy short_center short_on_late_n short_center vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; channel area and gate edge of the eight short devices
.ends saat_fe
