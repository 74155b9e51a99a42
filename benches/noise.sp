magamp_top input-referred noise in the closed loop

* SUPPLY AND SET-UP
* The feedback resistors are noiseless (noisy=0), so that all the noise is
* the amplifier's, referred to INP through the closed-loop gain.
Vsup vdd 0 {vdd}
Vq vssq 0 0
Vp inp 0 dc 0.1 ac 1
Vref ref 0 {0.11 - vdd / 20}
R1 ref inn 10k noisy=0
R2 out inn 100k noisy=0
Cload out 0 5p

* DUT
Xdut vdd 0 vssq inp inn out magamp_top

.control
set num_threads=1

* 1 HZ TO 100 KHZ
* inoise_total is the rms of the input-referred density over the sweep.
* The density is written to noise_density.txt (frequency, V/sqrt(Hz)), and
* printed at 10 Hz, 1 kHz and 100 kHz, 20 points a decade from 1 Hz.
noise v(out) Vp dec 20 1 100k 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
if abs(frequency[20] - 10) gt 1e-6 or abs(frequency[100] - 1e5) gt 1e-3
  echo "Error: the noise sweep is not at 20 points a decade from 1 Hz"
  quit 1
end
let density_10hz_nv = 1e9 * inoise_spectrum[20]
let density_1khz_nv = 1e9 * inoise_spectrum[60]
let density_100khz_nv = 1e9 * inoise_spectrum[100]
print density_10hz_nv density_1khz_nv density_100khz_nv
setplot noise2
let vn_uvrms = 1e6 * inoise_total
print vn_uvrms

* 1 KHZ TO 100 KHZ
noise v(out) Vp dec 20 1k 100k 1
let vn_1k_uvrms = 1e6 * inoise_total
print vn_1k_uvrms
.endc

.end
