Summing-node leakage that follows the node voltages
===================================================

Release 0.1 reached each summing node through four stacked transfer switches of thin oxide, one
for each unit, with their middles grounded between transfers. At fast and 70 °C such a switch
leaks about 13 fA per mV across it, and the reset switch adds 2 fA per mV, so each summing node
leaked about 50 fA per mV of its own voltage (fe_leak at fast read −50 fA for a 1 mV split). The
first OTA's offset splits the two nodes by several millivolts (3σ about 10 mV) and the common mode
wanders by a few millivolts between modes, so the net leakage reached 0.5 pA against the budget of
0.1 pA, and it grows with temperature, which a single calibration cannot follow.

The four units' bottom-plate switches now join a transfer bus for each summing node, and one
thick-oxide switch, 0.42 by 8 µm, joins the bus to the node. The reset switches are thick oxide and
8 µm long too. At fast and 70 °C these leak 0.7 fA per mV each, of which 0.5 fA is the junction, so
fe_leak now reads −0.73 fA for a 1 mV split, and the mismatch bench sum1_leak (20 seeds, each with
its own OTA offset) reads 14 fA at 3σ on the schematic. An 8 µm thick switch has about 10 fC of
channel charge, but both buses carry two units in every cycle, so its turn-off charge is the same in
every cycle and joins the loop's own offset, which the calibration removes.
