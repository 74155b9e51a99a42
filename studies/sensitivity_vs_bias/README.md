# Field sensitivity against the bias current

The paper's Equation 1 has the field offset grow as the square root of the bias current. The hand analysis predicts Iq^0.396 at tt instead, because the input pair sits in moderate inversion and its gm rises as I^0.604 (Predictions, and Where the kit moves the paper's conclusions). This study measures the exponent on the schematic.

## Set-up

`tclsh studies/sensitivity_vs_bias/run.tcl` writes the field bench with the fixed_bias fault's circuit in place of magamp_top, so that magamp_core alone is fed from a diode of the 32 pfet units of mirror_pfet_10_10_2_10 and an ideal current Ifix. The fault patches magamp_top's netlist, while the study's deck holds the same circuit as a subcircuit of its own (`study::fixed_bias` in studies/fit.tcl). M5 has 20 of those units, so Iq is 20/32 of Ifix at every temperature. The script turns Ifix into a parameter and runs the bench at the locked tt corner through the deck runner of the benches, as signoff would. The field source, the tolerances and the sweep are the bench's own, and S is the output's change per tesla at 27 C between -0.1 and +0.1 T.

A first control block takes the gm of M1 (the four pfet units on INN) from the operating point at 27 C and then clears its plot, so the bench's sweep runs as it stands. Each point then carries a second calculation, 11 theta(27 C) Iq / gm1, which is the hand analysis's field offset with the simulated gm, referred to the output.

Iq is set from 3.15 to 20 uA, a third of an octave apart. Below 8/3 uA M7's 3 Iq cannot supply the 8 uA that R1 and R2 take with the output at mid-supply, so the loop opens. In a trial run of the same deck at Iq = 2.5 uA, which is not kept, S came out as -0.01 mV/T. The sweep goes on past 10 uA because the kit fit takes the pair's gm law at 2.5, 5 and 10 uA a side, which is Iq from 5 to 20 uA.

The script exits non-zero when ngspice fails or prints an unreadable figure, when the measured Iq lies more than 3 % from its set value, or when S lies more than 5 % from the second calculation, which is what an open loop gives. Each run has its own folder under build/studies/sensitivity_vs_bias/.

## Results

The figures are `make studies` (which runs `tclsh studies/sensitivity_vs_bias/run.tcl`) at commit d9e631f.

| Iq set (uA) | Ifix (uA) | Iq (uA) | S (mV/T) | gm1 (uS) | 11 theta Iq / gm1 (mV/T) | ratio | fixed-bias drift (ppm/C) |
|---|---|---|---|---|---|---|---|
| 3.15 | 5.04 | 3.137 | -46.848 | 21.76 | -47.546 | 0.9853 | 2445 |
| 3.97 | 6.352 | 3.953 | -50.191 | 25.83 | -50.464 | 0.9946 | 2487 |
| 5.00 | 8 | 4.977 | -53.781 | 30.42 | -53.946 | 0.9969 | 2560 |
| 6.30 | 10.08 | 6.269 | -57.999 | 35.57 | -58.116 | 0.9980 | 2638 |
| 7.94 | 12.7 | 7.898 | -62.993 | 41.29 | -63.082 | 0.9986 | 2713 |
| 10.0 | 16 | 9.943 | -68.871 | 47.56 | -68.94 | 0.9990 | 2783 |
| 12.6 | 20.16 | 12.52 | -75.793 | 54.44 | -75.847 | 0.9993 | 2844 |
| 15.9 | 25.44 | 15.79 | -83.949 | 61.99 | -83.989 | 0.9995 | 2893 |
| 20.0 | 32 | 19.84 | -93.306 | 70.11 | -93.334 | 0.9997 | 2930 |

The exponent is the least-squares slope of ln |S| on ln Iq, with Iq as measured.

| Span of set Iq | Points | Exponent of S | Exponent of 11 theta Iq / gm1 | Hand analysis, kit at tt | Paper |
|---|---|---|---|---|---|
| 3.15 to 10 uA | 6 | 0.332 | 0.322 | 0.396 | 0.5 |
| 5 to 20 uA | 7 | 0.399 | 0.397 | 0.396 | 0.5 |

- Over the span on which the kit fit takes its gm law, the bench gives Iq^0.399 against the predicted Iq^0.396.
- Over 3 to 10 uA the exponent is 0.332. Between neighbouring points it rises steadily, from 0.30 at the lowest pair of points to 0.46 at the highest, as the pair moves toward strong inversion. M1's 2 I / gm, from the table, is 0.144 V at the lowest point, under the 150 mV that the design asks of the pair, and 0.283 V at the highest. The second calculation falls in the same way (0.322), so the lower exponent belongs to the pair and not to the bench.
- The bench reads 1.5 % below the second calculation at 3.15 uA and within 0.6 % of it from 5 uA up. We did not trace that difference.
- No span reaches the paper's square root.

The last column is the bench's own drift figure at each fixed current. It rises with Iq, and at the 16 uA point it is 2783 ppm/C, against 2782 ppm/C for the fixed_bias fault's 15.93 uA.
