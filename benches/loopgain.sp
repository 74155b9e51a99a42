magamp_top loop gain by Middlebrook's probe in the feedback path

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
* Between the amplifier's output, which carries the load, and R2. Vi injects
* the voltage and Ii the current; i(Vi) is the current from the probe back
* into the output and i(Vforward) the current on into R2.
Vi fb_i out 0 ac 0
Vforward fb_i fb 0
Ii 0 fb_i 0 ac 0

.control
set num_threads=1
op
alter Vi acmag=1
ac dec 40 1 1g
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 1 1g

* Middlebrook's combined loop gain from the two injections: tv is the
* voltage return ratio across Vi, ti the current return ratio at fb_i.
let tv = -ac1.v(out) / ac1.v(fb_i)
let ti = ac2.i(Vi) / ac2.i(Vforward)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* The probe's loop gain is A beta with beta = R1 / (R1 + R2) = 1/11.
let dc_loop_db = loop_db[0]
let dc_loop_deg = loop_deg[0]
let dc_gain_db = dc_loop_db + 20 * log10(11)
print dc_loop_db dc_loop_deg dc_gain_db
if abs(dc_loop_deg) gt 90
  echo "Error: the loop is positive at DC (phase $&dc_loop_deg deg)"
  quit 1
end
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg when loop_db=0 fall=1
* The amplifier's unity-gain frequency, with beta taken as 1/11 up there
* too (the pole of R1 || R2 with the pair's gates lies far above it).
let gain_db = loop_db + 20 * log10(11)
meas ac ugf_hz when gain_db=0 fall=1
let phase_margin_deg = 180 + crossing_deg
print phase_margin_deg
.endc

.end
