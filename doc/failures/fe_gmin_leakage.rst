Front-end slope tilted by gmin
==============================

The first fe_slope runs gave a slope error of -2.2 % at typical with vcm held by a stiff source,
while a bare PNP on 490 fF with ideal base drive gave -0.42 %. The L emitter ended 0.2 mV high at
70 C, as if 0.2 pA leaked into it, although the switches leak about 50 fA there.

ngspice puts gmin (1e-12 S by default) across every junction of the MOSFET and bipolar models.
On an emitter node that is about a picoampere per junction, of either sign, and the thick-oxide
precharge switch alone adds 1.4 pA from its drain to the well at vdd. Against the 30 pA that
discharges an L unit at the end of its window this is a 1 % error.

The front-end benches now set gmin to 1e-15 S. The same run then gives -0.57 %, within 0.15 % of
the bare device. Any bench that reads unit voltages at the fast corner or at 70 C needs the same
option.
