mirror_nfet_4_4 current error at 10 uA

* SUPPLY AND REFERENCE
Vsup vdd 0 {vdd}
Iref vdd dain 10u
Vsense_a dain da 0

* DUT
Xdut da db da 0 0 mirror_nfet_4_4

* OUTPUT HELD AT V(DA)
Ehold dbout 0 da 0 1
Vsense_b dbout db 0

.control
set num_threads=1
op
let error_pct = 100 * (i(Vsense_b) / i(Vsense_a) - 1)
print error_pct
.endc

.end
