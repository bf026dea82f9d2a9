Front-end samples disturbed by vcm
==================================

With vcm and VB's current from the transistor-level bias block, fe_slope reads a slope error of
-41 % at typical, +2.4 % at slow and -131 % at fast, and fe_pss reads a shift of 43 C at typical.
The same decks with vcm taken from a stiff 0.72 V source read -0.58 %, -0.89 % and -0.34 %, and
-0.05 C.

Every bottom plate sits on vcm while its unit samples. When two S units are precharged, their
emitters rise by about 1.2 V and the bias block's vcm jumps by +231 mV (typical, 0 C). The L
units, halfway through their own window, follow it up through their capacitors, their PNPs carry
many times their current for a few microseconds, and they end 22 mV low at 0 C and 13 mV low at
70 C. When the S windows start, vcm falls by 529 mV and is still 0.25 mV low when the windows
end. The table gives the excursions at typical and 0 C.

=======================  ==========  ===============================  ====================
event                    peak        back within 0.1 mV after         left at window end
=======================  ==========  ===============================  ====================
precharge (h0, h31)      +231 mV     7.5 us to 7.8 us                 -0.02 mV
window start (h1, h32)   -529 mV     not within the half-period       -0.25 mV
window end (h33)         +9 mV       0.06 us                          0
transfer (h34)           -106 mV     0.09 us                          -0.02 mV
=======================  ==========  ===============================  ====================

The held units see the same jumps. At an L precharge an S unit's junction is forward biased
by 136 mV (off_veb_max_mv), still far from conduction, where a stiff vcm leaves it at 0.03 mV.
Extra capacitance on vcm helps only slowly: 100 pF gives +2.6 % and 1 nF gives -0.92 % at
typical.

A reservoir near 1 nF is not practical, so the shared reference was removed instead. The bottom
plates now sample against ground, and the first integrator's summing nodes sit at 0 V. At the
transfer the bottom plates therefore move from 0 V to about 0 V, and the differential charge is
the same as before. A unit's precharge and window start draw their charge from ground through
its own bcm switch and no longer reach the other units, and vcm is left holding only the middle
nodes of the emitter switches.

With the bias block still feeding vcm and VB's current, the front-end benches now read as follows.

=========  ==============================  ====================  ==================
corner     dvbe_slope (fe_slope)           pss (fe_pss)          off_veb_max_mv
=========  ==============================  ====================  ==================
tt         -0.43 %                         -0.002 C              0.04 mV
slow       -0.65 %                         -0.022 C              0.03 mV
fast       -0.23 %                         -0.002 C              0.06 mV
=========  ==============================  ====================  ==================

fe_slope at tt with a 45 % clock duty reads -0.29 %.
