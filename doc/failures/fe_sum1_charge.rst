Summing-node charge at window starts and transfers
==================================================

When a unit's base drops to ground at the start of its window (h1 for L, h32 for S), its emitter
falls by about 1.2 V within a nanosecond. The current flows through Cs and the bcm switch, and at
the fast corner it pulls the bottom plate to -0.48 V. Both transfer switches of that unit were
single NMOS devices with their gates at 0 V, so the dip turned them on from the bottom-plate side.
Each one drew about 0.52 fC out of its summing node. With the kit's mismatch the two switches of a
unit drew different amounts, and a unit in state Z has no window, so the error followed bs. Over
24 mismatch seeds at fast and 70 C the differential charge per window start had a standard
deviation of 1.4 fC to 1.8 fC, which is a 3-sigma error in μ of 4.2e-3 (about 1.5 °C).

Every transfer switch is now two minimum NMOS devices in series. Their middle node is grounded by
a third minimum device whose gate is the unit's own bcm, so it is held whenever the bottom plate
is and is released on the same edge that closes the transfer switches. The dip still reaches
-0.48 V, but the bottom-side device now draws its charge from the grounded middle. No extra gate
or delay is needed.

The charge drawn from ideal summing nodes was measured with the front-end alone, driven through
kit buffers at the fast corner and 70 C. Two units start their window together, so each figure is
the charge out of one summing node for a pair of units.

================================  ======================  ======================
case                              single switch           stacked switch
================================  ======================  ======================
nominal, L window start           -1.04 fC                +0.00002 fC
mismatch seeds, any start         -5.7 fC to -0.22 fC     +0.00002 fC to +0.00023 fC
3-sigma error in μ                4.2e-3 (24 seeds)       5e-7 (6 seeds)
================================  ======================  ======================

The signoff benches are unchanged within their resolution. fe_slope reads -0.43 % at tt,
-0.65 % at slow and -0.23 % at fast, fe_pss reads -0.002 °C, -0.022 °C and -0.002 °C, and fe_leak
at fast reads the same leakage as before (0 fA on both summing nodes, -813 fA with both 20 mV
above ground). z_transfer_mv rose from about -0.05 mV to -0.13 mV at tt and fast and -0.09 mV at
slow. That bench holds sum1p and sum1n on capacitors, so they swing by tens of millivolts, and we
think the second channel adds a signal-dependent charge that a summing node held near 0 V by the
integrator would not see. This has not been checked with the integrator.
int1_settle at tt reads 0.03 uV.

The common mode of sum1p and sum1n is not regulated between integrator resets, so any charge the
front-end leaves on both nodes stays there. Closing the top-plate short after tp and tn pulled
channel charge out of the top plates, and it reached the summing nodes through Cs. In a 40-cycle
run of the front-end with the first integrator, the common mode ended at +12 mV at fast and
+23 mV at slow, where each summing node leaks about -0.8 pA through its four transfer switches at
fast and the kit's mismatch leaves a net leakage well above the 0.1 pA budget. The window-start
charge had partly offset this, and with the stacked switches alone the fast run ended at +15.5 mV.

Closing the short before the transfer switches does not help. With the bottom plates still
grounded the shared charge leaves through bcm, and with them floating the channel charge still
ends on sum1p and sum1n once they are connected. We added a dummy NMOS on the short's centre
instead, as wide as the eight short devices together and driven by one more inverter from
short_on, so it gives the charge back just after the short has closed. The same runs then end at
-2.5 mV at fast and +2.9 mV at slow, and the step at each transfer at fast falls from between
+1.6 mV and +2.7 mV to about -0.3 mV. The net leakage with mismatch at these levels has not been
simulated yet.
