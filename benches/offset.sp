magamp_top input offset in the closed-loop set-up, one mismatch sample a run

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

* At the default tolerances OUT is known to about 1 mV, which is 6 % of the
* output's offset; these are the field bench's tolerances.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1

* LOOP
* vos_mv below follows from OUT alone, and would read a dead amplifier's
* stuck output as a large offset, or as none at mid-supply. A run is voided
* unless 1 mV more on INP moves OUT by at least 10 mV, which needs an
* open-loop gain of 110 or more (the design has about 5000).
alter Vp dc=0.101
op
let out_v = v(out)
set raised = $curplot
alter Vp dc=0.1
op
let closed_gain = ({$raised}.out_v - v(out)) / 1e-3
if closed_gain lt 10
  echo "Error: the loop does not hold, 1 mV on INP moves OUT by $&closed_gain mV"
  quit 1
end

* OFFSET
* The set-up puts OUT at VDD / 2 for an amplifier of infinite gain and no
* offset: INP at 0.10 V, the reference at 0.11 - VDD / 20 through R1, and a
* gain of 1 + R2 / R1 = 11. vos_mv is OUT's departure from VDD / 2 referred
* to INP through that gain: the offset as a source in series with INP, with
* its sign (positive when OUT sits high). It holds the systematic offset as
* well as the sample's own, and the gain of about 5000 adds about -0.2 mV.
let vos_mv = 1e3 * (v(out) - v(vdd) / 2) / 11
let out_v = v(out)
print vos_mv out_v closed_gain
.endc

.end
