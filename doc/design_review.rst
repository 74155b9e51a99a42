Design review
=============

Review of the architecture
--------------------------

The review of the architecture found nine serious failing cases, and the design was changed for each of them. The numbers below come from short schematic-level ngspice runs with the kit's models, an ideal OP1 and no extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A split-drain finger whose drain notch stops at the gate edge is one channel with three diffusion terminals. Magic's sky130A extraction keeps two of them, drops DB and reports averaged sizes (W about 2.58 um, L about 2.67 um). The quad then fails LVS and the extracted amplifier has no load on Y.
     - Serious, covered now
     - The notch of nfet_split runs through the channel up to the shared source. The finger is then two channels of exactly W = 2.00 um under one gate, 4.27 um wide in all.
     - ``signoff run signoff/tiles.toml`` passes lvs on ring_nfet_split, quad_nfet_4 and quad_nfet_8. ``signoff extract signoff/tiles.toml ring_nfet_split`` shows two nfet_01v8 of w=2, l=4 with DA and DB on separate nets.
   * - With M1b at 4/4 and A = 4 the generator sits in moderate inversion, and Ibias rises only as T^0.96 to T^1.08 where T^1.45 was expected. Box drift is 1431 to 1560 ppm/C at tt and 1508 to 1615 ppm/C at ss_hot, which fails the binding drift row.
     - Serious, fixed in the design
     - M1b is long and narrow, (W/L)1b of 1/4 or less with Vov near 0.4 V, and is sized from a simulation of the generator. The mobility exponents are fitted at each device's own current, because kn goes as T^-1.28 at 5 uA and as T^-1.67 at 20 uA on 4/4.
     - The bias-exponent study (``todo:study:bias_exponent``) and the field bench at every corner (``todo:bench:field``).
   * - The body value of res_xhigh_po is an expression of its own voltage, so ngspice handles it as a behavioural resistor and drops the card's -2470 ppm/C. A plain resistor with the same card reads 31.9, 29.9 and 25.8 kOhm at 0, 27 and 85 C, while the kit part stays at 30.0 kOhm. A generator tuned on it passes CI and misses the drift row by the kit's own card (1332 to 2100 ppm/C with the coefficient applied).
     - Serious, fixed in the design
     - Rb is res_high_po, whose +514 ppm/C ngspice does apply. res_xhigh_po is not used, and the design notes give the reason.
     - The kit fit of the hand analysis (``make analysis``), which gives res_high_unit +495.7 ppm/C against +498.5 ppm/C from the res_high_unit study, then the field bench at every corner (``todo:bench:field``).
   * - The field-offset formula was low by a factor of 2, and the field source's direction was stated so that it flipped the sign. The current taken from X is mirrored into Y, so the pair's currents differ by theta B Iq. At tt a short run gave 67.1 mV/T at the output against 33.5 mV/T from the old formula. The drift row is a ratio of magnitudes and sees neither error.
     - Serious, fixed in the design
     - Vosm = theta(T) B Iq / gm1. The field source is written in node terms and draws current out of X into Y.
     - The hand analysis predicts +68.7 mV/T at the output at tt (doc/hand_analysis.md, and the test field-point-output in tests/analysis.test). One field-bench point at B = +1 T at tt must meet it within 5 % and with its sign (``todo:bench:field``).
   * - Cc was sized at the slowest corner, but the least phase margin is at ff_cold, where a MiM unit is 46 fF and gm1 is 56 uS. Six units give 49.8 degrees there. With R1 = 100 kOhm and R2 = 1 MOhm the pole at the input costs another 9 degrees, and 8 units give 48.1 to 48.3 degrees.
     - Serious, fixed in the design
     - Cc is sized at ff_cold and at the crossings in steps of 4 units, which gives 12 units and about 66 degrees at ff_cold. The benches use R1 = 10 kOhm and R2 = 100 kOhm. A quarter of the array (3 units) gives about 30 degrees, so the quarter_miller fault still fails the phase-margin row.
     - The loop-gain bench at all five corners (``todo:bench:loopgain``) and the quarter_miller fault (``todo:fault:quarter_miller``).
   * - With the pair's n-well on VDD, body effect raises Vsg to 1.25 to 1.31 V. At ss, 0 C, 1.62 V and res low the tail has 0.166 V where it needs 0.183 V, and at ss, 85 C and res low it has 0.218 V against 0.244 V. M5 is then in triode, the quad current is 7 % low and the 1/Kn law is lost.
     - Serious, fixed in the design
     - The pair's n-well is tied to the tail net, which leaves 0.20 and 0.27 V against the 0.18 and 0.24 V needed. The two crossings, ss_cold and ff_hot, are locked corners and run in CI.
     - ss_cold and ff_hot are already in signoff/magamp.limits.toml. The benches that run there come later (``todo:bench:*``), and abba_pfet_8 has its n-well and ring on S, the tail net, as built by ``cue::abba pfet 8 S``.
   * - LVS flattens the layout and merges parallel devices, so with a common source a crossed and an uncrossed quad extract alike and the uncross_drains fault is never caught. As a 'tool:' row it would stand open at every release, which signoff refuses. Planting the fault in a crossing table would change the netlist as well.
     - Serious, covered now
     - The quad tile brings out the A and B sources as SA and SB, which magamp_core joins to VSSQ. Merged per source, a crossed quad is 4 um on X and 4 um on Y and an uncrossed one is 8 um on one net, so the tile fails LVS. The fault's patch changes the layout writer only.
     - The fault uncross_drains is caught by lvs:quad_nfet_4 in ``signoff run signoff/tiles.toml``.
   * - A crossing check that compares the extraction with a crossing table cannot see a half-crossed quad, nor a finger placed mirrored with its nets unchanged, although either halves the real sensitivity. LVS and the behavioural field source are blind to both.
     - Serious, covered now
     - DA on X and DB on Y is a fixed rule rather than a table. A geometric orientation check finds on which side of its source-to-drain direction each finger's DA half lies, and the mirror_finger fault is added.
     - The orientation check (checks/orientation.tcl, run by ``make checks`` on quad_nfet_4 and quad_nfet_8), the tests orientation-mirror-first, orientation-mirror-last, orientation-half-crossed-a and orientation-half-crossed-b in tests/orientation.test, and the fault mirror_finger in signoff/tiles.toml.
   * - Magic's ``load`` of a missing .mag only warns and opens an empty cell. The grid check then passes on zero pins, the crossing check on zero instances and the ring check on an empty ring, while the centroid check divides by zero or compares (0, 0) with (0, 0).
     - Serious, covered now
     - Every own check first confirms its expected contents against the tile's netlist. It exits non-zero on "Creating new cell", an unreadable file, an empty cell, a count that differs or any Tcl error.
     - For the ring and orientation checks, the tests check-missing-mag, check-empty-mag, check-truncated-mag, check-truncated-labels, check-missing-leaf, check-missing-netlist, check-garbled-netlist, check-pin-count, check-device-count (tests/inputs.test) and orientation-split-renamed (tests/orientation.test). The grid and centroid checks come later (``todo:check:grid``, ``todo:check:centroid``).

The review also found five minor cases.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - The Middlebrook probe returns A beta, 52 to 55 dB at DC, so the dc_gain row would fail on the probe's own figure.
     - The bench prints the loop gain times 11, compared once with a separate open-loop calculation. The lowest gain is 73 dB, at ss_hot.
     - The loop-gain bench (``todo:bench:loopgain``).
   * - The supply-current factors were too low. Res low alone is 1/0.85^2 = 1.38x.
     - The factors are corrected. The worst case (ss, 85 C, res low, 1.98 V) is still about 88 uA against the specification's 150 uA.
     - The supply bench (``todo:bench:supply``).
   * - The eight halves of the quad give most of the noise, 39 of 42 uVrms with 100 kOhm and 1 MOhm feedback. The amplifier alone gives 31 to 34 uVrms at the three corners.
     - The noise bench uses noiseless feedback resistors, so that it measures the amplifier.
     - The noise bench (``todo:bench:noise``).
   * - A centroid check weighted by gate area cannot judge MiM or resistor tiles.
     - The check weighs top-plate area in MiM tiles and body area in resistor tiles.
     - The centroid check (checks/centroid.tcl), which passes on mim_12, mim_2_2, mim_8_8 and res_high_4 in ``make checks``, and its cases in tests/centroid.test.
   * - With the strong-inversion M1b, the input common mode of OP1 rises to about 0.99 V and vbp must reach down to about 0.36 V at ss, 0 C and 1.62 V.
     - OP1's input and output range are checked at that point.
     - The OP1 budgets of the hand analysis (``make analysis``), which moved OP1's output onto a level shifter (see the review of the hand analysis below), then the block netlists (``todo:netlist:magamp_bias``).

The offset sigma of 1.6 to 1.9 mV (40 and 80 samples at tt), the DC gain of about 91 dB at tt, the tail headroom at ss, 0 C and 1.62 V with nominal res, and the quarter_miller fault (7 to 30 degrees) came out as the design expected.

Second review of the architecture
---------------------------------

These cases were found by reading the architecture and the specification, with nothing simulated. The first was then worked through in Magic and with signoff on trial drawings (studies/split_drain). The second concerns the startup bench, which is not written yet, and was held against the locked startup row only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The split-drain finger is two 2.00 um channels with 0.27 um of field oxide between them. A field steers electrons inside each channel but none can cross the notch, so each half keeps its current and the quad has no first-order field response. DRC, LVS and the drift row still pass, because the benches inject the response through the behavioural field source.
     - Serious, still open
     - None found in this kit. A shared channel with a drain notch was drawn in four shapes (notch into the channel with and without a poly stub, narrow and wide) and a T-shaped channel in a fifth. KLayout's deck passes all five. Magic's full rules refuse every one, poly.7 and poly.8 where the notch crosses the drain edge of the gate and poly.11 for the bend, and Magic extracts each as one device between the two drains with the source dropped. We keep the two-channel finger, say in the README that its field response is carried by the bench model only, and keep the case as a listed miss.
     - ``split-shared-channel`` in tests/tiles.test, listed in tests/misses. The five shapes are in studies/split_drain (see its README).
   * - The startup row has only an upper bound of 5 %. A bench that prints (I - Idc) / Idc gives -100 % for a generator that never starts, which meets a lone maximum, and a single 10 us ramp can start through displacement current on vbp where a 10 ms ramp would not.
     - Serious, not built yet
     - The startup bench must print the largest absolute error over a 10 us and a 10 ms supply ramp, and fail its run when the DC bias current is below 2 uA. The rule stands in the reason of the bench's pending row until the bench is written.
     - ``todo:bench:startup`` in signoff/pending.

Review of the tile library
--------------------------

The tile library (PMOS leaves, ntap ring, ABBA pairs, mirrors, the PMOS quad, MiM arrays, the resistor string, the grid and centroid checks and the matching benches) was reviewed once it passed signoff. The review was run apart from the work that built the library, in a clone of the project, with Magic extraction of built cells, ngspice runs, patched copies of tiles and crafted inputs to the checks, and it reported only faults that it could show. Nothing serious was found.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Every PMOS tile had its lower-left corner at (-0.18, -0.18) um, because the n-well reaches 0.18 um past the ntap ring, and its LEF said ORIGIN 0.180 0.180. A tile placed by that corner moves every pin 0.18 um off its grid, and the grid check, which measured pins in the tile's own frame, passed.
     - Minor, fixed
     - An ntap ring now starts 0.18 um in from the origin (``cue::ring_edge``), so every tile's corner sits at the origin. The grid check also fails a cell whose lower-left corner is not at the origin.
     - ``grid-origin-x``, ``grid-origin-y`` and ``grid-well-below-origin`` (with ``well_below_origin.patch``) in tests/grid.test. Every LEF in build/lef says ORIGIN 0.000 0.000.
   * - The Pelgrom cross-check accepts a mirror bench run at 20 uA instead of 10 uA (sigma ratio 0.875 against a band of 1/1.4 to 1.4), and a pair of 4 + 4 units would sit on the band's edge. The estimate also takes the unit counts and the current from constants rather than from the bench.
     - Minor, fixed
     - A deterministic check runs each bench without mismatch and with a 1 mV gate offset on chosen units, and holds the change of its figure within 2 % of the first-order prediction. A mirror bench at 20 uA gives ratios of 0.736 and 0.740 there and is refused. The pair's own 5 uA is still not checked, because a pair's offset does not depend on its current.
     - benches/tiles/sensitivity.tcl in ``make matching``, and tests/sensitivity.test with the wrong benches in tests/cases/sensitivity.
   * - ``cue::abba`` and ``cue::mirror`` accepted any well net. ``cue::abba pfet 4 VSS`` built a pair whose sources would forward-bias into the n-well, and ring, grid, centroid and LVS all passed it.
     - Minor, fixed
     - A pfet well is taken on VDD or S only, and an nfet tile only on VSS (``cue::well_rail``).
     - ``well-rail`` and ``well-rail-low`` in tests/tiles.test.
   * - The generator's two equal PMOS sources (M3b and M4b, one unit each) cannot be drawn as a mirror, because a symmetric row allows one odd count and ``{1 1}`` or ``{1 1 2 6}`` is refused. mirror_pfet_1_2_6 holds one generator branch, the tail and the second-stage load, so it would straddle magamp_bias and magamp_core.
     - Minor, open
     - The sizing of the hand analysis gives M3b and M4b 10 units each, M5 20 and M7 60, which a row can hold (``{10 10}``, or ``{10 10 20 60}`` across the blocks). The single units that feed MD and MB make two odd counts, so they are drawn as a pair of their own or grown to 2 units each. mirror_pfet_1_2_6 stays in the catalogue as the uneven-ratio example.
     - ``mirror-plan-two-odd`` in tests/tiles.test asserts the refusal. ``todo:layout:magamp_bias`` and ``todo:layout:magamp_core`` in signoff/pending.
   * - The README did not say which MiM plate faces the substrate. In mim_12 a flat extraction gives 26.7 fF from BOT to VSS and 1.45 fF from A to VSS, and 66.9 fF of wiring between A and BOT on top of 12 x 53 fF.
     - Minor, documented
     - The README says that BOT goes on the low-impedance node (the amplifier's output) and A on the first-stage output.
     - None needed.

The review also found these sound: the hole rule of the PMOS quad, the pair's n-well on the tail (reverse-biased to the substrate and the drains at the operating point), MiM dummies tied to BOT, the A and B wiring parasitics of mim_8_8, mim_2_2 and abba_pfet_8 (the largest difference is 4.1 fF, between GA to DB and GB to DA of abba_pfet_8, which does not move the offset at DC), the source IR drop of abba_pfet_8 (about 0.5 uV between A and B), the exactness of the centroid check, and the benches' null loops. The review did not read tests/tiles.test or tests/res_high_unit.test, and did not look at the resistor's value, LEF obstructions, or a Monte Carlo run on the extracted netlists.

Review of the hand analysis
---------------------------

The hand analysis changed the architecture in three places: OP1 drives vbp through a level shifter (MN into the diode MD), OP1's tail has its own bias diode (MB), and the closed-loop benches bias INP at 0.10 V. It also resized the PMOS sources, M5, M7 and M1b. The review was run apart from the analysis, on the analysis at 5a0b6b0, with transistor-level ngspice decks of the sized generator and amplifier built from the device table (no block netlist exists yet), at tt, ss_hot, ff_cold, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The generator's loop has no compensation. The 102 PMOS units on vbp, driven through MD's 1/gm, make a pole near 150 kHz, and with the poles at M2b's drain and at OP1's output there are three below crossover. At tt the loop has 96.2 dB at DC and crosses unity at 10.7 MHz at -299 degrees, and a transient oscillates with a 1.38 us period, M5's current swinging from 8.3 to 36.5 uA. ss_cold and ff_hot oscillate too. A plain capacitor on OP1's output does not help enough (100 pF leaves -218 degrees at crossover, 20 nF gives 48 degrees).
     - Serious, fixed in the block netlist
     - The level shifter stays. Rz between the drains of M1b and M2b and Cz on OP1's output compensate the loop (doc/hand_analysis.md, Generator as built, and Review of the generator below).
     - ``make loop`` and the stretch rows bias_phase_margin and bias_gain_margin; the startup row.
   * - A start-up pull-down on MN's gate holds MN off, so vbp stays at VDD, M1b's gate stays low and the inverter never releases. At tt M5 carries 10 pA from 90 to 100 us.
     - Serious, fixed in the design
     - The start-up's pull-down acts on vbp. With it the generator started at tt, ss_cold and ff_hot on a 10 us ramp, and the inverter output fell to 1 to 3 mV once running.
     - The sizing table of doc/hand_analysis.md, and the startup bench (``todo:bench:startup``).
   * - MN inverts the generator's loop, and nothing recorded which input of OP1 takes which node. With the order of the architecture the loop has a stable zero state, an unstable point at 5.04 uA and a second stable state at 12.4 uA.
     - Minor, documented
     - OP1's diode side takes M1b's drain and its output side M2b's drain, as doc/hand_analysis.md now says.
     - ``todo:netlist:magamp_bias``.
   * - OP1's diode-side pair device is in triode at ss_cold (Vds 65 mV against Vdsat 126 mV, the two drains 25.7 mV apart), because its input common mode of 1.05 V lies above VDD - Vsg(load) + Vgs(pair). The hand analysis had no budget for it and gives -103 mV there.
     - Minor, fixed
     - A budget for OP1's upper input range (``op1_in_mv``, at least 50 mV) and an OP1 load of 12 units a side, which leaves 63 mV at ss_cold.
     - ``make analysis`` and the test budget-limits in tests/analysis.test.
   * - The DC gain was 1.0 to 3.4 dB above simulation (ff_hot 75.2 dB against 71.8 dB). The pair's gds came from a diode jig at Vsd of about 1.2 V (27 nS against 66 nS at its real 0.62 V), and M6 was given all of M7's current while R2 takes about 7 uA at a mid-supply output.
     - Minor, fixed in the analysis
     - The fit adds the pair device at Vsd = 0.63 V, and M6's current is M7's less R2's share. The estimate is now 73.1 to 75.5 dB, against the review's simulated 71.8 to 76.0 dB on the earlier sizes.
     - The loop-gain bench (``todo:bench:loopgain``).
   * - The drift margin is thin at the hot corners. Simulated drift is 1423 ppm/C at ff_hot (5 % margin) and 1365 at ss_hot, and the report named only the worst corner's miss of the 1200 ppm/C target.
     - Minor, documented
     - The report prints every corner that misses the target. The target stays unmet, with ten design variants recorded in doc/hand_analysis.md. A PTAT share subtracted from the generator's current is the way to more margin.
     - The field bench (``todo:bench:field``) and the drift study (``todo:study:drift_vs_bare_magfet``).
   * - The simulated generator has no zero-current DC state, because with OP1's tail off its output floats to VDD through leakage and the generator starts by itself. A startup bench would then pass without ever using the start-up branch.
     - Minor, open
     - The startup bench must also run with a leakage-sized pull-down on MN's gate, so that the branch itself is proven.
     - ``todo:bench:startup``.

The review found these sound against its simulation: Ibias within 0.7 % of the hand figure at every corner and vbp within 2 mV; OP1, its tail and MN saturated at every corner, with 108 to 248 mV on OP1's output side against the hand's 86 to 190 mV; MB does not trap the generator; M5 at ss_cold with Vds 0.241 V against Vdsat 0.127 V and its current 1.5 % below twice Ibias; the pair with Vsd 0.64 V against 0.19 V; phase margin within 1.4 degrees and crossover within 14 %; noise within 2 %; supply current within 1 %; the bias law T^1.281 against T^1.284 at tt. It did not run Monte Carlo (offset sigma), the 10 ms ramp, PSRR, extraction, the amplifier with the generator in AC, or generator noise on vbp, and it did not re-run the kit fit.

Review of the generator
-----------------------

The block netlist changed the generator in three ways against the architecture: MD has 10 units and MN is M1b's size (4/19), Rz (then 4 res_high_unit) between M1b's and M2b's drains with Cz (then 12 MiM units) on OP1's output compensates the loop, and the start-up sense is a 4/19 nfet. The review was run apart from the netlist, on design/magamp_bias.spice as first written, with its own probes (Tian's injection at MN's gate and at MN's drain, checked on a toy loop of known return ratio), DC sweeps of forced currents, 40 mismatch samples at tt and supply ramps, at all five corners with 80 pfet units on vbp.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Finding
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The loop is negative at DC at every corner (29 to 31 dB, and -28 to -36 by an open-loop perturbation), with 88 to 106 degrees of phase margin and 14.8 to 16.9 dB of gain margin, and a 5 nA step into OP1's output settles in 2.2 to 3.8 us without overshoot. Without Rz the loop has 82 to 85 dB and -91 to -98 degrees.
     - None
     - Accepted. With Rz doubled and Cz doubled, as now built, the project's probe gives 75.8 to 96.0 degrees and 13.2 to 15.7 dB.
     - ``make loop``, ``bias-loop-known``.
   * - With MD of one unit and MN 4/4, forced sweeps of OP1's output and of vbp cross twice at ff_hot (15.0 uA) and ff_cold (38.6 uA). As built they cross once at every corner, and seven initial guesses a corner reach one point.
     - None
     - Accepted.
     - The state runs of ``make op``.
   * - Rz does carry current: OP1's offset over Rz, 10 to 81 nA, since OP1's pair drains sit at different voltages (the diode side at VDD - Vsg(load), the output at MN's gate). This moves Ibias by -0.9 to -7.1 % against the same loop without Rz, makes it move 14 to 15 %/V with VDD (0.03 %/V without Rz), and turns 2 mV of OP1 offset into 5.3 to 6.0 % of Ibias. Over 40 mismatch samples at tt, sigma(Ibias) is 4.4 % with Rz and 2.6 % without, and +-2 mV of offset moves Ibias's temperature exponent by about 0.08.
     - Serious, open
     - Rz and Cz were doubled (8 units and 24 units), which halves the error for a given offset and keeps 75.8 degrees and 13.2 dB. The error itself stays. A DC-blocked Rz or an OP1 of lower gain without Rz are the ways out, each needing its own loop run. The drift row will show whether the shift of the exponent matters.
     - The field bench of the drift row (``todo:bench:field``) and the offset bench; no Ibias row exists.
   * - The start-up branch lets go once Ibias exceeds about the pull-up current (210 to 530 nA, 3.6 to 8.9 % of the operating point), not near the operating point. It still starts within 8 to 34 us after a 10 us ramp and before the end of a 10 ms ramp, with and without 1 GOhm on OP1's output, and draws at most 316 nA once running. A 10 us ramp overshoots Ibias about threefold, and the supply current peaks above 150 uA at three corners for a few microseconds.
     - Minor, fixed in the notes
     - The reason is corrected in doc/hand_analysis.md. The supply row is a DC figure.
     - The startup row.
   * - MN has 37 mV above its Vdsat at ss_cold (Vds = VDD - Vsg(MD) = 0.43 V).
     - Minor, open
     - No budget covers MN. ``make op`` holds it to saturation at every corner.
     - ``make op``.
   * - The 0.42/19 pull-up still makes the kit clip one model parameter (A2) at ss, which ngspice reports as a warning.
     - None
     - A warning, not an error; 0.42/20 fails outright.
     - The start-up runs at ss_hot and ss_cold.

Probe of the own layout checks
------------------------------

An abuse probe of the own layout checks, on main at 3054c52, fed ``make checks`` edited copies of the tile sources and leaves. It found four drawing or generator mistakes that the checks passed, and two cases where the checks' line reader differed from Magic. Each is now a case of the own-check suites in tests/ (split from one file, tests/checks.test, at the repair of CI time), applied to a copy as the earlier cases are, and each is caught. The probe's other cases were caught before, and no check crashed.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - A ring whose right side, or three of its four sides, is drawn from a tap segment without tap contacts and mcon passed the ring check, because the tap is one piece and reaches the rail through the cuts that remain. The ring then ties the substrate along one side.
     - Serious, fixed
     - Along every side of a ring the ring check asks for tap contacts at most 0.34 um apart, mcon on the ring's net at most 0.68 um apart, and an unbroken metal1 strap (README, Own checks).
     - ``ring-right-uncut`` (``ring_right_uncut.patch``), ``ring-three-sides-uncut`` (``ring_three_sides_uncut.patch``), ``ring-right-no-strap`` (``ring_right_no_strap.patch``), ``ring-cuts-none``, and the limits in ``ring-cuts-tap-at-limit``, ``ring-cuts-mcon-at-limit``, ``ring-cuts-strap-break`` and ``ring-cuts-widest-both-orders``.
   * - A rect line in a leaf with x0 > x1 (or y0 > y1) is dropped by Magic without a message. In mim_unit it removed a quarter of the top-plate contact of every unit, and mim_12 and mim_2_2 still passed ring, grid and centroid.
     - Serious, fixed
     - The line reader refuses a rect with inverted corners or no area, naming file and line.
     - ``check-inverted-rect`` (``mim_inverted_rect.patch``) and ``check-rect-corners``.
   * - A rect line with two blanks between numbers, which Magic reads, was refused by the line reader.
     - Minor, fixed
     - The reader takes runs of blanks and tabs between words as one, as Magic's sscanf does.
     - ``check-double-space`` (``tests/cases/checks/mim_double_space.patch``) and ``check-rect-corners``.
   * - A PMOS tile whose n-well and ntap ring are on VSS, with layout and netlist agreeing, passed the ring check, which took the rail from the netlist's body node.
     - Serious, fixed
     - The ring check holds each device kind to the rails it may sit on: nfet, MiM and resistor on VSS, pfet on VDD or S, the rule that ``cue::well_rail`` applies when a tile is built.
     - ``ring-pfet-well-on-vss`` (``pfet_well_on_vss.patch``), ``ring-nfet-body-off-vss`` and ``ring-pfet-on-s``.
   * - A MiM array with 14 active units where its catalogue entry asks for 12, with layout and netlist agreeing, passed every check, since nothing compared the counts with the call.
     - Serious, fixed
     - Every catalogue cell's netlist is held to the unit counts of its own call in tiles/catalogue.tcl before any check judges it.
     - ``units-mim-extra`` (``mim_extra_units.patch``), ``units-one-past``, ``units-wrapper``, ``units-calls``, ``units-refused`` and ``units-catalogue``.
   * - A quad_nfet_8 drawn as a checkerboard passes every check. It is a valid common centroid, but the README said that A takes the lower-left and upper-right quadrants.
     - Minor, documented
     - The README says that the quadrant placement is a convention of the generator and not a checked rule.
     - None needed.
   * - The centroid check said "the dummies has".
     - Minor, fixed
     - It says "the dummies have".
     - ``centroid-dummy-count``.

The probe also found that ``make`` printed about 19,000 lines in CI, nearly all of them Magic's "Root cell box" lines. Each step now keeps its tools' full output in a log under build/ and prints a short verdict (README, Set-up).

Weaknesses of the mended ring check that stay open: the sides come from the nearest tap edge seen from the middle of the held devices, which is exact for the rectangular rings that ``cue::ring`` draws but would misplace the sides of a ring with a tap strip joined across its hole; and a tap contact or mcon whose extent lies in a side's band counts toward that side even where it belongs to a neighbouring side near the corner.

Second probe of the own layout checks
-------------------------------------

A second abuse probe, on main at 68e9344, edited copies of tiles/matched.tcl, tiles/plan.tcl, tiles/draw.tcl and tiles/catalogue.tcl. It found three generator mistakes that ``make checks`` passed and that drc and lvs also passed, because layout and netlist agreed, two ways for a catalogue cell to be judged by nothing, and a leaf reader that did not read the files that Magic read. Each is now a case of the own-check suites in tests/, applied to a copy of ``tiles/`` and ``leaf/``, and each is caught. The four generator patches and the two catalogue patches are also faults of ``signoff/tiles.toml``, which runs ``make checks`` on a patched copy. The five generator patches of the table (``abba_one_row.patch`` among them) were each applied to a copy of the project and passed ``signoff run signoff/tiles.toml --only drc,lvs`` there, so the own checks alone catch them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - The right-hand dummy of a pair's or mirror's lower row left out of layout and netlist alike (three dummies in abba_nfet_4), in all four pairs and mirrors.
     - Serious, fixed
     - A dummy check holds every row of devices to a dummy at each end (MiM arrays every column too), and the catalogue's call fixes the dummy count: two per row, one row or two by the pair's rule, 2 for a resistor string, the ring of a MiM array.
     - ``dummies-row-missing`` (``row_missing_dummy.patch``), ``dummies-one-side`` (``row_dummies_left.patch``, both dummies at the left, counts right), ``dummies-count-one-row`` (``abba_one_row.patch``, a dummy at each end but two short of the call), ``dummies-count-one-past``, ``dummies-ends-both-orders``, ``dummies-mim-columns``, ``dummies-none``, ``dummies-calls``, ``dummies-calls-refused`` and ``dummies-built``.
   * - A dummy tied to DA in layout and netlist alike.
     - Serious, fixed
     - Every terminal of a MOS dummy must be on the call's rail (VSS, VDD or S), of a MiM dummy on BOT, of a resistor dummy on VSS.
     - ``nets-dummy-on-signal`` (``dummy_on_signal.patch``) and ``nets-dummy-gate-alone`` (tests/cases/checks/dummy_gate, the gate alone on DA).
   * - The A units of a pair's first column on gate GB in layout and netlist alike; the centroid check takes groups from instance names.
     - Serious, fixed
     - Every unit of a group must sit on the nets that the call names for its group, compared at the kit devices; a resistor string's units must form one string from R0 to R1.
     - ``nets-group-gate-swap`` (``group_gate_swap.patch``), ``nets-mirror-groups``, ``nets-quad``, ``nets-resistor-string``, ``nets-wrapper``, ``nets-refused`` and ``nets-catalogue``.
   * - A catalogue cell that ``signoff/tiles.toml`` does not list, so that drc, lvs, pex and lef never judge it.
     - Serious, fixed
     - ``make checks`` holds the catalogue's cells equal to the sign-off's cell list, and every cell that a spec, bench or drawn fault names to the catalogue.
     - ``catalogue-signoff-lists`` (``catalogue_unlisted.patch``), ``catalogue-signoff-named`` and ``catalogue-signoff-refused``.
   * - A catalogue cell with an empty list of checks printed nothing and passed, even with its layout and netlist deleted.
     - Serious, fixed
     - Each procedure asks for a set of checks, and a cell whose list lacks one fails; an empty list of checks fails in the check runner itself.
     - ``catalogue-empty-checks`` (``catalogue_no_checks.patch``, with the files deleted) and ``catalogue-checks``.
   * - With ``-leaves``, the line reader read leaves from the folder given while Magic loaded them from the path in the layout's ``use`` lines: a copy missing contact_row.mag passed, and a garbled copy that Magic never read failed.
     - Minor, fixed
     - The build drops the folders that Magic's save writes into a tile's use lines, so a tile loads its leaves from the folders the check gives. The reader reads each leaf from the file that Magic reports reading, and refuses a leaf that Magic read from outside the leaf folders or from no file. The first sign-off run with this rule showed that the clean copy of every ``make checks`` fault had judged the leaves of the original tree, named by those absolute folders, and not its own.
     - ``leaves-folder`` (a folder without contact_row.mag fails, a garbled one fails on its line), ``leaves-use-path`` (use lines naming another folder fail) and ``leaves-read-by-magic`` (a leaf that Magic finds on the search path instead of its use line's folder is read from there).

Three more edits of the probe passed ``make checks`` but fail drc or lvs, so the sign-off holds them and no own check was added: the G and D pins of a ring wrapper swapped (lvs), an ntap ring drawn outside its n-well, and n-well painted over every ptap ring (drc and lvs). They were not re-run here.

Weaknesses that stay open: the net rule compares units at their kit devices, where the two halves of a split leaf are alike, so a ring wrapper of a split leaf with DA and DB swapped in its netlist passes it (``nets-wrapper``), and only LVS against the labels holds it; the dummy check finds rows by overlapping boxes, which suits the straight rows that the generators draw, and would merge two rows that a generator staggered into each other.

Third probe of the own layout checks
------------------------------------

A third abuse probe, on main at 2c64804, edited copies of the new block tiles (16 edits). ``make checks`` caught 10 and drc or lvs 2 more. Three generator mistakes passed all three, because layout and netlist agreed, and the probe also found a resistor string that failed the sign-off and a sign-off fault that the catalogue's list check did not read. Each is now a case of the own-check suites in tests/, and the three generator patches are also faults of ``signoff/tiles.toml``, which runs ``make checks`` on a patched copy. Those three patches, as written here, were each applied to a copy of the project at 47dbffa and passed ``signoff run signoff/tiles.toml --only drc,lvs`` there (34 of 34 cells in both checks), so the own checks alone catch them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - mirror_nfet_long_1_4 drawn with nfet_dummy (L = 4 um) at its row ends instead of nfet_long_dummy (L = 19 um), netlist alike, so the outer M2b units lack a dummy along about 15 um of their gate edge.
     - Serious, fixed
     - The dummy check holds every dummy to the width, height and area of the channel, top plate or body of each unit beside it in its row or column.
     - ``dummies-short-dummy`` (``short_dummy.patch``), ``dummies-shape-short`` (a dummy 1 um shorter), ``dummies-shape-step`` (one 5 nm step shorter, longer or narrower, at either end) and ``dummies-shape-alike``.
   * - One of OP1's tail units in mirror_nfet_2_5 placed MX, drain down, its stubs moved to meet its pads. Its source and drain asymmetry is then not cancelled, and LVS swaps drain and source freely.
     - Serious, fixed
     - The orientation check judges pairs, mirrors, arrays and resistor strings too: every unit of a row takes the row's most common orientation, read from the transform of the leaf placement that holds it, and a second row of transistors is the first row's mirror image in y.
     - ``orientation-reversed-unit`` (``reversed_unit.patch``), ``orientation-unit-flip-x`` (``unit_flip_x.patch``, a unit flipped in x), ``orientation-rows-alike`` (``rows_alike.patch``, an upper row placed as the lower), ``orientation-most-common`` (the odd unit at either end, and a tie), ``orientation-flat`` and ``orientation-units-built``.
   * - ring_nfet_long_unit with its D pin on metal1 at a metal1 track and no via to metal2; the grid check accepted it, since metal1 has a grid.
     - Serious, fixed
     - With the catalogue's call, the grid check holds every pin to the layer that its procedure draws it on (README, Tiles): the rail on metal1, the ports of a ring wrapper or a resistor string on metal2, a MiM array's top plates on metal4 and BOT on metal3, and every other pin on metal3.
     - ``grid-wrap-pin-metal1`` (``wrap_pin_metal1.patch``), ``grid-pin-layers``, ``grid-pin-layers-refused`` and ``grid-built``, which now gives every cell its call.
   * - res_high_8 failed the tiles sign-off (rpm.1a at 9 places, and LVS read the string as res_generic_po), as res_high_20 had.
     - Serious, fixed
     - Magic 8.3 writes a cell's ``bloat-all`` layers, RPM among them, only the first time a session writes it to GDS, so every string after the first lost its units' implant. ``cue::resistor`` reloads the unit before it draws (README, Tiles). The string's geometry is unchanged.
     - res_high_8 and res_high_20 in the catalogue and in ``signoff run signoff/tiles.toml``.
   * - A fault whose ``fails`` names its check in capitals (``"DRC:quad_nfet_99"``) was skipped by checks/signoff_cells.py, so a drawn fault on a cell outside the catalogue went unseen; ``signoff validate`` accepts the file.
     - Minor, fixed
     - A fault's check must be one that signoff has, in its own spelling, a drawn check with a colon must name its cell, and a fault must name a check or a command; anything else stops the list check.
     - ``catalogue-signoff-fault-checks`` (tests/cases/checks/signoff: ``capital.toml``, ``no_check.toml`` and ``no_item.toml``).

Two more edits of the probe passed every check and need nothing: a row staggered by a quarter pitch, where both groups move together and the centroid holds, and a MiM unit turned by 90 degrees, which is symmetric under every turn and flip. The MiM array is therefore not judged by the orientation check.

Weaknesses of the mended checks that stay open: the orientation of a unit is that of the leaf placement holding it, so a unit drawn flat in a tile, or a leaf that itself holds a turned device, is not seen (a flat layout fails the check outright, ``orientation-flat``); the dummy check compares channels, plates and bodies only, so a dummy with the right channel and other contacts or poly around it passes; and the pin-layer rule needs the catalogue's call, which ``make checks`` always gives and ``checks/run.tcl -layout`` gives only with ``-call``.

Fourth probe of the own layout checks
-------------------------------------

A fourth probe, on main at 3b04969, made 20 edits to the generators, each on a fresh clone, and judged them by ``make checks`` and by ``signoff run signoff/tiles.toml --only drc,lvs``. Five serious and three moderate generator mistakes passed all three, because layout and netlist come from the same generator and LVS matches the mistake. The own checks read connections and where channels lie, but not which way a unit conducts, how large each group's units are, or what stands beside a unit. A new own check, ``units``, now holds a matched tile to the catalogue's call: the count and the W and L of every group's units, the contact row that every unit of a row drains into, one pitch along every row, the axis of every dummy, the spread of a group along a pair or mirror row, and no MiM group enclosing another (README, Own checks). Each edit was written afresh as a patch in tests/faults/ and applied to a copy.

Writing the pitch rule showed the generator's own right-hand dummies off the pitch. The row writer placed them mirrored in x so that their straps faced the ring, and the unit leaf's channel sits 0.385 um off the middle of the leaf, so the last unit of every row saw a dummy channel 0.77 um nearer than the channel beside each other unit. The dummies are now placed as the units of their row, with the strap across the dummy's own channel to the right-hand ring side. ``signoff run signoff/tiles.toml --only drc,lvs`` passed on the new tiles (34 of 34 cells in both checks), and the array now takes the centroid check against its dummies, which the mirrored dummies had kept from it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Every B unit of the four pairs drawn with drain and source exchanged (drain on the lower contact row in the lowest row), A the other way round.
     - Serious, fixed
     - The direction rule finds, for every unit of a pair, mirror or array, the contact row on its drain net from the diffusions on either side of its channel, and holds it to the row's: the upper one in the lowest row and the lower one in the row above.
     - ``units-pair-b-reversed`` (``pair_b_reversed.patch``).
   * - abba_nfet_4's B units drawn as nfet_half_unit (W = 2 um) in their slots, netlist too.
     - Serious, fixed
     - The size rule holds every unit to the kind, W and L of the call's unit leaf, with L along its current, and every group to the call's count. As the patch is written here, B's channels also sit 1 um off A's, so the centroid check fails it too.
     - ``units-half-width-pair`` (``abba_half_b.patch``), ``units-narrow-unit`` (one unit of A, then one of B, 5 nm narrower), ``units-count`` and the fault half_width_pair of ``signoff/tiles.toml``.
   * - The right-hand dummy of every row of the pairs, mirrors and arrays one pitch further out, leaving an empty slot beside the last unit.
     - Serious, fixed
     - The pitch rule holds every two neighbours of a row, units and dummies, to the least centre spacing of the row.
     - ``units-right-dummy-out`` (``row_right_dummy_out.patch``; the array's centroid fails too), ``units-dummy-pitch`` (a dummy 5 nm outwards at either end, and 5 nm inwards) and ``units-pitch-rule``.
   * - A leaf that is nfet_unit with its D and S labels exchanged, used for one of OP1's tail units in mirror_nfet_2_5, placed R0 like its row.
     - Serious, fixed
     - The direction rule reads the drain from the nets of the layout, not from the transform of the placement, so a device turned inside its leaf fails as well as one turned by its placement.
     - ``units-turned-leaf`` (``turned_leaf_unit.patch``), ``units-reversed-placement`` (``reversed_unit.patch``) and the fault turned_leaf_unit of ``signoff/tiles.toml``.
   * - The dummies of the nfet and pfet rows placed turned a quarter (R90), which the square 4 x 4 um channel hides from the dummy shape rule.
     - Serious, fixed
     - The dummy-turn rule holds every MOS or resistor dummy to the current axis of the unit beside it, from the sides of its channel that carry diffusion, or of its body that its heads touch. The turned dummies also leave the pitch.
     - ``units-turned-dummy`` (``dummy_r90.patch``).
   * - Mirror groups bunched by integer division in the row sequence (2 : 5 becomes A B B B B B A).
     - Moderate, fixed
     - The spread rule: a group of m units in a row of N places leaves less than N/m places from either row end to its nearest centre, and less than 2N/m between two of its centres.
     - ``units-bunched-mirror`` (``mirror_bunched.patch``) and ``units-spread-rule`` (the limit reached exactly at either end, and a gap).
   * - A MiM array in which one group's units enclose the other's (pairs dealt to the first group while it has pairs left).
     - Moderate, fixed
     - The enclosure rule: no group's unit centres lie within another group's span while that span reaches past them on both sides in x or in y.
     - ``units-mim-enclosed`` (``mim_enclosed.patch``) and ``units-enclosure-rule`` (either group outside).
   * - The two outer A units of mirror_nfet_4_4 moved 0.34 um outwards, so the pitch is uneven with the centroid kept.
     - Moderate, fixed
     - The pitch rule, as above.
     - ``units-outer-units-out`` (``mirror_outer_a.patch``).

The eight patches were not run through ``signoff run --only drc,lvs`` here. A netgen comparison of Magic's extraction against the built netlist, run outside the sign-off on the cells that each patch changes, as the patches were first written (before the dummies were placed as the units), matched every cell compared.

Weaknesses that stay open: the sizes are those of the README's leaf table, typed into checks/units.tcl, so a leaf redrawn on purpose needs both changed; the pitch is taken at the channel's centre, so a unit narrowed on one side is reported by the pitch rule as well as by the size rule; a dummy mirrored in x passes the turn rule, and is seen by the pitch rule only because every MOS leaf's channel sits off the middle of the leaf; the spread rule counts places and the enclosure rule compares spans of centres, so a group that a generator scattered unevenly but with ends and gaps inside the limits passes them.
