snm bench: bitcell read butterfly
* Each instance has one storage node held by the sweep, so its other half gives
* one transfer curve with the wordline and both bitlines at VDD. The sweep is a
* 1 us ramp, slow enough to be static for femtofarad nodes.
VDD vdd 0 {vdd}
VFORCE force 0 pwl(0 0 1u {vdd})
XLEFT vdd vdd vdd vdd 0 bitcell
VHL xleft.q force 0
XRIGHT vdd vdd vdd vdd 0 bitcell
VHR xright.qb force 0
.tran 1n 1u
.control
run
write snm.raw v(force) v(xleft.qb) v(xright.q)
.endc
.end
