Start states
============

The first standby run at ff drew 5.1 mA from 256 bitcells and their precharge.

Cause: a transient that starts from rest (``uic``) charges both storage nodes of a
symmetric cell together, so every cell stayed balanced with both inverters conducting.

Fix: every bench that starts from rest sets each bitcell and sense amplifier latch with
``.ic`` (a checkerboard, Q low). The standby figure at ff is then 0.56 uA.

The low common-mode bench had the dual problem: its operating point, with the precharge
off, left the replica bitline at 0.57 V, below the detector threshold, so SAE had already
fired before the run began. The bench now sets the replica bitline to VDD with ``.ic``.
