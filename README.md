# cue-tiles

cue-tiles is a Tcl library for Magic that tiles hand-drawn SKY130 leaf cells (sky130_fd_pr nfet_01v8 so far) into matched analog structures. Its first consumer is the MAGAMP, a two-stage op-amp whose mirror load is a cross-coupled quad of split-drain MAGFETs, biased by a generator whose current goes as 1/Kn.

Leaves are drawn in Magic and committed in `leaf/` as `.mag` files, each with a SPICE twin of the same name. The procedures in `tiles/` (namespace `cue`) place the leaves, route them and write, for every tiled cell, a layout, a netlist built from the twins (never from extraction) and a LEF. `make` also writes the GDS.

## Set-up

    make          # every tile layout, netlist, LEF and GDS, from source, into build/
    make checks   # the own layout checks on every catalogue cell in build/
    make test     # the tcltest suites, the own checks, then both signoff runs; prints signoff/pending and tests/misses

The tools needed are Magic, netgen, KLayout, ngspice, tclsh with tcltest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine (`signoff help`). `.ci/run` installs the Debian packages it uses, checks that the EDA tools and the kit are present, and calls `make test`.

Sign-off is `signoff run signoff/tiles.toml` and `signoff run signoff/magamp.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failing items, all of them listed in `signoff/pending`, and is not signed off.

The tiles specification has one binding row, the offset sigma of abba_pfet_8 (at most 1.0 mV over 40 fixed-seed mismatch samples at the typical corner, after extraction). Its bench is not written yet, so the row stands open in `signoff/pending`. The mirror error row of mirror_nfet_4_4 is stretch, printed only.

## Leaves

| Leaf | Content | Ports |
|---|---|---|
| nfet_unit | nfet_01v8, one finger, W = 4 um, L = 4 um | D, G, S (metal1) |
| nfet_split | two nfet_01v8 channels of W = 2.00 um under one L = 4 um gate, 0.27 um notch through the channel and 0.1 um into the shared source | DA, DB, G, S (metal1) |
| nfet_dummy | nfet_unit geometry with gate, source and drain strapped together | R (metal1) |
| contact_row | 2.0 um n+ diffusion strip with licon, li1, mcon and metal1; the source and drain of every nfet leaf | T (metal1) |
| ptap_segment | 1.36 x 0.41 um p+ tap strip with licon, li1, mcon and metal1 | T (metal1) |
| ptap_corner | 0.41 um square p+ tap, joins the strips at ring corners | T (metal1) |
| res_high_unit | res_high_po body 1.41 um wide and 39.84 um long between two xpolycontact heads with li1, mcon and metal1, extracted as res_high_po_1p41 with l = 40 | R0 (lower head), R1 (upper head) (metal1) |

With the drain up, a field out of the die deflects electrons moving from source to drain toward the left, which is where the DA half of nfet_split sits. The body of every nfet leaf and of res_high_unit is the substrate, tied by the ring of the tile around it. A res_high_unit is 9.46 kOhm at tt and 27 C, with a slope of +499 ppm/C there (studies/res_high_unit).

## Tiles

| Procedure | Result |
|---|---|
| `cue::ring bbox rail` | ptap ring whose inner edge encloses `bbox` (nm), grown to whole segments, with a metal1 pin named `rail` |
| `cue::quad fingers` | cross-coupled split-drain quad, `fingers` per quadrant, in a ring on VSS |
| `cue::wrap leaf` | one leaf in a ring on VSS, its ports as metal2 pins |
| `cue::resistor name units` | series string of `units` res_high_unit with a dummy at each end, in a ring on VSS |

In the quad, A (M3) fingers take the lower-left and upper-right quadrants and B (M4) fingers the other two. Every finger has DA on X and DB on Y. The lower row is placed at R0 and the upper row at R180, so both rows face their drains into the middle channel and no finger is mirrored. Sources of A and B come out separately as SA and SB. In the resistor string the units stand side by side at a 2.0 um pitch and are joined at alternate ends in metal1. The joints carry plain labels N1, N2 and so on from R0, the ends come out as metal2 pins R0 and R1, and both heads of each dummy are strapped in metal1 to the ring, so the dummies sit on VSS. Pins are on the track grid of their layer (metal1 0.34 um, metal2 0.46 um, metal3 0.68 um, offset half a pitch from the cell origin).

## Own checks

signoff cannot judge two properties of these tiles. Extraction does not show a guard ring, and LVS flattens the quad and merges its halves, so it cannot tell which way a finger faces. Two checks of our own cover them. `make checks` runs them on every catalogue cell, with the checks of each cell named in `tiles/catalogue.tcl`, and `make test` fails when one fails.

| Check | Holds | Cells |
|---|---|---|
| ring | every channel lies inside a closed p+ tap ring whose net carries exactly one pin, the rail that the tile's netlist puts on the devices' bodies | all |
| orientation | in every split-drain finger, the half that a field out of the die favours drains into X and the other into Y, the leaf's DA and DB pins are on X and Y, and the layout places as many split-drain leaves as the netlist | quad_nfet_4, quad_nfet_8 |

Magic loads the tile with the leaves on its search path and saves a flat copy (`checks/flatten.tcl`). The judging is plain Tcl on that copy (`checks/run.tcl`). Conductors connect where they share an edge or area, as in Magic, and a ring is closed when the space outside it cannot reach a channel, so a 5 nm gap opens it and so do two pieces that meet only at a corner. Electrons that run from source to drain are pushed by a field out of the die to the left of their travel, so with the drain up the favoured half is the left one.

Before judging, each check holds the layout to the tile's own netlist: the pins must equal the ports and the channels must equal the devices in number, with at least one device. A Magic message about a file it could not read in full ("couldn't be read", "Creating new cell", "format error", "Malformed", "error"), a line that either reader cannot place, or any Tcl error fails the check.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run signoff/tiles.toml` applies to a copy of the project before it rebuilds the tiles.

| Fault | Patch | Caught by |
|---|---|---|
| cut_diff_spacing | the split finger's notch cut to 0.20 um | drc:quad_nfet_4 |
| uncross_drains | both halves of every A finger on X and of every B finger on Y, in the layout only | lvs:quad_nfet_4 |
| drop_guard_ring | no tap pieces in any ring, the rail pin kept | the ring check (LVS and Magic's LU.2 fail as well) |
| open_guard_ring | one segment of the upper side left out (`ring_missing_segment.patch`) | the ring check alone, since DRC and LVS pass |
| mirror_finger | the first finger placed mirrored in x, its nets unchanged | the orientation check alone, since DRC and LVS pass |

The other patches in `tests/faults/` are cases of `tests/checks.test`, which applies them to a copy of `tiles/` and `leaf/` in the same way.

## Catalogue

| Cell | Content | Pins | Area (um^2) |
|---|---|---|---|
| quad_nfet_4 | MAGAMP quad, one finger a quadrant | X, Y, G, SA, SB, VSS | 300.56 |
| quad_nfet_8 | two fingers a quadrant | X, Y, G, SA, SB, VSS | 530.06 |
| ring_nfet_unit | nfet_unit in a ring | D, G, S, VSS | 61.94 |
| ring_nfet_split | nfet_split in a ring | DA, DB, G, S, VSS | 61.94 |
| ring_nfet_dummy | nfet_dummy in a ring | R, VSS | 61.94 |
| res_high_4 | Rb, four res_high_unit in series (37.8 kOhm at tt, 27 C) and two dummies | R0, R1, VSS | 694.04 |

The areas are `signoff run signoff/tiles.toml` figures (report.json) at commit 6d59800, and for res_high_4 from a run with `--only drc,lvs,pex,lef` on the commit that added it. They include the implant around the ring, so they are slightly larger than the LEF size (14.42 x 47.06 um for res_high_4).

## Known limits

The split-drain finger is drawn as the design asks, two separate channels with field oxide between them. A field deflects electrons inside each channel but cannot move them across the notch, so to first order the finger has no field response, and the MAGAMP's sensitivity exists only in the behavioural field source of the benches. A finger with one shared channel and a drain notch was drawn in four shapes and a T-shaped channel in a fifth. KLayout's deck passes all of them, Magic's full rules refuse every one (poly.7 and poly.8 where the notch crosses the drain edge of the gate, poly.11 for the T), and Magic's extraction keeps only one drain of a three-terminal channel. The case is the listed miss `split-shared-channel` in tests/misses and is described in doc/design_review.rst.
