Transfer kicks in the drawn front-end
=====================================

The first drawn front-end put one met1 track a net in each routing channel, shared greedily by
nets that did not overlap. On the extracted netlist fe_slope still met its slope row, but the
emptied unit's charge error z_transfer_mv read +52 mV at tt (-0.9 mV on the schematic) and a
junction outside its window was forward-biased by 71 mV (off_veb_max_mv) at the transfer edge.

The extracted capacitances showed why. bus_n ran beside tsh for most of the array (13 fF), while
bus_p had no such neighbour, so every rising tsh put about 23 fC on sum1n alone. The short's
centre ran beside short_on (20 fF) and bcm_any (18 fF), so closing the short lifted the centre
to almost 1 V and dumped that charge into the four top plates. VB and vcm ran beside short_on
(15 fF each), and each emitter coupled 3.6 fF to short_on, which the emptied unit does not see
while its empty switch still holds it.

The sensitive nets now have fixed tracks between vss or vdd tracks: both buses, both summing
nodes, the short's centre, VB and vcm across the array, and each unit's emitter and base. The
units are one cell, so each sees the same neighbours, and the sum1p and sum1n sides of the
transfer column are drawn as mirror images. The short's charge dummy moved to the lower row as
eight fingers, so the centre stays in one channel. With `signoff run signoff/saat_fe.toml` on the
extracted layout:

==========================  =================  ==================  ================
step                        off_veb_max_mv     z_transfer_mv       slope error %
                            (tt, slow, fast)   (tt, slow, fast)    (tt, slow, fast)
==========================  =================  ==================  ================
greedy tracks               71.5, 103, 49.5    52.4, 39.5, 74.8    -0.21, -0.59, -0.06
buses between vss tracks    52.7, 55.5, 42.2   -4.5, -4.5, -5.6    -0.28, -0.51, -0.15
centre and VB shielded      22.8, 32.6, 10.1   -2.3, -2.4, -2.9    -0.27, -0.50, -0.15
emitters and vcm shielded   0.041, 0.043,      -1.45, -1.59,       -0.27, -0.51, -0.15
                            0.026              -1.88
summing nodes shielded,     0.020, 0.044,      -0.93, -1.14,       -0.31, -0.50, -0.15
p and n sides mirrored      0.026              -1.28
==========================  =================  ==================  ================

The second row includes the base shield of the note on base coupling. z_transfer_mv also reads a
charge that does not depend on the held level, which the start-up calibration removes, and it
reads such a charge about three times over, so an asymmetry of 0.1 fF between the two summing
paths moved it by a millivolt. The last row is within 0.3 mV of the schematic without wire loads
(-0.90 mV at tt, -0.93 mV at slow, -0.97 mV at fast).
