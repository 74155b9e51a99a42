magamp_top field sensitivity at the output, and its drift over 0 to 85 C by the box method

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

* FIELD MODEL
* The architecture's model (Quad and field model), in the bench only. The DA
* halves draw theta B Iq / 2 more and the DB halves as much less, which is a
* current out of X and into Y of the core. theta = 0.03 /T at 300 K, falling
* as T^-1.5; Iq is the quad's current, sensed through Vq; B is v(b) in tesla.
Vb b 0 0
Bfield xdut.xcore.x xdut.xcore.y I = 0.03 * v(b) * pow((temper + 273.15) / 300, -1.5) * i(Vq) / 2

* The output difference is a small difference of two large values: at the
* default tolerances one point came out 22 % low. At +-0.1 T the figures
* agreed with those at +-10 mT within 2 ppm at ff_cold and ss_cold.
.option reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
set num_threads=1

* SWEEP
* One sweep of the temperature from 85 down to 0 C in steps of 1 C, inside
* one of B over -0.1 and +0.1 T, so that the offset cancels. Each step starts
* from the last one's solution. Swept upwards from 0 C, the first point at
* ss_hot needed true gmin stepping; downwards, no point at any corner does.
* s is the output's change per tesla, in mV/T, with s[0] at 85 C and s[85]
* at 0 C.
dc temp 85 0 -1 Vb -0.1 0.1 0.2
let down = v(out)[0,85]
let up = v(out)[86,171]
let s = 1e3 * (up - down) / 0.2
let iq = i(Vq)[86,171]

* FIGURES
* field_mv_per_t is the output's sensitivity at 27 C with its sign, and
* field_in_mv_per_t the same referred to INP through the closed-loop gain
* 1 + R2 / R1. drift_ppm is (Smax - Smin) / (|S(27 C)| x 85 C), over every
* step of the sweep.
let field_mv_per_t = s[58]
if abs(field_mv_per_t) lt 1e-6
  echo "Error: no field response at 27 C ($&field_mv_per_t mV/T)"
  quit 1
end
let field_in_mv_per_t = field_mv_per_t / 11
let field_0c_mv_per_t = s[85]
let field_55c_mv_per_t = s[30]
let field_85c_mv_per_t = s[0]
let iq_ua = 1e6 * iq[58]
let drift_ppm = 1e6 * (vecmax(s) - vecmin(s)) / (abs(field_mv_per_t) * 85)
print field_mv_per_t field_in_mv_per_t field_0c_mv_per_t field_55c_mv_per_t field_85c_mv_per_t iq_ua drift_ppm
.endc

.end
