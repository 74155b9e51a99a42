abba_pfet_8 offset at 5 uA a side

* SUPPLY AND TAIL
Vsup vdd 0 {vdd}
Itail vdd s 10u

* DUT
Xdut da db ga gb s abba_pfet_8

* DRAIN SENSE
Vda da 0 0
Vdb db 0 0

* GATES
* Gate B follows the drain current difference with a gain of 1 GV/A, so the
* residual difference stays under a picoamp and v(gb) - v(ga) is the offset.
Vga ga 0 0.3
Bnull gb 0 V = v(ga) + 1e9 * (i(Vdb) - i(Vda))

.control
set num_threads=1
op
let vos_mv = 1000 * (v(gb) - v(ga))
print vos_mv
.endc

.end
