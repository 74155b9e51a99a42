# Matching of the ABBA pair and the 4 : 4 mirror

Two benches measure the random mismatch of the catalogue's matched tiles. They are run by signoff under the rows `pair_offset_sigma` (binding, at most 1.0 mV) and `mirror_error_sigma` (stretch, at most 1.0 %), each as the sigma of 40 fixed-seed samples at tt.

## Benches

The pair bench (benches/tiles/pair.sp) measures the input offset of abba_pfet_8.

- An ideal 10 uA source feeds S from vdd, and gate A is held at 0.3 V.
- Both drains are held at 0 V by zero-volt sources, which also sense the drain currents.
- Gate B is driven by a behavioural source that nulls the difference of the two drain currents with a gain of 1 GV/A, so the printed `vos_mv` is v(gb) - v(ga).

At the nominal point S sits at 1.44 V and every unit carries 0.625 uA with Vsd = 1.44 V against a Vdsat of 0.13 V.

The mirror bench (benches/tiles/mirror.sp) measures the output current error of mirror_nfet_4_4.

- 10 uA flows into DA, which is tied to G. S and VSS are at 0 V.
- A unity VCVS holds DB at v(DA), so both halves see the same Vds.
- The bench prints `error_pct` = 100 (I(DB) / I(DA) - 1).

At the nominal point v(DA) is 0.681 V and every unit carries 2.5 uA.

The pair loop is bounded by a tanh to 0.5 V either side of gate A. Without the bound, 32 of the 40 extracted samples settled with gate B near 2.29 kV, where GIDL of the off B devices carries the current difference. The bench also prints an error instead of the figure when the residual current difference exceeds 1 nA, which voids the run.

## How mismatch is applied

signoff includes the kit's combined models (libs.tech/combined) with `MC_MM_SWITCH=1`, `mismatch_factor=1` and `.option seed=N` for sample N. In those models every instance of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 draws its own threshold shift in delvto:

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

The nfet card multiplies this term by its geometry factor, which is 1.037 at W = L = 4 um. The kit's oxide-thickness mismatch term is commented out, so the threshold is the only parameter that varies.

We checked that the draws are real. With the same deck, seeds 1 and 2 gave different thresholds on XA1, XA2 and XB1 and different offsets, and `MC_MM_SWITCH=0` gave an offset below 1e-9 mV. Note that signoff starts ngspice with its own .spiceinit (`ngbehavior=hsa` among others). A deck run by hand without it draws different values for the same seed, so SPICE_USERINIT_DIR must point at build/signoff/tiles/spice to reproduce a sample.

## Pelgrom estimate

benches/tiles/pelgrom.tcl reads the matching constants and the delvto expression from the combined models under $PDK_ROOT and evaluates the threshold sigma of one unit. A missing file, an unknown parameter or an expression that does not evaluate stops the script. Only the threshold varies, so:

- the pair offset sigma is the unit sigma times sqrt(2/8), and does not depend on gm/Id
- the mirror error sigma is 100 gm/Id times the unit sigma times sqrt(2/4)

gm/Id of the nfet unit comes from an op run of one diode-connected unit at 2.5 uA (benches/tiles/unit_op.sp) with the kit's typical library.

| Device (W/L = 4/4) | Avt (mV um) | Unit sigma (mV) | gm/Id (1/V) |
|---|---|---|---|
| pfet_01v8 | 5.856 | 1.464 | not used |
| nfet_01v8 | 3.356 | 0.870 | 13.02 |

Given signoff's values.csv files, the script compares each measured sigma with its estimate and fails when the ratio lies outside 1/1.4 to 1.4. A 40-sample sigma has a relative standard error of about 11 %, so this band is about three standard errors wide and still refuses a factor of 2.

## Results

| Row | Limit | Estimate | Schematic, 40 samples | Layout, 40 samples | Schematic, 300 samples |
|---|---|---|---|---|---|
| pair_offset_sigma (mV) | 1.0 | 0.732 | 0.885 | 0.771 | 0.744 |
| mirror_error_sigma (%) | 1.0, stretch | 0.801 | 0.945 | 0.785 | 0.834 |

The schematic and layout runs draw the same seeds, but the extracted netlist orders its devices differently, so each device receives another draw. The 300-sample runs agree with the estimates to within 2 % and 4 %. Taking the 300-sample 0.744 mV as the true sigma, a 40-sample run would exceed the 1.0 mV limit with a probability of about 0.2 %.

## Run

    signoff sim signoff/tiles.toml pair --schematic --samples 40
    signoff sim signoff/tiles.toml mirror --schematic --samples 40
    signoff run signoff/tiles.toml --only spec
    tclsh benches/tiles/pelgrom.tcl build/signoff/tiles.sim.pair/spec/values.csv \
        build/signoff/tiles.sim.mirror/spec/values.csv build/signoff/tiles/spec/values.csv

The results come from these commands at commit deea295, after `make tiles`, except the layout figure of the pair. That one comes from `signoff run signoff/tiles.toml` at commit 2b24a27, after the PMOS tiles moved in by the n-well's enclosure. The extraction then numbered the pair's devices differently, so the same seeds gave other draws, and the figure moved from 0.707 to 0.771 mV (ratio 1.053 to the estimate). The 300-sample column comes from the same `signoff sim` commands with `--samples 300`.

## Sensitivity check

The Pelgrom comparison needs a wide band because of sampling noise, so it cannot tell a bench at the wrong current or on the wrong cell from a lucky draw. A second check therefore runs without mismatch. benches/tiles/sensitivity.tcl runs each bench with the kit's typical models at 27 C, vdd = 1.8 V and the cell netlist from build/spice, first as built and then with a gate offset of dVt = +1 mV on chosen units. The offset is applied in a copy of the netlist under build/sensitivity, in which the gate of every A and B unit is fed through its own zero-volt source. All variants are set by `alter` in one ngspice session, and the bench's own control block is repeated for each of them.

A unit whose gate sits dVt above the gate net behaves, to first order, like one with a delvto of -dVt. We apply the offset at the gate and not through delvto, because the current of the pfet unit responds 1.8 % more strongly to delvto than to its gate, which would use most of the band.

The predicted changes follow from the definitions of the figures:

- Pair, every A unit: the loop restores I(DB) = I(DA) by raising gate B by exactly dVt, so `vos_mv` rises by 1000 dVt.
- Pair, every B unit: `vos_mv` falls by 1000 dVt.
- Pair, XA1 alone: one of NA units carries the offset, so `vos_mv` rises by 1000 dVt / NA.
- Mirror, every A unit: v(G) falls by dVt at the fixed input current, so the output current and `error_pct` fall by 100 gm/Id dVt.
- Mirror, every B unit: `error_pct` rises by 100 gm/Id dVt.

NA is the number of XA instances in the built netlist. gm/Id is that of one unit at the row's 10 uA divided by NA, from benches/tiles/unit_op.sp run at that current (13.017 /V at 2.5 uA). DB is held at v(DA), so the drain conductance moves both halves alike and drops out of the mirror prediction.

| Bench | Units offset | Predicted | Simulated | Ratio |
|---|---|---|---|---|
| pair (mV) | 8 A | +1.000000 | +0.999984 | 1.0000 |
| pair (mV) | 8 B | -1.000000 | -0.999984 | 1.0000 |
| pair (mV) | XA1 | +0.125000 | +0.124534 | 0.9963 |
| mirror (%) | 4 A | -1.301727 | -1.295662 | 0.9953 |
| mirror (%) | 4 B | +1.301727 | +1.306090 | 1.0034 |

As built, the pair prints 1.1e-9 mV and the mirror 1.0e-10 %. The check fails when any change lies outside 2 % of its prediction. The differences above are the second-order term of the 1 mV step. They reverse with the sign of dVt (at -1 mV the ratios of XA1, mirror A and mirror B are 1.0037, 1.0034 and 0.9953) and scale with its size. The term is close to gm/Id dVt / 2, so it would stay below 1.5 % even at the weak-inversion limit of gm/Id (about 28 /V). The band is four times the largest difference seen and refuses the wrong benches below by a wide margin.

| Input (tests/cases/sensitivity) | Ratios of simulated to predicted change |
|---|---|
| mirror bench at 20 uA | 0.736 (A), 0.740 (B) |
| pair bench printing V | 0.0010 (all three) |
| pair bench with v(ga) - v(gb) | -1.000, -1.000, -0.996 |
| mirror bench with I(DA) / I(DB) | -1.008 (A), -0.990 (B) |
| abba_pfet_8 with 4 + 4 units | 1.000, 1.000, 1.996 (XA1) |

At 20 uA every unit carries 5 uA, where gm/Id is 9.61 /V, and 9.61 / 13.02 = 0.738. Note that the changes of a whole pair side depend neither on the unit count nor on the current, so a 4 + 4 pair is refused by XA1 alone, and the 5 uA of the pair bench is not checked. A missing netlist, an ngspice error, a missing or non-numeric figure, and a deck that places the cell more than once or brings its own netlist all stop the script with exit 1.

    make tiles
    tclsh benches/tiles/sensitivity.tcl
    tclsh tests/sensitivity.test

The tables come from these commands at commit 1f88172. The script also runs at the end of `make matching` and takes about 12 s in three single-threaded ngspice sessions.
