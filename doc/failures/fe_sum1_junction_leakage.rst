Junction leakage on the summing nodes
=====================================

With thin-oxide NMOS transfer switches (stacked, middle held at vcm) fe_leak read 287 fA out of
each summing node at the fast corner. The channels were well off, but every switch drain on
sum1p or sum1n is an n+ junction reverse biased by vcm, and four of them sit on each node.
Thick-oxide devices leak less but do not turn on at 0.7 V from a 1.62 V gate. The switches then
became LVT PMOS devices with their well at vcm, which left no bias on their junctions.

Now that the summing nodes sit at 0 V, the transfer switches are single minimum NMOS devices
again. With sum1p and sum1n at ground their junctions and channels carry no bias, and fe_leak at
fast reads 0 fA on both nodes. The channels are only at VGS = 0, though, so the leakage follows
any voltage on the summing nodes. At fast, fe_leak reads -813 fA per node with both nodes 20 mV
above ground, which cancels between the two sides, and -50 fA net with the nodes 1 mV apart.
The 0.1 pA net budget therefore holds while the first amplifier leaves less than about 2 mV
between its inputs. In a single-device test at fast, 70 C and 20 mV, a length of 0.15 um leaks
least of the thin devices (reverse short-channel effect), and a thick-oxide device leaks about
30 times more.
