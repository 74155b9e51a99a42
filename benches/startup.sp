magamp_top bias current after a supply ramp

* SUPPLY AND SET-UP
* The ramp time is a parameter so that one deck runs the 10 us and 10 ms ramps.
.param ramp=10u
Vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vq vssq 0 0
Vp inp 0 0.1
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k
R2 out inn 100k
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

* LEAKAGE ON MN'S GATE
* Only the second pair of runs has it: 1 GOhm holds OP1's output low the way
* junction leakage would, so the start-up branch alone must start the loop.
.param leak=1e15
Rleak xdut.xbias.o1 0 {leak}

.control
set num_threads=1

* The control language reads < and > as redirection, so comparisons use lt
* and gt.

* DC BIAS CURRENT
* The core's quad carries twice the generator's current (M5 over M3b), so the
* bias current is read as half the current through VSSQ.
op
let ibias_dc_ua = 1e6 * i(Vq) / 2
print ibias_dc_ua
if ibias_dc_ua lt 2
  echo "Error: DC bias current $&ibias_dc_ua uA is under 2 uA"
  quit 1
end
set dc = "$&ibias_dc_ua"
set worst = 0

* RAMPS
foreach leak 1e15 1e9
  alterparam leak=$leak
  foreach ramp 10e-6 10e-3
    alterparam ramp=$ramp
    reset
    let stop = $ramp + 100e-6
    let step = $ramp / 200
    set stop = "$&stop"
    set step = "$&step"
    tran $step $stop
    meas tran iend find i(Vq) at=$stop
    let error_pct = 100 * abs(1e6 * iend / 2 / $dc - 1)
    echo "leak $leak Ohm ramp $ramp s error $&error_pct %"
    if $leak lt 1e12
      meas tran oend find v(xdut.xbias.o1) at=$stop
      if oend lt 0.1
        echo "Error: the leakage resistor on xdut.xbias.o1 carries no current"
        quit 1
      end
    end
    if error_pct gt $worst
      set worst = "$&error_pct"
    end
  end
end

echo "ibias_error_pct = $worst"
.endc

.end
