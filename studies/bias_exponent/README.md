# Temperature exponent of the bias current

The 1/Kn generator should make Ibias rise with temperature as fast as the mobility falls. Equation 3 with the kit's kn and Rb gives T^1.38, and the hand analysis's generator solve, which keeps the thresholds and M2b's body effect, gives a law for each corner (Predictions). This study measures the exponent on the schematic.

## Set-up

`tclsh studies/bias_exponent/run.tcl` takes the field bench's closed-loop set-up of magamp_top (R1, R2, the 5 pF load and INP at 0.10 V) with no field, and replaces the bench's control block with a sweep of the temperature from 85 down to 0 C in steps of 1 C, in the bench's order. At every degree the deck echoes half the quad's current, i(Vq) / 2, and the drain current of M1b, the generator's diode. A behavioural source that reads `temper` gives each row its temperature. Each corner runs in its own folder under build/studies/bias_exponent/ with the corner's models, supply and passives, through the deck runner of the benches.

The exponent is the least-squares slope of ln I on ln T, with T in kelvin, over the 86 points. The hand analysis fits its laws in the same way, a degree apart over the same span. The script exits non-zero when ngspice fails, or when it prints an unreadable row or other than one row a degree.

## Results

The figures are `make studies` (which runs `tclsh studies/bias_exponent/run.tcl`) at commit d9e631f. The hand figures are the generator_kit and equation3_kit rows of `tclsh analysis/magamp.tcl` at the same commit, and the hand Ibias is its generator solve at the corner's temperature.

| Corner | i(Vq) / 2 at the corner's temperature (uA) | hand Ibias (uA) | Exponent of i(Vq) / 2 | Exponent of M1b's current | Generator solve | Equation 3 | Paper |
|---|---|---|---|---|---|---|---|
| tt | 4.971 | 5.053 | 1.402 | 1.397 | 1.386 | 1.383 | 1.5 |
| ss_hot | 4.850 | 5.001 | 1.345 | 1.342 | 1.341 | 1.385 | 1.5 |
| ff_cold | 5.939 | 6.013 | 1.460 | 1.452 | 1.433 | 1.382 | 1.5 |
| ss_cold | 6.146 | 6.464 | 1.453 | 1.429 | 1.453 | 1.385 | 1.5 |
| ff_hot | 4.512 | 4.624 | 1.306 | 1.303 | 1.314 | 1.382 | 1.5 |

- The generator solve predicts the exponent of i(Vq) / 2 within 0.027 at every corner, and within 0.016 except at ff_cold. Equation 3 alone gives nearly the same law at every corner and misses the spread over the corners, which the generator solve takes from the thresholds and M2b's body effect.
- M1b's current rises a little more slowly than i(Vq) / 2, by at most 0.024 (ss_cold). Iq is M5's copy of M3b's current and carries the mirror's own drift, and M1b's current differs from the current in Rb by what Rz carries. We did not separate the two.
- i(Vq) / 2 lies 1.2 to 4.9 % under the hand Ibias, most at ss_cold. The operating-point run in the hand analysis (Simulated against the hand analysis) finds 1.5 % at tt and 4.7 % at ss_cold, and M1b's current here at tt is 4.977 uA, its figure at tt.
- Every corner stays below the paper's T^1.5 and far below the T^2.28 that zero drift needs.

The Predictions table of the hand analysis gave T^1.284 at tt, T^1.204 to T^1.361 over the corners and T^1.374 from Equation 3 until it was brought up to the generator as built at 19 um, alongside this study. The schematic figure of T^1.40 at tt in the architecture (Bias generator) is in line with this study.
