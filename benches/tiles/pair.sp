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
* Gate B follows the drain current difference at 1 GV/A, so the residual
* difference stays under a picoamp and v(gb) - v(ga) is the offset. The swing
* is held to 0.5 V by the tanh because an unbounded loop also settles with gate
* B near 2 kV, where GIDL of the off B devices balances the difference.
Vga ga 0 0.3
Bnull gb 0 V = v(ga) + 0.5 * tanh(2e9 * (i(Vdb) - i(Vda)))

.control
set num_threads=1
op
let vos_mv = 1000 * (v(gb) - v(ga))
let residual = i(Vdb) - i(Vda)
if abs(residual) < 1e-9
  print vos_mv
else
  echo "Error: drain currents not nulled, residual $&residual A"
end
.endc

.end
