# Hand analysis of the MAGAMP

The MAGAMP turns a field normal to the die into input offset. The field model draws theta(T) B Iq / 2 out of X and delivers it into Y, the mirror copies the loss on X into Y, and the pair sees a current difference of theta B Iq. Referred to INP, as a source in series with it,

    Vosm = -theta(T) B Iq / gm1,   theta(T) = 0.03 /T x (T / 300 K)^-1.5

The sign follows the circuit. The quad's diode side (M3, on X) carries theta B Iq / 2 less, so its gate falls and M4 sinks less from Y, while the source delivers the same amount into Y. Y rises, M6 turns on harder and OUT falls. M2 (gate INP) drains into Y, and a fall of INP makes it carry more into Y, so a field out of the die acts as a fall of INP. The closed-loop output (R1 = 10 kOhm, R2 = 100 kOhm, gain 1 + R2 / R1 = 11) moves by 11 Vosm, down for a positive B. The generator sets Iq = 2 Ibias, and Ibias should rise as 1/kn to cancel the mobility drift of theta and of gm1.

Until commit 3b596ec this analysis carried the opposite sign. It said that the field acts as a rise of INP and gave +68.6 mV/T at the output, while the field bench gives -68.87 mV/T at tt. The sign was wrong in the analysis, not in the bench (the drift figures, which are taken on the magnitude, were not affected).

The analysis is Tcl in analysis/. `tclsh analysis/kit_fit.tcl` fits the kit's devices at their own operating points and writes analysis/kit.txt, which says that it is generated. `tclsh analysis/magamp.tcl` reads that file, prints the predictions, the sizing and the budgets, and exits non-zero when the file is missing, garbled or fitted at other sizes than analysis/design.tcl, when the sizing gives other sizes than that table, or when a budget misses its limit. `make analysis` (part of `make test`) first refits the kit into build/ and fails when the result differs from the committed file. Every figure below comes from `make analysis` at commit 3caef91, which resized OP1's pair and MB for the tiles, except the Sizing, Budgets and Generator as built sections, which are at commit 17b18f1, where the generator was built, and the Predictions section, which is `tclsh analysis/magamp.tcl` at commit d9e631f. The design variants were run on the code at b0b40d7, with the design table's values overridden in a separate Tcl session and the kit refitted for each. That code lacked the OP1 input-range budget and the gain corrections, neither of which enters the columns shown, and it still had one nfet_unit a side in OP1's pair and one unit in MB.

## Equations

The amplifier paper's Equations 1 to 3 are coded as printed (`hand::equation1` to `hand::equation3`), with the paper's gain factor K = kn / 2 and its constants C1 and C3. Our own forms use kn = mu Cox.

| Paper | Our form | They agree when |
|---|---|---|
| Equation 1, Vosm = C1 Kn B sqrt(Ids) / (2 sqrt(Kp) (W/L)m1) | \|Vosm\| = theta B Iq / gm1, gm1 = sqrt(2 kp (W/L)1 Iq / 2) | C1 Kn = 2 theta, Ids = Iq / 2, Kp = kp / 2 and W/L = 1 |
| Equation 2, Vosm = C3 B sqrt(Kn Ids) | the same with Kn = Kp | C3 = C1 / (2 W/L) |
| Equation 3, Ibias = ((sqrt A - 1) / sqrt A)^2 / (Rb^2 Kn (W/L)) | Ibias = 2 (1 - 1/sqrt A)^2 / (kn (W/L)1b Rb^2) | W/L is that of the narrower device, M1b |

The printed Equation 1 has (W/L)m1 outside the square root. At the paper's unity W/L the two readings coincide, and our form takes gm1 from the square law.

Equation 3 ignores thresholds. M2b's source sits at Ibias Rb above VSS, and its threshold rises with it (0.218 V/V at tt, from two fits at Vsb = 0.19 and 0.29 V). The analysis therefore solves

    Ibias Rb = Vgs1 - Vgs2,   Vgs = Vt + sqrt(2 I / (k W/L)),   Vt2 = Vt2(0.19 V) + 0.218 (Ibias Rb - 0.19 V)

which is a quadratic in sqrt(Ibias), and takes its larger root. Against an ngspice run of the generator at tt with an ideal OP1 and the same devices, it gives 4.513, 5.083 and 6.384 uA at 0, 27 and 85 C where the simulation gives 4.494, 5.081 and 6.359 uA. The test generator-second-simulation repeats the comparison at 27 C on every run of the suites.

## Kit fit

Each device is diode-connected and fed its own share of the design current at each corner's process, supply, res and cap, at 0, 27, 55 and 85 C. From gm and Vgs the script takes k = gm^2 / (2 I W/L) and Vt = Vgs - 2 I / gm, and fits k as a power of T and Vt as a line. It also records gds, Cgg and the gate-referred noise from 1 Hz to 100 kHz, the current of the start-up pull-up, one res_high_unit and one mim_unit.

| Device (tt) | W/L (um) | Current | k at 27 C (uA/V^2) | k exponent | Vt at 27 C (V) | Vt slope (mV/C) |
|---|---|---|---|---|---|---|
| M1, M2 | 16/4 | 5 uA | 58.3 | -1.195 | 1.014 | -1.75 |
| quad half | 2/4 | 1.25 uA | 204.9 | -1.208 | 0.533 | -0.74 |
| M6 unit | 4/4 | 2.5 uA | 211.8 | -1.266 | 0.527 | -0.75 |
| M3b, M4b, M5, M7 unit | 4/4 | 0.5 uA | 42.4 | -1.398 | 0.969 | -1.86 |
| M1b | 4/18 | 5 uA | 205.4 | -1.705 | 0.505 | -1.01 |
| M2b, Vsb = 0.19 V | 16/18 | 5 uA | 233.1 | -1.342 | 0.562 | -0.75 |

The pair's gm rises as I^0.604 between 2.5 and 10 uA, where a square-law device would give I^0.5. A res_high_unit is 9490 ohm at 27 C with tc1 = +495.7 ppm/C and tc2 = +1.19 ppm/C^2. The res_high_unit study gives +498.5 ppm/C from a parabola through 0, 27 and 85 C, so the two calculations of the coefficient agree within 0.6 %. A mim_unit is 53.0 fF (45.5 fF at cap low, 61.3 fF at cap high).

## Predictions

| Case | Exponent of Vosm in T | Slope at 300 K (ppm/C) | Box, 0 to 85 C (ppm/C) |
|---|---|---|---|
| bare MAGFET, theta alone | -1.5 | 5000 | 4526 |
| fixed bias, paper's assumption (Kp as T^-1.5) | -0.75 | 2500 | 2322 |
| fixed bias, kit exponents | -0.902 to -0.903 | 3007 to 3010 | 2777 to 2780 |
| compensated, paper's assumption (Iq as 1/Kn) | 0 | 0 | 0 |
| compensated, kit exponents | -0.326 (ss_cold) to -0.383 (ff_hot) | 1086 to 1276 | 1029 to 1208 |

| Law | Paper | Kit, tt | Kit, other corners |
|---|---|---|---|
| Vosm against Iq | Iq^0.5 | Iq^0.396 | Iq^0.395 to Iq^0.397 |
| Ibias from Equation 3 with kn and Rb | T^1.5 | T^1.383 | T^1.382 to T^1.385 |
| Ibias from the generator solve | T^1.5 | T^1.386 | T^1.314 (ff_hot) to T^1.453 (ss_cold) |
| Iq needed for zero drift | T^1.5 | T^2.277 | T^2.272 to T^2.283 |

The fixed-bias exponent is exactly half of the bare MAGFET's under the paper's assumption, so a fixed bias halves the slope at 300 K. The box figure of a power law is not linear in the exponent, and the box figures are 2322 against 4526 ppm/C.

### Where the kit moves the paper's conclusions

- The pair sits between moderate and strong inversion (2 I / gm = 0.208 V at tt), so gm goes as I^0.60 and the sensitivity as Iq^0.40, not as the square root of the bias current.
- kp falls as T^-1.19, not T^-1.5, so a fixed bias leaves 2778 ppm/C (box) rather than 2322.
- Because the sensitivity follows only 0.40 of the current's exponent, zero drift needs Iq as T^2.28. The 1/Kn generator gives T^1.31 to T^1.45. Rb's +496 ppm/C takes 0.32 from M1b's kn exponent of 1.71, so Equation 3 gives T^1.38, and the thresholds and M2b's body effect move the law by -0.07 to +0.07 over the corners. The compensated drift is therefore 1029 to 1208 ppm/C, where the paper expects near zero. At the sizes of commit 3caef91, with M1b at 4/18, the generator gave T^1.20 to T^1.36 and the drift was 1142 to 1343 ppm/C. This is in line with the first review's schematic figure of 1130 to 1200 ppm/C at tt, ss and ff.
- A longer M1b makes the law steeper (kn goes as T^-1.71 at Vov = 0.47 V in 4/18, against T^-1.21 in the quad), which is why M1b is long and driven hard.

## Sizing

The sizing recomputes every choice below from the fits and fails when analysis/design.tcl holds another value, because the kit fit is only valid at the table's sizes.

| Device | Size | Rule |
|---|---|---|
| M1, M2 | 4 pfet_unit each (16/4), n-well on the tail | kept from the architecture, checked by noise, offset and inversion |
| M3, M4 | 2 split-drain fingers each (quad_nfet_4) | kept, checked by noise |
| M5 | 20 pfet_unit (10 uA) | 2 x M3b |
| M6 | 12 nfet_unit (48/4, 30 uA) | same current density as the quad, for zero systematic offset |
| M7 | 60 pfet_unit (30 uA) | 6 x M3b |
| M3b, M4b | 10 pfet_unit each | fewest (even) units that leave 50 mV of tail and OP1 headroom at every corner |
| M1b | nfet 4/19 | length, in whole um up to the models' 20 um, whose current at tt lies nearest 5 uA |
| M2b | 4 nfet 4/19, A = 4 | fitted as one of its units at Ibias / 4 |
| Rb | 4 res_high_unit (37.96 kOhm at tt) | the only string length inside 35 to 40 kOhm |
| Cc | 12 mim_unit | fewest units, in steps of 4, with 60 degrees at every corner |
| OP1 pair | 2 nfet_half_unit a side (W/L 4/4 and 1.25 uA a side) | checked by OP1's output range, even for a common-centroid row |
| OP1 load | 12 pfet_unit a side | fewest units that keep the diode-side pair device 50 mV out of triode at every corner |
| OP1 tail | 5 nfet_unit (2.5 uA), gate on MB | |
| MB | 2 nfet_unit, diode-connected, fed by 2 pfet_unit on vbp | even, for the mirror rows it shares with OP1's tail and with M3b and M4b |
| MN, MD | 1 nfet 4/19 from OP1's output onto vbp, 10 pfet_unit diode on vbp | MN as M1b and MD as M3b, so that the level shifter has one state |
| start-up | pull-up of 3 pfet 0.42/19 in series (gates on VSS) against an nfet 4/19 on M1b's gate, driving a pull-down on vbp | pull-up at most 0.4 uA at every corner |
| Rz, Cz | 8 res_high_unit between the drains of M1b and M2b, 24 mim_unit from OP1's output to VSS | generator loop at least 45 degrees and 10 dB at every corner |

Four changes against the architecture come out of the sizing:

- OP1's NMOS pair leaves saturation when its output falls below about Vcm - Vt(pair). With M1b driven to 0.47 V of overdrive, Vcm is 0.98 V at tt and 1.05 V at ss_cold. At ss_cold the pair then needs its output at 0.436 V or above, while vbp sits at 0.424 V even with 10 source units. OP1 therefore drives the gate of MN, which pulls MD's current out of vbp. MN is M1b's size and carries Ibias into an MD as large as M3b, so OP1's output sits at M1b's gate voltage, 0.93 to 1.06 V. MN inverts the loop, so OP1's diode side takes M1b's drain and its output side M2b's drain.
- The same common mode squeezes OP1 from above. Its diode-side pair device needs VDD - Vsg(load) - (Vcm - Vgs(pair)) above its own overdrive, which one load unit leaves 97 mV short at ss_cold. A load of 12 units a side, near weak inversion, leaves 69 mV.
- OP1's tail needs a gate voltage of its own, because a tail mirrored from M1b's gate would carry M1b's 0.47 V of overdrive and sit in triode. MB provides it from two more units on vbp.
- The closed-loop benches bias INP at 0.10 V instead of 0.15 V. With res low at ss_cold, Ibias is 6.6 uA, and at 0.15 V M5 is left only 7 mV above its Vdsat even with 10 source units, against the 50 mV we require. At 0.10 V it has 57 mV.

The generator's loop is not modelled here. A transistor-level run in the review of this analysis found it unstable as sized, with no compensation, and the start-up pull-down must act on vbp, not on MN's gate (doc/design_review.rst, review of the hand analysis). The block netlist keeps the level shifter and settles the compensation (Generator as built, below).

## Budgets

| Budget | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Worst margin |
|---|---|---|---|---|---|---|---|
| Ibias (uA) | | 5.05 | 5.00 | 6.01 | 6.46 | 4.62 | |
| supply current (uA) | at most 150 | 59.3 | 58.6 | 70.7 | 75.7 | 54.2 | 74.3 uA at ss_cold |
| DC gain (dB) | at least 60 | 74.6 | 73.4 | 75.1 | 75.5 | 73.1 | 13.1 dB at ff_hot |
| phase margin (deg) | at least 50 | 71.7 | 75.2 | 67.3 | 67.7 | 75.3 | 17.3 deg at ff_cold |
| drift (ppm/C) | at most 1500 | 1115 | 1168 | 1060 | 1029 | 1208 | 292 ppm/C (19 %) at ff_hot |
| offset sigma (mV) | at most 4 | 1.60 | 1.60 | 1.59 | 1.57 | 1.62 | 2.38 mV at ff_hot |
| noise, 1 to 100 kHz (uVrms) | at most 50 | 37.5 | 39.9 | 35.7 | 35.7 | 39.8 | 10.1 uVrms at ss_hot |
| M5 headroom above Vdsat (mV) | at least 50 | 324 | 192 | 458 | 61 | 231 | 10.9 mV at ss_cold |
| OP1 pair saturation at its output (mV) | at least 50 | 574 | 546 | 578 | 613 | 511 | 461 mV at ff_hot |
| OP1 pair saturation at its diode side (mV) | at least 50 | 345 | 193 | 470 | 62 | 245 | 12.4 mV at ss_cold |
| OP1 tail above Vdsat (mV) | at least 50 | 190 | 225 | 193 | 204 | 212 | 140 mV at tt |
| M1, M2 at 2 I / gm (mV) | at least 150 | 208 | 231 | 210 | 218 | 222 | 58 mV at tt |
| M1b overdrive (mV) | at least 300 | 484 | 566 | 483 | 510 | 534 | 183 mV at ff_cold |
| start-up branch, running (uA) | at most 0.5 | 0.19 | 0.11 | 0.32 | 0.11 | 0.14 | 0.19 uA at ff_cold |

The table is `make analysis` at the commit that built the generator (Generator as built, below). The field offset referred to INP is -6.23 mV/T at tt, which is -68.6 mV/T at the output, so a field out of the die lowers the output (the sign was corrected at commit 3b596ec, see the top of this note). The first review's run gave 67.1 mV/T at the earlier sizes.

| Budget | Design-review case it answers |
|---|---|
| supply current | minor, supply-current factors |
| DC gain | minor, the Middlebrook probe returns A beta |
| phase margin | serious, Cc sized at the slowest corner |
| drift, M1b overdrive | serious, generator in moderate inversion |
| noise | minor, the quad halves give most of the noise |
| M5 headroom | serious, pair n-well on VDD puts M5 in triode |
| OP1 saturation at both sides and tail | minor, OP1's range at ss, 0 C, 1.62 V |

How the budgets are estimated:

- Supply current is Ibias x (2 + 2 + 6 + 0.5 + 12/10) plus the start-up pull-up's current, where 12/10 is MB's feed and MD on vbp.
- Gain is gm1 / (gds2 + gds4) x gm6 / (gds6 + gds7 + 1 / (R1 + R2)). The pair's gds is taken at Vsd = 0.63 V, the others at Vds = Vgs in the fit jig. M6 carries M7's current less what R2 takes with the output at mid-supply.
- Phase margin comes from the loop gain at its unity crossing, with the dominant and non-dominant poles of Miller compensation, the right half-plane zero gm6 / Cc, the mirror pole and zero at X, and the input pole of R1 || R2 with the pair's gate capacitance. Junction and wiring capacitances are left out.
- Noise adds the pair's gate noise and the eight quad halves' noise referred through (gm_half / gm1)^2, all at the fit jig's currents.
- Offset sigma takes the kit's Pelgrom threshold sigma of the pair devices and of the quad halves, referred the same way.

## Size changes for the tiles

Two sizes were changed so that every matched group can be drawn as a tile.

- OP1's pair had one nfet_unit a side. A common-centroid pair is laid A B B A, so one unit a side cannot be centred. The pair is now 2 nfet_half_unit a side (nfet_01v8, W = 2 um, L = 4 um each), which keeps W/L at 4/4 and the current density of each side.
- MB had one nfet_unit fed by one pfet_unit on vbp. An interdigitated mirror row holds at most one odd count. OP1's tail (5 units) shares one nfet mirror tile with MB, and MB's feed shares the vbp pfet mirror tile with M3b, M4b and MD, so MB and its feed are now 2 units each. The nfet mirror tile then holds 2 and 5 units, and the pfet mirror tile 10, 10, 2 and 1.

The kit fits the pair as one 2/4 device at Ibias / 8, which is the current of one half unit, and the budgets take two of them a side. Against the old 4/4 fit, the models' W = 2 um bins raise the pair's Vt at 27 C by 3.6 to 6.1 mV and lower its k by 2.4 to 3.8 %. The higher Vt adds 3.4 to 6.8 mV to both OP1 saturation margins, because each of them holds the pair's Vt and not its overdrive. The tail node falls by the rise in Vgs, and OP1's tail margin loses 5.1 to 8.9 mV. MB's second feed unit adds Ibias / 10 to the supply current.

Two full nfet_unit a side (8/4 a side) were tried first. That pair sits deeper in moderate inversion, where its fitted Vt = Vgs - 2 I / gm at tt is 20 to 23 mV below that of the old 4/4 fit, and OP1's diode-side margin fails at ss_cold. Fitted as one 8/4 device at Ibias / 4 (`make analysis` with that pair in the design table and the kit refitted, on the analysis code of 56883a5 with the MB change of this section), the margin is 41.0 mV against its limit of 50 mV. Fitted as one 4/4 unit at Ibias / 8, in the same way as the present pair (op1_unit_width set to 4 in a separate Tcl session and the kit refitted), it is 45.0 mV.

The worst value of every budget over the five corners is given below with its margin. Before is `make analysis` at commit 56883a5, and after is the run named at the top.

| Budget | Worst before | Margin before | Worst after | Margin after |
|---|---|---|---|---|
| supply current (uA) | 70.8 (ss_cold) | 79.2 | 71.4 (ss_cold) | 78.6 |
| DC gain (dB) | 73.1 (ff_hot) | 13.1 | 73.1 (ff_hot) | 13.1 |
| phase margin (deg) | 67.3 (ff_cold) | 17.3 | 67.3 (ff_cold) | 17.3 |
| drift (ppm/C) | 1343 (ff_hot) | 157 | 1343 (ff_hot) | 157 |
| offset sigma (mV) | 1.62 (ff_hot) | 2.38 | 1.62 (ff_hot) | 2.38 |
| noise, 1 to 100 kHz (uVrms) | 39.9 (ff_hot) | 10.1 | 39.9 (ff_hot) | 10.1 |
| M5 headroom above Vdsat (mV) | 56.7 (ss_cold) | 6.7 | 56.7 (ss_cold) | 6.7 |
| OP1 pair saturation at its output (mV) | 85.5 (ff_hot) | 35.5 | 89.6 (ff_hot) | 39.6 |
| OP1 pair saturation at its diode side (mV) | 63.4 (ss_cold) | 13.4 | 69.2 (ss_cold) | 19.2 |
| OP1 tail above Vdsat (mV) | 184.3 (tt) | 134.3 | 177.6 (tt) | 127.6 |
| M1, M2 at 2 I / gm (mV) | 208.4 (tt) | 58.4 | 208.4 (tt) | 58.4 |
| M1b overdrive (mV) | 467.6 (ff_cold) | 167.6 | 467.6 (ff_cold) | 167.6 |
| start-up branch, running (uA) | 0.30 (ff_cold) | 0.20 | 0.30 (ff_cold) | 0.20 |

## Generator as built

The block netlist (design/magamp_bias.spice) keeps the level shifter. Four things changed against the sizing above while it was written, each found in transistor-level runs of the generator made apart from the project with the tile netlists, and the last one is recorded in doc/design_review.rst (review of the generator).

- M2b was fitted as one 16/18 device, while the tile builds it from four 4/18 units, whose model bin gives a lower k. Fitted as one unit at Ibias / 4, the predicted current at 18 um fell from 5.08 to 4.74 uA, against 4.62 uA in the transistor-level run, and the sizing's length rule moved to 19 um. M1b, M2b and the long leaf are now 19 um, and the prediction is 5.05 uA.
- With MD of one unit, the level shifter had a second DC state at high current (at ff_cold, 104 uA from VDD into the generator alone, D1 at 1.78 V). OP1's common mode rises with the current until its output can no longer fall below MN's threshold, so MN stays on. MD now has as many units as M3b and MN is M1b's size. A high-current state would then need OP1's output above M1b's gate, which the pair cannot deliver from its input, and runs from 15 initial guesses a corner reach one state.
- The loop had 82 to 95 dB of DC gain and three slow nodes, M2b's drain and OP1's output (both of high impedance) and vbp (the gates of 102 pfet units). With MD of one unit, no capacitor alone gave a crossing below 1 MHz (up to 80 pF on OP1's output, 16 pF on M2b's drain, ideal elements in a probe). Rz between the drains of M1b and M2b sets the gain at M2b's drain to about gm(M4b) Rz, so the loop has about 36 dB and Cz on OP1's output becomes the dominant pole.
- The start-up sense was a 4/4 nfet, which let go of vbp when Ibias reached about 50 nA. The generator then crept up through OP1, whose tail it feeds itself, and missed its DC current 100 us after a 10 us ramp at ss_hot, ss_cold and ff_hot. A 4/19 sense keeps the pull-down on until Ibias passes about the pull-up's current (210 to 530 nA in the review of the generator), and OP1's tail is then large enough to bring the loop to its state within 35 us. Without the branch the generator does not start at all.

The compensations tried (phase and gain margin of the worst corner, Middlebrook injection at MN's gate, MD of 10 units), some with the amplifier's 80 pfet units on vbp:

| Compensation | Load on vbp | DC loop gain | Phase margin | Gain margin |
|---|---|---|---|---|
| none | none | 82 to 86 dB | unstable | |
| Cz 12 units on OP1's output | none | 82 to 86 dB | unstable | |
| Rz of 4 res_high_unit | none | 29 to 31 dB | 41.6 deg | 6.2 dB |
| Rz of 4 units, Cz 12 units | amplifier | 29 to 31 dB | 87.7 deg | 14.8 dB |
| Rz of 8 units, Cz 24 units (chosen) | amplifier | 35 to 37 dB | 75.8 deg | 13.2 dB |
| Rz of 16 units, Cz 24 units | amplifier | 41 to 43 dB | 34.6 deg | 6.0 dB |
| Rz of 16 units, Cz 48 units | amplifier | 41 to 43 dB | 66.0 deg | 10.6 dB |

Rz carries OP1's offset divided by its own value, so it turns OP1's offset into an Ibias error. The review measured 5.3 to 6.0 % for 2 mV with 4 units, and 8 units halve that. The rows with 16 units would halve it again but need 48 MiM units for 10.6 dB.

### Simulated against the hand analysis

`make op` (benches/op.tcl) runs `.op` of magamp_top in the closed-loop set-up at every corner and prints every device's region and Vds - Vdsat beside the budgets of the table above. It fails when a device other than a dummy or the start-up branch leaves saturation, when a budget misses its limit, when Ibias at tt lies more than 3 % from the hand value, or when one of 15 initial guesses a corner reaches another Ibias than the plain operating point by more than 1 %. The figures below are `make op` and `make loop` at commit 17b18f1. The spread over the 15 guesses is at most 0.037 % (ss_cold).

| Corner | Ibias (uA) | hand | supply (uA) | hand | M5 headroom (mV) | hand | OP1 output side (mV) | hand | OP1 diode side (mV) | hand | OP1 tail (mV) | hand | M1b overdrive (mV) | hand | M1, M2 at 2 I / gm (mV) | hand |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.977 | 5.053 | 58.5 | 59.3 | 378 | 324 | 599 | 574 | 394 | 345 | 208 | 190 | 459 | 484 | 209 | 208 |
| ss_hot | 4.850 | 5.001 | 57.1 | 58.6 | 254 | 192 | 578 | 546 | 250 | 193 | 232 | 225 | 537 | 566 | 232 | 231 |
| ff_cold | 5.951 | 6.013 | 69.9 | 70.7 | 515 | 458 | 608 | 578 | 525 | 470 | 216 | 193 | 458 | 483 | 211 | 210 |
| ss_cold | 6.162 | 6.464 | 72.6 | 75.7 | 123 | 61 | 654 | 613 | 130 | 62 | 219 | 204 | 475 | 510 | 218 | 218 |
| ff_hot | 4.516 | 4.624 | 53.1 | 54.2 | 292 | 231 | 537 | 511 | 298 | 245 | 221 | 212 | 510 | 534 | 223 | 222 |

Ibias at tt is 1.5 % under the hand value, and 4.7 % under at ss_cold, where Rz carries the most of OP1's offset (doc/design_review.rst, review of the generator). The headroom budgets are conservative by 50 to 70 mV, most at ss_cold, where they are tightest. The hand analysis subtracts the fitted square-law overdrive, while the simulator reports BSIM's Vdsat, which is lower for devices near weak inversion such as M5's units at 0.6 uA; we did not separate the difference further. The least saturation margin of any device is MN's, 26 mV at ss_cold, for which the hand analysis has no budget.

| Corner | generator phase margin (deg) | gain margin (dB) | startup error, 10 us ramp (%) | 10 ms ramp (%) | with 1 GOhm on OP1's output, 10 us (%) | 10 ms (%) |
|---|---|---|---|---|---|---|
| tt | 85.3 | 14.5 | 0.002 | 0.012 | 0.074 | 0.060 |
| ss_hot | 96.0 | 15.4 | 0.003 | 0.013 | 0.082 | 0.098 |
| ff_cold | 75.8 | 13.2 | 0.001 | 0.008 | 0.057 | 0.041 |
| ss_cold | 82.6 | 13.4 | 0.001 | 0.001 | 0.059 | 0.029 |
| ff_hot | 95.2 | 15.7 | 0.002 | 0.004 | 0.084 | 0.093 |

The margins and start-up errors are `signoff run signoff/magamp.toml` at commit 17b18f1. The errors with the leakage resistor are mostly the shift of the DC point that 1 GOhm itself causes, since the bench compares against the DC value without it.

### Small-signal benches against the hand analysis

The benches loopgain, noise and psrr measure the schematic of magamp_top at every corner. The simulated figures are `signoff run signoff/magamp.toml` at commit 13df851, read from each run's log under build/signoff/magamp/spec/. The hand figures are `make analysis` at the same commit, which added the amplifier's unity-gain frequency, the noise from 1 kHz and the supply rejection to the analysis. The ratio is simulated over hand, taken between linear values for the figures in dB.

| Corner | DC gain (dB) | hand | ratio | phase margin (deg) | hand | ratio | loop crossing (MHz) | hand | ratio | unity-gain frequency (MHz) | hand | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.91 | 74.55 | 0.93 | 73.57 | 71.67 | 1.03 | 0.942 | 1.063 | 0.89 | 5.94 | 6.22 | 0.96 |
| ss_hot | 72.31 | 73.37 | 0.88 | 76.72 | 75.17 | 1.02 | 0.726 | 0.831 | 0.87 | 5.00 | 5.31 | 0.94 |
| ff_cold | 75.34 | 75.14 | 1.02 | 69.97 | 67.32 | 1.04 | 1.281 | 1.432 | 0.89 | 7.43 | 7.65 | 0.97 |
| ss_cold | 75.76 | 75.47 | 1.03 | 70.55 | 67.66 | 1.04 | 1.296 | 1.489 | 0.87 | 7.63 | 8.02 | 0.95 |
| ff_hot | 71.85 | 73.12 | 0.86 | 76.65 | 75.25 | 1.02 | 0.700 | 0.798 | 0.88 | 4.80 | 5.11 | 0.94 |

| Corner | noise, 1 Hz to 100 kHz (uVrms) | hand | ratio | noise, 1 kHz to 100 kHz (uVrms) | hand | ratio | PSRR at 1 kHz (dB) | hand | ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 37.98 | 37.47 | 1.01 | 31.26 | 30.81 | 1.01 | 118.1 | 109.1 | 2.83 |
| ss_hot | 40.48 | 39.85 | 1.02 | 33.71 | 33.12 | 1.02 | 104.6 | 107.6 | 0.71 |
| ff_cold | 36.96 | 35.67 | 1.04 | 30.11 | 29.18 | 1.03 | 116.2 | 108.5 | 2.42 |
| ss_cold | 37.66 | 35.74 | 1.05 | 30.62 | 29.22 | 1.05 | 88.4 | 108.5 | 0.10 |
| ff_hot | 39.93 | 39.81 | 1.00 | 33.37 | 33.12 | 1.01 | 115.2 | 107.7 | 2.36 |

Gain, phase margin, crossing and noise agree within 14 %. The loop crosses 11 to 13 % lower than predicted at every corner, and the phase margin is 1.4 to 2.9 degrees better for it. We did not separate how much of this comes from the capacitances that the hand model leaves out (junctions, M6's gate-drain overlap beside Cc, the MiM array's plate to substrate) and how much from the pair's gm. The amplifier's unity-gain frequency is only about six times the loop crossing, not eleven, because the second pole (3.8 MHz at tt in the hand model) lies below it. The noise from 1 kHz is 82 % of the noise from 1 Hz at every corner, so flicker noise below 1 kHz adds little.

The supply rejection is the one figure that differs by more than 20 %. The hand model takes VBP to follow VDD exactly, so that the supply reaches OUT only through M7's output conductance. Two probe runs of benches/psrr.sp at tt and ss_cold, kept out of the project, show where that fails:

- With the generator in place, VBP follows VDD at 1 kHz by 0.9955 V/V at tt and 0.990 V/V at ss_cold.
- With the core's VBP driven from an ideal source that follows VDD exactly (magamp_bias still present, its VBP left open), the rejection at 1 kHz is 109.5 dB at tt, where the hand model gives 109.1 dB, and 87.4 dB at ss_cold.

At tt, then, the model holds, and the generator's small shortfall in following VDD lifts the rejection by a further 9 dB, which we read as a partial cancellation against gds7 that depends on the corner. At ss_cold the loss lies in the core. In the runs with VBP following VDD exactly, X moves by 7.2 mV per volt of supply at ss_cold against 1.2 mV at tt, so the tail current follows VDD far more there, and M5 sits at its least headroom of any corner (123 mV above Vdsat in `make op`). The hand model has no path through the tail, which it takes as rejected by the quad's mirror. Every corner still meets the stretch row of 60 dB by 28 dB or more.

### Field and offset benches against the hand analysis

The field bench (benches/field.sp) and the offset bench (benches/offset.sp) measure the schematic of magamp_top. The simulated figures are `signoff run signoff/magamp.toml` at commit 8ff6b4f, read from each run's log under build/signoff/magamp/spec/ and, for the fixed bias, under build/signoff/magamp/faults/fixed_bias/. The hand figures are `make analysis` at the same commit. The sensitivity is the closed-loop output's, 11 Vosm in the hand analysis, at 27 C at every corner, whatever the corner's own temperature. The hand drift is the box figure of the swept sensitivity (the Budgets table), and the fixed-bias drift is that of the fixed_kit rows of the predictions, with Iq held at 2 x 5 uA (the fixed_bias fault holds it at 9.85 to 9.92 uA).

| Corner | sensitivity at 27 C (mV/T) | hand | ratio | drift (ppm/C) | hand | ratio | fixed-bias drift (ppm/C) | hand | ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | -68.87 | -68.56 | 1.005 | 1082.1 | 1115 | 0.970 | 2781.7 | 2778 | 1.001 |
| ss_hot | -62.73 | -62.33 | 1.006 | 1206.3 | 1168 | 1.033 | 2775.8 | 2780 | 0.998 |
| ff_cold | -78.16 | -77.20 | 1.012 | 931.1 | 1060 | 0.878 | 2779.5 | 2777 | 1.001 |
| ss_cold | -80.68 | -80.11 | 1.007 | 927.5 | 1029 | 0.901 | 2775.8 | 2780 | 0.998 |
| ff_hot | -60.49 | -60.16 | 1.005 | 1271.8 | 1208 | 1.053 | 2768.6 | 2777 | 0.997 |

The sensitivity agrees within 1.3 % at every corner and has the hand analysis's sign. `tests/field.test` holds it at tt within 5 %. The fixed-bias drift agrees within 0.3 %, which confirms the pair's fitted temperature law (kp as T^-1.19, so gm1 at a fixed current as T^-0.60). The compensated drift departs by up to 12 %. It is lower than predicted at the cold corners and higher at the hot ones, and so spreads more across the corners than the hand analysis has it, with the worst at ff_hot in both. The compensated figure is the small remainder of two opposing laws, the mobility's and the bias current's, so an error of 0.02 in the fitted bias exponent alone moves it by about 5 %. The bias-exponent study (below) compares that law directly. The simulated 1272 ppm/C at ff_hot leaves 15 % to the 1500 ppm/C row, short of the 20 % that we design for.

The offset sigma at tt is 1.708 mV over the row's 40 fixed-seed samples (mean -0.54 mV) against the hand analysis's 1.60 mV, a ratio of 1.07. The 95 % interval of a sigma from 40 samples is 0.82 to 1.28 times the figure (chi-square with 39 degrees of freedom), so 1.40 to 2.19 mV, and the hand figure lies inside it. `signoff sim signoff/magamp.toml offset --corner tt --schematic --samples 300` at commit 8ff6b4f gave 1.510 mV (95 % interval 1.40 to 1.64 mV), which is 0.94 times the hand figure. Note that the 40-sample run sits 13 % above the 300-sample one, within its own interval. The offset without mismatch is -0.19 mV, which is mostly the open-loop gain's share of OUT (0.9 V over about 5000).

### Studies against the hand analysis

Three studies in studies/ hold the laws behind the drift to simulation. Each has its own report, and every simulated figure below is `make studies` at commit d9e631f, with the hand figures of `tclsh analysis/magamp.tcl` at the same commit. None of them gates CI. Their fits and readers are tested in `tests/studies.test`.

| Figure | Prediction | Paper | Simulated |
|---|---|---|---|
| exponent of the field sensitivity in Iq, tt, 27 C, Iq 5 to 20 uA (the kit fit's span) | 0.396 | 0.5 | 0.399 |
| the same, Iq 3.15 to 10 uA | 0.396 | 0.5 | 0.332 |
| box drift of the bare field model (ppm/C) | 4526 | | 4525.6 |
| box drift with a fixed bias, over the corners (ppm/C) | 2777 to 2780 | 2322 | 2769 to 2782 |
| fixed bias over bare | 0.614 | 0.5 (slope), 0.513 (box) | 0.612 to 0.615 |
| box drift, compensated, over the corners (ppm/C) | 1029 to 1208 | 0 | 927 to 1272 |
| exponent of Ibias in T, tt | 1.386 (generator solve), 1.383 (Equation 3) | 1.5 | 1.402 |
| the same, over the corners | 1.314 (ff_hot) to 1.453 (ss_cold) | 1.5 | 1.306 (ff_hot) to 1.460 (ff_cold) |

- The sensitivity law holds over the span on which the kit fit takes the pair's gm. Below 5 uA the pair leaves strong inversion (2 I / gm is 0.144 V at 3.15 uA), and the exponent falls further from the paper's square root. Below 8/3 uA the loop opens, because M7's 3 Iq cannot carry the feedback network's 8 uA.
- A fixed bias leaves 0.61 of the bare drift, not half, because the kit's kp falls as T^-1.19 rather than T^-1.5.
- The generator solve predicts the bias exponent within 0.027 at every corner. At ss_hot and ss_cold, where it agrees within 0.004, the compensated drift still differs by +3 % and -10 %, and we did not separate the cause.

## Unmet sizing target

We design for 20 % margin to the drift row, which is 1200 ppm/C. At the sizes of commit 3caef91 (M1b at 4/18) the prediction was 1343 ppm/C at ff_hot, 1316 at ss_hot and 1240 at tt, a margin of 10 %. With the generator as built the prediction is 1208 ppm/C at ff_hot (Budgets), 8 ppm/C short of the target, and the field bench gives 1272 ppm/C there, a margin of 15 % (Field and offset benches against the hand analysis). The binding row of 1500 ppm/C is met at every corner. The review of this analysis simulated the generator and amplifier operating points at the earlier sizes over 0 to 85 C and found 1240 ppm/C at tt as predicted, but 1423 ppm/C at ff_hot and 1365 at ss_hot, which leaves 5 % at ff_hot. None of the variants below reaches 1200 ppm/C at every corner while holding the other budgets.

| Pair units | A | M1b W/L | Rb units | Ibias at tt (uA) | Ibias law | Worst drift (ppm/C) | Worst M5 headroom (mV) | Worst OP1 saturation (mV) | Worst noise (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| 4 | 4 | 4/18 | 4 | 5.08 | T^1.284 | 1343 (ff_hot) | 57 | 86 | 39.9 |
| 4 | 4 | 4/20 | 4 | 5.73 | T^1.343 | 1259 (ff_hot) | 34 | 27 | 39.4 |
| 4 | 4 | 3/16 | 4 | 6.56 | T^1.326 | 1269 (ff_hot) | 3 | -44 | 38.9 |
| 4 | 4 | 2/8 | 4 | 5.09 | T^1.156 | 1506 (ff_hot) | 50 | 95 | 40.1 |
| 4 | 4 | 4/20 | 5 | 3.54 | T^1.225 | 1445 (ff_hot) | 120 | 134 | 41.3 |
| 4 | 8 | 4/10 | 4 | 4.67 | T^0.950 | 1706 (ff_hot) | 76 | 224 | 40.3 |
| 4 | 16 | 4/8 | 4 | 5.33 | T^0.842 | 1803 (ff_hot) | 55 | 244 | 39.8 |
| 2 | 4 | 4/18 | 4 | 5.08 | T^1.284 | 1247 (ff_hot) | -31 | 86 | 53.7 |
| 6 | 4 | 4/18 | 4 | 5.08 | T^1.284 | 1400 (ff_hot) | 97 | 86 | 34.7 |
| 8 | 4 | 4/18 | 4 | 5.08 | T^1.284 | 1443 (ff_hot) | 122 | 86 | 31.9 |

Every variant uses 10 source units. A steeper law needs more overdrive in M1b, which lifts OP1's input and the current at ss_cold, and a pair in stronger inversion costs noise and tail headroom. The architecture's later study of a PTAT share subtracted from the 1/Kn current is the way to more margin, and the stretch row of 500 ppm/C needs it in any case.

## Limits of the analysis

- Every device follows the square law about its own fitted point. Currents away from the jig's use sqrt(I) scaling, except the pair's gm, which uses the kit's I^0.60.
- gds other than the pair's is taken at Vds = Vgs, and noise at the jig's currents, not at each corner's Ibias.
- The generator's loop gain and the start-up transient are not modelled.
- OP1's offset, the finite gain of OP1 and mirror errors from Vds differences are left out.
- The start-up branch is sized for its running current only. Whether it starts the generator is for the startup bench.
- Gain, phase margin, noise, supply rejection, field sensitivity, drift and offset sigma are held against the schematic above.
- The supply rejection has no path through the tail current and takes VBP to follow VDD exactly.
