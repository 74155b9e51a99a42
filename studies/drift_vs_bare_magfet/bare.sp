bare field model, theta(T) alone at a fixed quad current, over 0 to 85 C

* QUAD CURRENT
* A fixed 10 uA stands for the quad, sensed through Vq as the benches sense it.
Iquad 0 vssq 10u
Vq vssq 0 0

* FIELD MODEL
* The benches' field source between two grounded nets, so that i(Vy) is the
* current that it delivers into Y.
Vb b 0 0
Vx x 0 0
Vy y 0 0
Bfield x y I = 0.03 * v(b) * pow((temper + 273.15) / 300, -1.5) * i(Vq) / 2
Bcelsius celsius 0 V = temper

.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1

* SWEEP
* The field bench's sweep: temperature from 85 down to 0 C inside B over
* -0.1 and +0.1 T. s is the current into Y per tesla, s[0] at 85 C.
dc temp 85 0 -1 Vb -0.1 0.1 0.2
let s = (i(Vy)[86,171] - i(Vy)[0,85]) / 0.2
let celsius = v(celsius)[0,85]

* ROWS AND FIGURES
let k = 0
while k < length(s)
  let row_celsius = celsius[k]
  let row_s = s[k]
  echo "FIELD $&row_celsius $&row_s"
  let k = k + 1
end
let bare_a_per_t = s[58]
let drift_ppm = 1e6 * (vecmax(s) - vecmin(s)) / (abs(bare_a_per_t) * 85)
print bare_a_per_t drift_ppm
.endc

.end
