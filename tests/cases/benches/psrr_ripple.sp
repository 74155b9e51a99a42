magamp_top output under a 1 mV, 1 kHz supply ripple

* SUPPLY AND SET-UP
* As benches/psrr.sp, with the supply a sine of 1 mV at 1 kHz about its DC
* value. The output's change is a few nV to a few uV, so the solver's
* tolerances are set far below it.
.options reltol=1e-8 vntol=1e-12 abstol=1e-15
Vsup vdd 0 dc {vdd} sin({vdd} 1m 1k)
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
tran 2u 4m 0 2u

* The 1 kHz part of the output over the last two periods, from the means of
* v(out) times a sine and a cosine on a uniform grid of 2 us
linearize v(out)
let t = time
let first = 1000
let w = 2 * pi * 1e3
let part = v(out)[first, length(t) - 2]
let when = t[first, length(t) - 2]
let s = 2 * mean(part * sin(w * when))
let c = 2 * mean(part * cos(w * when))
let ripple_out_uv = 1e6 * sqrt(s * s + c * c)
print ripple_out_uv
.endc

.end
