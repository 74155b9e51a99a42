magamp_top supply current in the closed-loop set-up

* SUPPLY AND SET-UP
Vsup vdd 0 {vdd}
Vq vssq 0 0
Vp inp 0 0.1
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k
R2 out inn 100k
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

.control
set num_threads=1
op
let idd_ua = -1e6 * i(Vsup)
print idd_ua
.endc

.end
