magamp_top loop gain by voltage injection alone

* SUPPLY AND SET-UP
Vsup vdd 0 {vdd}
Vq vssq 0 0
Vp inp 0 0.1
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k
R2 fb inn 100k
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

* PROBE
* A voltage source alone between the output and R2: R2 and R1 (110 kOhm)
* load it far more lightly than the output drives it.
Vi fb out 0 ac 1

.control
set num_threads=1
op
ac dec 40 1 1g
let tv = -v(out) / v(fb)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
meas ac voltage_crossing_deg find tv_deg when tv_db=0 fall=1
let voltage_margin_deg = 180 + voltage_crossing_deg
print voltage_margin_deg
.endc

.end
