magamp_top generator loop gain at MN's gate

* SUPPLY AND SET-UP
Vsup vdd 0 {vdd}
Vq vssq 0 0
Vp inp 0 0.1
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k
R2 out inn 100k
Cload out 0 5p

* DUT
* magamp_top_loop is magamp_top with MN's gate taken out to O1_LOOP, written
* by benches/bias_loop.tcl from the netlist under test.
Xdut vdd 0 vssq inp inn out o1 o1_loop magamp_top_loop

* PROBE
* OP1's output drives o1, MN's gate is o1_loop. Vi injects the voltage,
* Ii the current, and Vreturn senses the current back into OP1's output.
Vreturn node o1 0
Vi node o1_loop 0 ac 0
Ii 0 node 0 ac 0

.control
set num_threads=1
op
alter Vi acmag=1
ac dec 40 1 1g
alter Vi acmag=0
alter Ii acmag=1
ac dec 40 1 1g

* Middlebrook's combined loop gain from the two injections
let tv = -ac1.v(o1) / ac1.v(o1_loop)
let ti = ac2.i(Vreturn) / ac2.i(Vi)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_loop_db = loop_db[0]
let dc_loop_deg = loop_deg[0]
print dc_loop_db dc_loop_deg
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg when loop_db=0 fall=1
meas ac inversion_hz when loop_deg=-180 fall=1
meas ac inversion_db find loop_db when loop_deg=-180 fall=1
let phase_margin_deg = 180 + crossing_deg
let gain_margin_db = -inversion_db
print phase_margin_deg gain_margin_db
.endc

.end
