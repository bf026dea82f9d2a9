* saat_fe: four capacitively-biased PNP units with their switches and the VB generator
.subckt saat_fe vdd vss pre0 pre1 pre2 pre3 emp0 emp1 emp2 emp3 bhi0 bhi1 bhi2 bhi3
+ blo0 blo1 blo2 blo3 bcm0 bcm1 bcm2 bcm3 tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tsh ib_vb vcm sum1p sum1n

* unit 0
xcs0 e0 bot0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 490 fF at 2 fF/um2 with the kit's 0.15 um edge growth
xq0 vss well0 e0 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; smaller PNP, least slope error from beta
ce0 e0 vss 3f ; top-plate and emitter wiring
cbot0 bot0 vss 8f ; MIM bottom plate to substrate
cwell0 well0 vss 2f ; well contact wiring

* precharge to vdd
xmpre0 e0 pre_n0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thick oxide, L=1 keeps leakage near 30 fA, 100 kohm at slow
xmpreinvp0 pre_n0 pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one gate
xmpreinvn0 pre_n0 pre0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* empty to ground, middle held at vcm or, in state Z, at ground
* The latch holds an emptied unit at ground until the top plates are shorted. The switch's
* channel charge then lands on all four top plates at once and cancels between sum1p and sum1n.
xmemp0 e0 zstate0 empty_mid0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; thick oxide, least junction leakage on the emitter
xmemplow0 empty_mid0 zstate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 10 kohm
xmemphold0 empty_mid0 zstate0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum LVT, holds picoamperes and stays off while the latch is undecided

* state Z latch, set by emp, cleared by pre or the top-plate short
xmzpa0 zstate_a0 pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzpe0 zstate_e0 short_on zstate_a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzpb0 zstate0 zstate_n0 zstate_e0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzna0 zstate0 pre0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzne0 zstate0 short_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmznb0 zstate0 zstate_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzpc0 zstate_b0 emp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmzpd0 zstate_n0 zstate0 zstate_b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmznc0 zstate_n0 emp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmznd0 zstate_n0 zstate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* top-plate short, middle held at the empty switch's middle
xmshort0 e0 short_on short_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 50 kohm at slow near 0.65 V
xmshortc0 short_mid0 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the emitter side
xmshorthold0 short_mid0 short_on_n empty_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds picoamperes

* base to vdd, ground or VB
xmhigh0 well0 high_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, charges 10 fF
xmlow0 well0 blo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, base current is below 1 uA after 1 us
xmvb0 well0 vb_on0 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=0.5 trims the leakage out of VB
xmhighinvp0 high_n0 bhi0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmhighinvn0 high_n0 bhi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmvbpa0 vb_a0 bhi0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=2 slows the turn-on, so a skew between bhi and blo never reaches VB
xmvbpb0 vb_on0 blo0 vb_a0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmvbna0 vb_on0 bhi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast turn-off
xmvbnb0 vb_on0 blo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast turn-off

* bottom plate to ground
xmbcm0 bot0 bcm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 3 kohm at slow puts the bottom plate back at ground within nanoseconds

* bottom plate to sum1p or sum1n, stacked with the middle held at ground
* A window start drags the bottom plate about 0.5 V below ground for a nanosecond at fast and
* turns on the bottom-side device. The middle is grounded whenever bcm is high, so that charge
* comes from ground and never from sum1p or sum1n.
xmtp0 sum1p tp0 tp_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, both sides sit near 0 V and L=0.15 leaks least of the thin devices
xmtpbot0 tp_mid0 tp0 bot0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series still settle in nanoseconds
xmtphold0 tp_mid0 bcm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, a few kohm keeps the middle within a millivolt of ground during a dip
xmtn0 sum1n tn0 tn_mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the sum1p side
xmtnbot0 tn_mid0 tn0 bot0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the sum1p side
xmtnhold0 tn_mid0 bcm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the sum1p side

* unit 1
xcs1 e1 bot1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq1 vss well1 e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0
ce1 e1 vss 3f ; as unit 0
cbot1 bot1 vss 8f ; as unit 0
cwell1 well1 vss 2f ; as unit 0

* precharge to vdd
xmpre1 e1 pre_n1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvp1 pre_n1 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvn1 pre_n1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp1 e1 zstate1 empty_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow1 empty_mid1 zstate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold1 empty_mid1 zstate1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xmzpa1 zstate_a1 pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpe1 zstate_e1 short_on zstate_a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpb1 zstate1 zstate_n1 zstate_e1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzna1 zstate1 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzne1 zstate1 short_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznb1 zstate1 zstate_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpc1 zstate_b1 emp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpd1 zstate_n1 zstate1 zstate_b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznc1 zstate_n1 emp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznd1 zstate_n1 zstate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort1 e1 short_on short_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc1 short_mid1 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold1 short_mid1 short_on_n empty_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh1 well1 high_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow1 well1 blo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb1 well1 vb_on1 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvp1 high_n1 bhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvn1 high_n1 bhi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpa1 vb_a1 bhi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb1 vb_on1 blo1 vb_a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna1 vb_on1 bhi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb1 vb_on1 blo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm1 bot1 bcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to sum1p or sum1n, stacked with the middle held at ground
xmtp1 sum1p tp1 tp_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtpbot1 tp_mid1 tp1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtphold1 tp_mid1 bcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn1 sum1n tn1 tn_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnbot1 tn_mid1 tn1 bot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnhold1 tn_mid1 bcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* unit 2
xcs2 e2 bot2 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq2 vss well2 e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0
ce2 e2 vss 3f ; as unit 0
cbot2 bot2 vss 8f ; as unit 0
cwell2 well2 vss 2f ; as unit 0

* precharge to vdd
xmpre2 e2 pre_n2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvp2 pre_n2 pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvn2 pre_n2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp2 e2 zstate2 empty_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow2 empty_mid2 zstate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold2 empty_mid2 zstate2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xmzpa2 zstate_a2 pre2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpe2 zstate_e2 short_on zstate_a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpb2 zstate2 zstate_n2 zstate_e2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzna2 zstate2 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzne2 zstate2 short_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznb2 zstate2 zstate_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpc2 zstate_b2 emp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpd2 zstate_n2 zstate2 zstate_b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznc2 zstate_n2 emp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznd2 zstate_n2 zstate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort2 e2 short_on short_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc2 short_mid2 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold2 short_mid2 short_on_n empty_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh2 well2 high_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow2 well2 blo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb2 well2 vb_on2 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvp2 high_n2 bhi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvn2 high_n2 bhi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpa2 vb_a2 bhi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb2 vb_on2 blo2 vb_a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna2 vb_on2 bhi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb2 vb_on2 blo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm2 bot2 bcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to sum1p or sum1n, stacked with the middle held at ground
xmtp2 sum1p tp2 tp_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtpbot2 tp_mid2 tp2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtphold2 tp_mid2 bcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn2 sum1n tn2 tn_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnbot2 tn_mid2 tn2 bot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnhold2 tn_mid2 bcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* unit 3
xcs3 e3 bot3 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; as unit 0
xq3 vss well3 e3 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; as unit 0
ce3 e3 vss 3f ; as unit 0
cbot3 bot3 vss 8f ; as unit 0
cwell3 well3 vss 2f ; as unit 0

* precharge to vdd
xmpre3 e3 pre_n3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvp3 pre_n3 pre3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmpreinvn3 pre_n3 pre3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* empty to ground, middle held at vcm or, in state Z, at ground
xmemp3 e3 zstate3 empty_mid3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemplow3 empty_mid3 zstate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmemphold3 empty_mid3 zstate3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* state Z latch, set by emp, cleared by pre or the top-plate short
xmzpa3 zstate_a3 pre3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpe3 zstate_e3 short_on zstate_a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpb3 zstate3 zstate_n3 zstate_e3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzna3 zstate3 pre3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzne3 zstate3 short_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznb3 zstate3 zstate_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpc3 zstate_b3 emp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmzpd3 zstate_n3 zstate3 zstate_b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznc3 zstate_n3 emp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmznd3 zstate_n3 zstate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* top-plate short, middle held at the empty switch's middle
xmshort3 e3 short_on short_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshortc3 short_mid3 short_on short_center vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmshorthold3 short_mid3 short_on_n empty_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* base to vdd, ground or VB
xmhigh3 well3 high_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmlow3 well3 blo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvb3 well3 vb_on3 ib_vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvp3 high_n3 bhi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmhighinvn3 high_n3 bhi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpa3 vb_a3 bhi3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbpb3 vb_on3 blo3 vb_a3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbna3 vb_on3 bhi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmvbnb3 vb_on3 blo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to ground
xmbcm3 bot3 bcm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* bottom plate to sum1p or sum1n, stacked with the middle held at ground
xmtp3 sum1p tp3 tp_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtpbot3 tp_mid3 tp3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtphold3 tp_mid3 bcm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtn3 sum1n tn3 tn_mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnbot3 tn_mid3 tn3 bot3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0
xmtnhold3 tn_mid3 bcm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as unit 0

* VB generator
xqvb vss vss ib_vb sky130_fd_pr__pnp_05v5_W0p68L0p68 ; same device as the units, so VB tracks their VBE
xcvb ib_vb vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF keeps the dip below 15 mV when four wells step to VB
cvb ib_vb vss 5f ; wiring to the four wells

* top-plate short centre
xmcenter short_center short_on_n vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds picoamperes
ccenter short_center vss 3f ; wiring between the four units

* tsh late, so the short opens after tp and tn
xmdly1p tsh_late_n tsh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=4 delays tsh behind tp and tn
xmdly1n tsh_late_n tsh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmdly2p tsh_late tsh_late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above
xmdly2n tsh_late tsh_late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as above

* every bcm open
xmoffp1 bcm_a bcm0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, four-input NOR of bcm
xmoffp2 bcm_b bcm1 bcm_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffp3 bcm_c bcm2 bcm_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffp4 bcm_off bcm3 bcm_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffn0 bcm_off bcm0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffn1 bcm_off bcm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffn2 bcm_off bcm2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmoffn3 bcm_off bcm3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* short enable
xmenablep1 short_on_n tsh_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmenablep2 short_on_n bcm_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmenablen1 short_on_n tsh_late enable_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmenablen2 enable_mid bcm_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmshinvp short_on short_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives eight gates
xmshinvn short_on short_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* short charge dummy
* Closing the short pulls channel charge out of the top plates, and with the bottom plates on
* sum1p and sum1n it lifted their common mode by up to 2.7 mV a transfer. The dummy on the centre
* gives the same charge back just after the short closes, so we invert short_on once more.
xmdummyinvp short_on_late_n short_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmdummyinvn short_on_late_n short_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmdummy short_center short_on_late_n short_center vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; channel area and gate edge of the eight short devices
.ends saat_fe
