* saat_bias: constant-gm bias, start-up and class-AB vcm buffer
.subckt saat_bias vdd vss ib_ota1 ib_ota2 ib_vb vcm

* core mirror
xmpa ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.25 l=4 ad=0.942 as=0.942 pd=7.08 ps=7.08 ; 30 nA at gm/ID 17.5, L=4 for output resistance
xmpb pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.25 l=4 ad=0.942 as=0.942 pd=7.08 ps=7.08 ; matches mpa

* core pair, 1 to 8
xmna ng ng vss vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; 30 nA at gm/ID 23, weak inversion
xmnb1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; one of eight copies of mna
xmnb2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb4 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb5 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb6 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb7 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna
xmnb8 pg ng rs vss sky130_fd_pr__nfet_01v8 w=3.07 l=4 ad=0.89 as=0.89 pd=6.72 ps=6.72 ; copy of mna

* core resistor
xr1 rs r1 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 12 segments, 2.4 MOhm for 30 nA
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment
xr12 r11 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 ; segment

* start-up
xmpu su vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off-state leakage holds su high
xcu vdd su sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; su follows a supply ramp
xmnm su ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 nA pulls su low once running
xmns pg su ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; injects from pg into ng while su is high

* outputs
xmo1 ib_ota1 ng vss vss sky130_fd_pr__nfet_01v8 w=8.45 l=4 ad=2.45 as=2.45 pd=17.48 ps=17.48 ; 110 nA, 2.75 x mna: at 2.5 x the first integrator settled to 25.1 uV at slow
xmo2 ib_ota2 ng vss vss sky130_fd_pr__nfet_01v8 w=3.45 l=4 ad=1.0 as=1.0 pd=7.48 ps=7.48 ; 45 nA keeps the second OTA within 0.3 uA, scaled from mna as mo1 is
xmvb ib_vb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.08 l=4 ad=0.313 as=0.313 pd=2.74 ps=2.74 ; 10 nA, 1/3 of mpb

* vcm reference
xmps va pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.25 l=4 ad=0.942 as=0.942 pd=7.08 ps=7.08 ; 30 nA into the reference
xmn1 va va vr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; level shift, matched by mn2
xmz1 vr vr z1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; six in series, 20 nA near the zero-tempco point
xmz2 z1 vr z2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; series element
xmz3 z2 vr z3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; series element
xmz4 z3 vr z4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; series element
xmz5 z4 vr z5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; series element
xmz6 z5 vr vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; series element
xmp1 vb vb vr vr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; level shift, matched by mp2
xmnk vb ng vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=4 ad=0.296 as=0.296 pd=2.62 ps=2.62 ; 10 nA through mp1

* vcm buffer
xca va vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; ten times the gate capacitance of mn2, holds va during pulses
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; holds vb likewise
xmn2 vdd va vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 6 x mn1, about 130 nA quiescent
xmp2 vss vb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.6 ps=36.6 ; 18 x mp1, short for little gate charge
.ends saat_bias
