Base coupling in the drawn front-end
====================================

Once the four units were drawn as one cell and placed four times, the extracted front-end read a
ΔVBE slope error of +1.56 % at tt, +1.78 % at slow and +1.14 % at fast, against -0.46 % on the
schematic. ΔVBE itself fell by 0.77 mV at 0 °C and by 0.35 mV at 70 °C, so the error was not a
plain offset.

Each PNP's base (well0 to well3) is a small node, about 16 fF, and the channel router had put its
tracks beside vb_on (4.0 fF), blo (2.0 fF) and tn (1.7 fF). At the end of every window blo falls
and vb_on rises on the same edge, so the base jumps for a moment while the emitter floats on Cs.
The jump forward-biases the junction briefly and takes a little more charge from the emitter,
more at cold and more for the larger S sample. With every coupling capacitor of the four wells
removed from the extracted netlist (other than to vss), the same deck read -0.26 % at tt.

The base now has a track of its own in each channel, between two vss tracks in the lower channel
and between vss and vdd in the upper one, and its link between the channels sits in the last slot
of the unit's strip, beside the first tap. Its largest switched neighbours are now blo (0.43 fF)
and vb_on (0.42 fF). `signoff run signoff/saat_fe.toml` then reads -0.28 % at tt, -0.51 % at
slow and -0.15 % at fast.
