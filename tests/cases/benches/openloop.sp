magamp_top open-loop gain with its DC point held by a large inductor

* SUPPLY AND SET-UP
* R1 and R2 load the output as in the closed loop. L1 closes the loop at DC
* only, so the operating point is the closed loop's; above it C1 carries the
* drive to INN, and INP and INN are driven in opposite phase.
Vsup vdd 0 {vdd}
Vq vssq 0 0
Vp inp 0 dc 0.1 ac 0.5
Vn drive 0 dc 0 ac 0.5 180
Vref ref 0 {0.11 - vdd / 20}
R1 ref div 10k
R2 out div 100k
L1 div inn 1e9
C1 drive inn 1
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

.control
set num_threads=1
op
ac dec 10 1 10
let gain_db = db(v(out) / (v(inp) - v(inn)))
let open_gain_db = gain_db[0]
print open_gain_db
.endc

.end
