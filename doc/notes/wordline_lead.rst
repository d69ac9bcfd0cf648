Replica lead
============

After eight inverters were added to the enable path, no wordline rose in a read at tt.

Cause: SAE is an input of every wordline driver. When SAE fires before the wordline has
risen, it holds the wordline low and clears the read, so the row never opens. The
replica's lead had become longer than the enable path's.

Fix: the lead was tuned in steps of two inverters (about 60 ps) until code 0 gave about
15 mV at tt. Code 0 must always open the row, so the lead is never tuned below that.

The lead has since been removed. The dummy row rises together with the rows from their
own enable, and SAE_WL follows the far wordline by the replica, detector and driver
delay alone (see Sense timing from the dummy row). A dummy row that closes through its
own wl_driver cannot clear a read before the rows open, because it opens with them.
