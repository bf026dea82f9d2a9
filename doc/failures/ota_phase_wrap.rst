Phase margin read a turn too high
=================================

The first run of ota1_ac on the extracted saat_ota printed a phase margin of 457 degrees at
typical and a hold margin of 436 degrees, and both rows passed. The loop phase comes from cph,
which unwraps from the lowest frequency of the sweep. With the extracted capacitances the phase
at 0.1 Hz sat on the other side of ±180 degrees, so the unwrapped phase at unity gain was 277
degrees instead of -83. A margin read that way would also pass a loop that is truly unstable.

ota1_ac and ota2_ac now take every margin within one turn, from -180 to 180 degrees, with
floor. The first extracted layout (`signoff run signoff/saat_ota.toml`) then read 97 degrees in
integrate and 76 in hold at typical. The crossed-input-pair fault still reads about -84 degrees
on the schematic, since its margin already lies within that turn.
