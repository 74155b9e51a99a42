# res_high_unit resistance and temperature coefficient

Rb of the bias generator is a series string of res_high_unit leaves. The leaf is one sky130_fd_pr__res_high_po body of width 1.41 um with an xpolycontact head at each end, and Magic extracts it as sky130_fd_pr__res_high_po_1p41 with l = 40 (the drawn body between the heads is 39.84 um, and Magic adds 0.16 um). The body terminal is the substrate, which the tile's ring ties to VSS.

## Choice of size

We use the kit's 1.41 um width. The 1p41 card models the unit as 254.77 ohm for the heads plus 230.05 ohm per um of body, and gives the body +514 ppm/C while the heads have no temperature term. A wide body matches better and is less sensitive to width loss than the 0.35 and 0.69 um sizes.

The length sets how many units make 35 to 40 kOhm. At l = 40 um a unit is 9.46 kOhm, so four units give 37.8 kOhm. That is 2.8 kOhm above the lower limit and 2.2 kOhm below the upper one. The heads are 2.7% of a unit, so the unit's coefficient stays within 3% of the body's. Two units of 80 um would make a tile nearly twice as tall, and eight units of 20 um would double the share of the heads.

## Results

`tclsh studies/res_high_unit/measure.tcl` writes build/studies/res_high_unit/unit.sp, runs one unit and a string of four twins in ngspice at tt with the kit's library, each fed with 5 uA (about 47 mV a unit), and reads both at 0, 27 and 85 C. It exits non-zero when the string at 27 C is outside 35 to 40 kOhm, or when ngspice prints no readable result for every temperature.

| Temperature (C) | Unit (ohm) | String of 4 (ohm) |
|---|---|---|
| 0 | 9340.7 | 37362.8 |
| 27 | 9459.8 | 37839.3 |
| 85 | 9771.1 | 39084.3 |

| Figure | Unit | String |
|---|---|---|
| slope at 27 C (ppm/C) | 498.5 | 498.4 |
| curvature (ppm/C^2) | 1.187 | 1.187 |
| box, 0 to 85 C (ppm/C) | 535.3 | 535.2 |

The slope and curvature are those of the parabola through the three points, relative to the value at 27 C. The box figure is (Rmax - Rmin) / (R(27 C) x 85 C), the method the drift rows use.

## Against the kit notes

The kit notes give +514 to +520 ppm/C for res_high_po. The body is 9202 ohm of the 9459.8 ohm unit at 27 C, so the unit's slope of 498.5 ppm/C is 512.5 ppm/C of the body alone, which agrees with the card's 514 ppm/C. The box figure is higher (535 ppm/C) because the card also has a tc2 of 1.22 ppm/C^2, which we see as 1.187 ppm/C^2 once it is diluted by the heads. Over 0 to 85 C the string's square, which sets the generator's current, therefore moves by about 2 x 535 = 1070 ppm/C.
