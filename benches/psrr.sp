magamp_top supply rejection at 1 kHz, input-referred

* SUPPLY AND SET-UP
* In the closed loop OUT = (Ad INP + Avdd VDD) / (1 + Ad beta), so the ratio
* of the output from INP to the output from VDD is the open-loop ratio
* Ad / Avdd. The reference stays a DC source, as a supply would not move it.
Vsup vdd 0 dc {vdd} ac 0
Vq vssq 0 0
Vp inp 0 dc 0.1 ac 0
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k
R2 out inn 100k
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

.control
set num_threads=1
op

* GAIN FROM INP, THEN FROM VDD
alter Vp acmag=1
ac dec 10 1 1k
alter Vp acmag=0
alter Vsup acmag=1
ac dec 10 1 1k

* The last point of each sweep is 1 kHz, the first 1 Hz.
let closed_db = db(ac1.v(out))
let supply_db = db(ac2.v(out))
let last = length(closed_db) - 1
let closed_gain_1k_db = closed_db[last]
let supply_gain_1k_db = supply_db[last]
let psrr_1k_db = closed_gain_1k_db - supply_gain_1k_db
let psrr_1hz_db = closed_db[0] - supply_db[0]
print closed_gain_1k_db supply_gain_1k_db psrr_1k_db psrr_1hz_db
.endc

.end
