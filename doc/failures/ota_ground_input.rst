OTA input pair at ground
========================

With ground-referenced sampling the first OTA's inputs sit at 0 V, and ota1_ac then read 69.1 dB
at typical and 45.0 dB at fast, against 74 to 75 dB with the inputs at vcm. The pair's well was tied
to its tail, so the tail sat only one vsg above ground, 0.29 V at fast. The folding nodes sit at
0.24 V, set by the n cascode bias, which left the pair 0.05 V of drain-source voltage at fast. It
was in triode, and each finger's output conductance rose from 2.4 nS to 477 nS.

The pair's well is now tied to vdd. The body effect adds about 0.25 V to vsg with the inputs at
ground and much less at vcm, where the source is close to the well. The table gives the pair's
drain-source voltage and the tail source's headroom from an operating point at each corner.

=========  ==============  ===============  =========================
corner     pair at 0 V     pair at vcm      tail source at vcm
=========  ==============  ===============  =========================
tt         0.41 V          1.00 V           0.57 V
slow       0.51 V          1.09 V           0.30 V
fast       0.31 V          0.90 V           0.83 V
=========  ==============  ===============  =========================

ota1_ac now reads 74.1 dB at typical, 72.0 dB at slow and 74.7 dB at fast with its inputs at
ground, and the same cell at vcm meets its rows in ota2_ac.
