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

With the drain up, a field out of the die deflects electrons moving from source to drain toward the left, which is where the DA half of nfet_split sits. The body of every nfet leaf is the substrate, tied by the ring of the tile around it.

## Tiles

| Procedure | Result |
|---|---|
| `cue::ring bbox rail` | ptap ring whose inner edge encloses `bbox` (nm), grown to whole segments, with a metal1 pin named `rail` |
| `cue::quad fingers` | cross-coupled split-drain quad, `fingers` per quadrant, in a ring on VSS |
| `cue::wrap leaf` | one leaf in a ring on VSS, its ports as metal2 pins |

In the quad, A (M3) fingers take the lower-left and upper-right quadrants and B (M4) fingers the other two. Every finger has DA on X and DB on Y. The lower row is placed at R0 and the upper row at R180, so both rows face their drains into the middle channel and no finger is mirrored. Sources of A and B come out separately as SA and SB. Pins are on the track grid of their layer (metal1 0.34 um, metal2 0.46 um, metal3 0.68 um, offset half a pitch from the cell origin).

## Own checks

signoff cannot judge four properties of these tiles. Extraction does not show a guard ring, LVS flattens the quad and merges its halves, so it cannot tell which way a finger faces, and neither DRC nor LVS looks at where a pin sits or where a matched device's centroid lies. Four checks of our own cover them. `make checks` runs them on every catalogue cell, with the checks of each cell named in `tiles/catalogue.tcl`, and `make test` fails when one fails.

| Check | Holds | Cells |
|---|---|---|
| ring | every device lies inside a closed tap ring whose net carries exactly one pin, the rail of the devices' bodies: a ptap ring on the body net for nfets, an ntap ring on the body (well) net for pfets, whose channels must also sit in n-well on that net, and a ptap ring on VSS for MiM capacitors and resistors | all |
| orientation | in every split-drain finger, the half that a field out of the die favours drains into X and the other into Y, the leaf's DA and DB pins are on X and Y, and the layout places as many split-drain leaves as the netlist | quad_nfet_4, quad_nfet_8 |
| grid | every pin's centre lies on its layer's track grid (metal1 0.34 um, metal2 0.46 um, metal3 0.68 um, metal4 0.92 um pitch, offset half a pitch from the cell origin), and a pin on any other layer fails | all |
| centroid | the area-weighted centroids of every two matched groups coincide within 0.005 um in x and in y, and a tile with one group is held against its dummies | quad_nfet_4, quad_nfet_8 |

A ring wrapper holds a single leaf, so it has no two groups and no centroid to match, and its checks are ring and grid only.

Magic loads the tile with the leaves on its search path and saves a flat copy (`checks/flatten.tcl`). The judging is plain Tcl on that copy (`checks/run.tcl`). Conductors connect where they share an edge or area, as in Magic, and a ring is closed when the space outside it cannot reach a channel, so a 5 nm gap opens it and so do two pieces that meet only at a corner. Electrons that run from source to drain are pushed by a field out of the die to the left of their travel, so with the drain up the favoured half is the left one.

The centroid check takes its groups from the netlist's instance names. X<GROUP><n> (one uppercase letter, then a number) is a unit of device GROUP and XDUMMY<n> is a dummy. A layout device is one touching set of rects of its body types:

| Kind | Magic types | Weight | Terminals |
|---|---|---|---|
| nfet, pfet | nmos, pmos | gate area | the channel's own net (the gate) and the two diffusion pieces that abut it |
| MiM | mimcap, mimcapcontact | top-plate area | the top plate's net and the metal3 under it |
| resistor | ppolyres (xhrpoly) | body area | the two contact heads (xpolycontact) that it touches |

A terminal is named by the plain labels on its net, since every internal net of a tile is labelled. Each device takes the group of the netlist devices with the same kind and terminal nets (drain and source in either order). A device that matches no group or more than one fails, and so does a count per group that differs from the netlist. The comparison uses cross-multiplied whole-number moments. It is exact and gives the same figure whichever group is named A.

Before judging, each check holds the layout to the tile's own netlist: the pins must equal the ports, and the devices of each kind must equal the netlist's in number, with at least one device. A Magic message about a file it could not read in full ("couldn't be read", "Creating new cell", "format error", "Malformed", "Unrecognized layer", "error"), a line that either reader cannot place, or any Tcl error fails the check. Magic skips a malformed rect line without a word, so the layout and every leaf it uses are also read line by line before the flat copy is judged.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run signoff/tiles.toml` applies to a copy of the project before it rebuilds the tiles.

| Fault | Patch | Caught by |
|---|---|---|
| cut_diff_spacing | the split finger's notch cut to 0.20 um | drc:quad_nfet_4 |
| uncross_drains | both halves of every A finger on X and of every B finger on Y, in the layout only | lvs:quad_nfet_4 |
| drop_guard_ring | no tap pieces in any ring, the rail pin kept | the ring check (LVS and Magic's LU.2 fail as well) |
| open_guard_ring | one segment of the upper side left out (`ring_missing_segment.patch`) | the ring check alone, since DRC and LVS pass |
| mirror_finger | the first finger placed mirrored in x, its nets unchanged | the orientation check alone, since DRC and LVS pass |

The other patches in `tests/faults/` are cases of `tests/checks.test`, which applies them to a copy of `tiles/` and `leaf/` in the same way. Among them, `pin_off_grid.patch` draws the quad's Y pin 5 nm above its grid point and must fail the grid check, and `quad_shift_row.patch` shifts the quad's upper row by one finger, netlist alike, and must fail the centroid check by 6.000 um in x.

## Catalogue

| Cell | Content | Pins | Area (um^2) |
|---|---|---|---|
| quad_nfet_4 | MAGAMP quad, one finger a quadrant | X, Y, G, SA, SB, VSS | 300.56 |
| quad_nfet_8 | two fingers a quadrant | X, Y, G, SA, SB, VSS | 530.06 |
| ring_nfet_unit | nfet_unit in a ring | D, G, S, VSS | 61.94 |
| ring_nfet_split | nfet_split in a ring | DA, DB, G, S, VSS | 61.94 |
| ring_nfet_dummy | nfet_dummy in a ring | R, VSS | 61.94 |

The areas are `signoff run signoff/tiles.toml` figures (report.json) at commit 6d59800.

## Known limits

The split-drain finger is drawn as the design asks, two separate channels with field oxide between them. A field deflects electrons inside each channel but cannot move them across the notch, so to first order the finger has no field response, and the MAGAMP's sensitivity exists only in the behavioural field source of the benches. A finger with one shared channel and a drain notch was drawn in four shapes and a T-shaped channel in a fifth. KLayout's deck passes all of them, Magic's full rules refuse every one (poly.7 and poly.8 where the notch crosses the drain edge of the gate, poly.11 for the T), and Magic's extraction keeps only one drain of a three-terminal channel. The case is the listed miss `split-shared-channel` in tests/misses and is described in doc/design_review.rst.
