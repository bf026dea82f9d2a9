Second OTA over its current budget
==================================

Both integrators use the same saat_ota, and with 100 nA on ib the second OTA drew 0.67 uA against
its budget of 0.3 uA. The bias block now sinks about 45 nA on ib_ota2 (xmo2 at 3.45/4), which
gives 43.7 nA and 0.27 uA at typical. The table gives ota2_ac at each corner.

=========  ============  =========  ======  =========  ===========
corner     supply        gain       PM      CM PM      hold PM
=========  ============  =========  ======  =========  ===========
tt         0.27 uA       69.6 dB    78.5    69.8       75.1
slow       0.21 uA       67.0 dB    80.9    70.0       77.2
fast       0.36 uA       71.3 dB    76.6    70.3       72.9
=========  ============  =========  ======  =========  ===========

Note that the gain at slow is only 2 dB above its limit. The CMFB refresh capacitors load each
output like 4.5 Gohm, which is about half the cascode output resistance, so the gain follows gm
and falls with the bias current.

The slower second OTA also costs the first one phase margin while x1 is held, because Cff then
drives a summing node that the second OTA holds less firmly. The hold PM in ota1_ac fell from
79.6 deg to 59.2 deg at typical, and it is 56.2 deg at fast. The transfer, where the first OTA settles
its steps, keeps 87 to 90 deg.
