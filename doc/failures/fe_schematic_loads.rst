Front-end schematic without wire loads
======================================

The drawn front-end is extracted, and LVS refuses ideal elements, so the estimated wire loads
(ce, cbot, cwell, cvb and ccenter) left cells/saat_fe.spice together with the move of the local
logic to kit cells. On the schematic, `signoff sim signoff/saat.toml fe_slope` then read a
junction forward-biased by 37 mV outside its window (off_veb_max_mv) at tt, 19 mV at slow and
82 mV at fast, where release 0.1 read 0.04 mV at tt.

The peak sits on the transfer edge. With nothing but the devices on the bottom plates and
emitters, the charge of the turning-on transfer switches lifts each bus and bottom plate by about
0.1 V, and the floating emitter follows. A copy of the new schematic with the 0.1 estimates put
back reads 0.067 mV at tt (slope -0.49 %, z_transfer_mv -0.53 mV), so the kit cells are not the
cause. The extracted front-end carries the real wiring and reads 0.020 mV at tt, 0.044 mV at slow
and 0.026 mV at fast (`signoff run signoff/saat_fe.toml`).

The schematic's slope row still holds: -0.46 % at tt, -0.78 % at slow and -0.26 % at fast. Until
saat.toml simulates the front-end from its layout, off_veb_max_mv on the schematic reads the
unloaded nodes and not the drawn block.
