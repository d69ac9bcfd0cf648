Trim switch
===========

The first trim load put an NMOS switch between the replica bitline and each MIM unit. In
the macro at tt, code 1 and code 0 moved SAE by about 4 ps instead of 27 ps.

Cause: an NMOS passes only VDD less a threshold, so each unit charged to about 0.8 V and
took part only in the last 100 mV of the replica's swing to the detector threshold.

Fix: the switch is a PMOS driven by the inverted trim bit (``trim_load``), which passes the
whole swing near VDD.
