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
| pair_offset_sigma (mV) | 1.0 | 0.732 | 0.885 | 0.707 | 0.744 |
| mirror_error_sigma (%) | 1.0, stretch | 0.801 | 0.945 | 0.785 | 0.834 |

The schematic and layout runs draw the same seeds, but the extracted netlist orders its devices differently, so each device receives another draw. The 300-sample runs agree with the estimates to within 2 % and 4 %. Taking the 300-sample 0.744 mV as the true sigma, a 40-sample run would exceed the 1.0 mV limit with a probability of about 0.2 %.

## Run

    signoff sim signoff/tiles.toml pair --schematic --samples 40
    signoff sim signoff/tiles.toml mirror --schematic --samples 40
    signoff run signoff/tiles.toml --only spec
    tclsh benches/tiles/pelgrom.tcl build/signoff/tiles.sim.pair/spec/values.csv \
        build/signoff/tiles.sim.mirror/spec/values.csv build/signoff/tiles/spec/values.csv

The results come from these commands at commit deea295, after `make tiles`. The 300-sample column comes from the same `signoff sim` commands with `--samples 300`.
