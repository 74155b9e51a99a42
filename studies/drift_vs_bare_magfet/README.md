# Drift of the bare field model, a fixed bias and the compensated amplifier

The paper argues that a fixed bias halves the drift of a bare MAGFET and that a 1/Kn bias removes the rest. The hand analysis carries the kit's exponents through the same argument (Predictions). This study measures the box figure, (Smax - Smin) / (|S(27 C)| x 85 C), of the three cases over 0 to 85 C.

## Set-up

`tclsh studies/drift_vs_bare_magfet/run.tcl` runs three kinds of deck, each in its own folder under build/studies/drift_vs_bare_magfet/.

- Bare field model (bare.sp in this folder). The benches' field source sits between two grounded nets, with a fixed 10 uA through Vq, so only theta(T) varies. There is no amplifier and no model card. The deck has the field bench's sweep (85 down to 0 C in steps of 1 C, inside B at -0.1 and +0.1 T) and its tolerances, and echoes the current into Y per tesla at every degree. The script takes the box of those rows and holds it within 1 ppm/C of the deck's own figure.
- Fixed bias. The field bench with the fixed_bias fault's circuit in place of magamp_top (`study::fixed_bias` in studies/fit.tcl), so magamp_core alone runs from 15.93 uA into the 32-unit diode, and Iq is about 9.9 uA at every temperature. signoff's run of the fault itself, on the patched netlist of magamp_top, gives the same figures (the hand analysis, Field and offset benches against the hand analysis).
- Compensated. The field bench as it stands.

The last two run at every locked corner through the deck runner of the benches, with the corner's models, supply and passives, and report the bench's drift_ppm. The script exits non-zero when ngspice fails or prints an unreadable figure, or when a figure has the wrong sign.

## Results

The figures are `make studies` (which runs `tclsh studies/drift_vs_bare_magfet/run.tcl`) at commit d9e631f. The hand figures are the box column of `tclsh analysis/magamp.tcl` at the same commit.

| Case | Corner | Box, 0 to 85 C (ppm/C) | Hand analysis (ppm/C) | Over the bare model |
|---|---|---|---|---|
| bare field model | any | 4525.6 | 4525.6 | 1 |
| fixed bias | tt | 2782 | 2778 | 0.615 |
| fixed bias | ss_hot | 2776 | 2780 | 0.613 |
| fixed bias | ff_cold | 2780 | 2777 | 0.614 |
| fixed bias | ss_cold | 2776 | 2780 | 0.613 |
| fixed bias | ff_hot | 2769 | 2777 | 0.612 |
| compensated | tt | 1082 | 1115 | 0.239 |
| compensated | ss_hot | 1206 | 1168 | 0.266 |
| compensated | ff_cold | 932 | 1060 | 0.206 |
| compensated | ss_cold | 927 | 1029 | 0.205 |
| compensated | ff_hot | 1272 | 1208 | 0.281 |

| Corner | Iq, fixed bias (uA) | Iq, compensated (uA) | S, compensated (mV/T) |
|---|---|---|---|
| tt | 9.900 | 9.942 | -68.87 |
| ss_hot | 9.853 | 7.673 | -62.73 |
| ff_cold | 9.923 | 13.68 | -78.16 |
| ss_cold | 9.853 | 14.20 | -80.68 |
| ff_hot | 9.864 | 7.187 | -60.49 |

- The bare model gives the closed form of theta(T) alone to the first decimal.
- A fixed bias leaves 0.612 to 0.615 of the bare drift. The paper's halving holds for the slope at 300 K under its assumption that kp falls as T^-1.5, and the box of that law is 2322 ppm/C, which is 0.513 of the bare figure. The kit's kp falls only as T^-1.19, and the simulated fixed-bias figures lie within 8 ppm/C of the hand analysis's 2777 to 2780 ppm/C.
- The fixed-bias runs at ss_hot and ss_cold agree to every digit. They differ only in the passives and in the corner's own temperature, which the sweep replaces, and the fixed-bias core has no resistor in its DC path.
- The compensated amplifier spreads more widely than predicted, 927 to 1272 ppm/C against 1029 to 1208 ppm/C. It comes out 33 ppm/C better than predicted at tt, 102 and 128 ppm/C better at the cold corners, and 38 and 64 ppm/C worse at the hot ones. The generator's exponent, which the bias_exponent study measures, departs from its prediction in the same direction at tt, ff_cold and ff_hot. At ss_hot and ss_cold it lies within 0.004 of the prediction, so there the difference must come from elsewhere, and we did not separate it.
- The worst corner is ff_hot in both. Its 1272 ppm/C meets the 1500 ppm/C row with 15 % margin and misses the 1200 ppm/C that we design for.

The hand figures for the compensated case equal the drift row of the Budgets table in the hand analysis. Its Predictions table gave 1142 to 1343 ppm/C until it was brought up to the generator as built at 19 um, alongside this study.
