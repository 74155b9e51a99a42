# cue-tiles

cue-tiles is a Tcl library for Magic that tiles hand-drawn SKY130 leaf cells (sky130_fd_pr nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po) into matched analog structures. Its first consumer is the MAGAMP, a two-stage op-amp whose mirror load is a cross-coupled quad of split-drain MAGFETs, biased by a generator whose current goes as 1/Kn.

Leaves are drawn in Magic and committed in `leaf/` as `.mag` files, each with a SPICE twin of the same name. The procedures in `tiles/` (namespace `cue`) place the leaves, route them and write, for every tiled cell, a layout, a netlist built from the twins (never from extraction) and a LEF. `make` also writes the GDS.

## Set-up

    make          # every tile layout, netlist, LEF and GDS, from source, into build/, then the block layouts from the tiles
    make checks   # the own layout checks on every catalogue cell and block in build/, and the catalogue against signoff/tiles.toml
                  # (PROCEDURES=cue::quad judges the layouts of the cells that the procedures named draw,
                  # BLOCKS=magamp_core that block alone)
    make analysis # the hand analysis of the MAGAMP on the committed kit fit, after refitting the kit to check that fit
    make loop     # the generator's loop margins on the schematic at every corner
    make op       # the MAGAMP's operating point at every corner against the hand analysis's budgets
    make studies  # the three studies of the sensitivity and drift laws against the hand analysis (not part of make test)
    make test     # the tcltest suites, the own checks, the hand analysis, the loop margins and operating point, both signoff runs and the matching cross-check; prints signoff/pending and tests/misses

Each step prints a short verdict and keeps the tools' full output in a file under `build/`: Magic's in `build/log/tiles.log`, the test record in `build/tests.log`, the own checks' report in `build/checks/report.txt` (only failures are printed), the hand analysis's tables in `build/analysis/magamp.out`, the operating point of every device in `build/op/report.md`, and signoff's logs in `build/signoff/`. A step that fails prints the name of its log and the end of it.

`make test` runs its steps side by side (`make -j`), each writing its output to `build/steps/STEP/out`, and prints them in a fixed order once every step has ended, with each step's wall time. The matching step waits for the tiles sign-off, whose figures it reads. A step that fails fails `make test`, and its output, which names its log, is printed whole. The test suites are run by `tests/all.tcl`, which starts every `*.test` file in a tclsh of its own, as many at once as there are cores, each in its own folder `build/tests/NAME` (its scratch folder and its record). It joins the records in the order of the file names into `build/tests.log`, and fails the run when a file stops before its end, fails at its own top level, or has a failing case that tests/misses does not list. `tclsh tests/all.tcl ring.test grid.test` runs some files alone. The own checks judge the cells of the catalogue side by side in the same way, one tclsh for each cell. `CUE_JOBS=N` sets the count of processes that either runs at once.

The tools needed are Magic, netgen, KLayout, ngspice, tclsh with tcltest, Python 3.11 or later (its tomllib reads the sign-off's cell list for `make checks`), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine (`signoff help`). `.ci/run` installs the Debian packages it uses, checks that the EDA tools and the kit are present, and calls `make test`.

Sign-off is `signoff run signoff/tiles.toml` and `signoff run signoff/magamp.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failing items, all of them listed in `signoff/pending`, and is not signed off.

The tiles specification has one binding row, the offset sigma of abba_pfet_8 (at most 1.0 mV over 40 fixed-seed mismatch samples at the typical corner, after extraction). The mirror error row of mirror_nfet_4_4 is stretch, printed only. Both benches, their mismatch mechanism and the Pelgrom estimates they are held against are described in doc/matching.md. `make matching` compares the sigmas of the last signoff run with those estimates and fails outside a factor of 1.4 either way. It then runs both benches without mismatch, with a 1 mV gate offset on chosen units, and fails when a figure's change lies more than 2 % from its first-order prediction, which refuses a bench at the wrong current, in the wrong unit or with the wrong sign.

## Leaves

| Leaf | Content | Ports |
|---|---|---|
| nfet_unit, pfet_unit | nfet_01v8 or pfet_01v8, one finger, W = 4 um, L = 4 um | D, G, S (metal1) |
| nfet_split, pfet_split | two channels of W = 2.00 um under one L = 4 um gate, 0.27 um notch through the channel and 0.1 um into the shared source | DA, DB, G, S (metal1) |
| nfet_dummy, pfet_dummy | unit geometry with gate, source and drain strapped together | R (metal1) |
| nfet_half_unit, nfet_half_dummy | nfet_01v8, one finger, W = 2 um, L = 4 um, on one contact row at each end (OP1's pair), and its dummy | D, G, S or R (metal1) |
| nfet_long_unit, nfet_long_dummy | nfet_01v8, one finger, W = 4 um, L = 19 um, nfet_unit's layout in x with the gate pad near mid-height (M1b, M2b, MN and the start-up sense), and its dummy | D, G, S or R (metal1) |
| pfet_narrow | pfet_01v8, one finger, W = 0.42 um, L = 19 um, with a single contact at each end (the start-up pull-up) | D, G, S (metal1) |
| contact_row, contact_row_p | 2.0 um n+ or p+ diffusion strip with licon, li1, mcon and metal1, the source and drain of every MOS leaf | T (metal1) |
| ptap_segment, ntap_segment | 1.36 x 0.41 um p+ or n+ tap strip with licon, li1, mcon and metal1 | T (metal1) |
| ptap_corner, ntap_corner | 0.41 um square tap, joins the strips at ring corners | T (metal1) |
| mim_unit | one cap_mim_m3_1 of 5 x 5 um, bottom plate on metal3, top plate through mimcc on metal4 | TOP (metal4), BOT (metal3) |
| res_high_unit | res_high_po body 1.41 um wide and 39.84 um long between two xpolycontact heads with li1, mcon and metal1, extracted as res_high_po_1p41 with l = 40 | R0 (lower head), R1 (upper head) (metal1) |

The PMOS leaves are the NMOS geometry in p+ diffusion. They hold no n-well of their own, because the tile draws one well over the devices and their ntap ring. With the drain up, a field out of the die deflects electrons moving from source to drain toward the left, which is where the DA half of nfet_split sits. Holes go the other way. The body of every nfet leaf, mim_unit and res_high_unit is the substrate, tied by the ring of the tile around it.

Figures of the passive units, each from a short ngspice run of the twin at tt:

| Unit | Value at 27 C | Temperature slope | Run |
|---|---|---|---|
| mim_unit | 53.0 fF (45.5 fF at cap low, from the model card) | | ac current at 1 MHz |
| res_high_unit | 9.46 kOhm | +499 ppm/C at 27 C | `tclsh studies/res_high_unit/measure.tcl` |

## Tiles

| Procedure | Result | Pin layers |
|---|---|---|
| `cue::ring bbox rail ?tap? ?with_pin?` | ptap ring (or ntap ring in an n-well) whose inner edge encloses `bbox` (nm), grown to whole segments, with a pin named `rail` | rail metal1 |
| `cue::quad fingers ?device?` | cross-coupled split-drain quad, `fingers` per quadrant, nfet in a ring on VSS or pfet in a ring on VDD | signals metal3, rail metal1 |
| `cue::abba device units ?well?` | common-centroid pair of `units` a side, A B B A per row, a dummy at each end of every row | signals metal3, rail metal1 |
| `cue::mirror device ratios ?well? ?-rows 1\|2? ?-sources shared\|split?` | interdigitated mirror for a ratio list, one symmetric row or two alike, a dummy at each end of every row | signals metal3, rail metal1 |
| `cue::array device units ?well? ?-rows 1\|2?` | one device of `units` units in one row or two, a dummy at each end of every row | signals metal3, rail metal1 |
| `cue::mim name ratios` | MiM array, every group centred on the array's middle, inside a ring of dummy units | top plates metal4, BOT metal3, VSS metal1 |
| `cue::resistor name units` | series string of `units` res_high_unit with a dummy at each end, in a ring on VSS | R0 and R1 metal2, VSS metal1 |
| `cue::wrap leaf` | one MOS leaf in a ring | the leaf's ports metal2, rail metal1 |

The `device` of a pair, mirror or array names a family of unit and dummy leaves: nfet (nfet_unit), pfet (pfet_unit), nfet_half (nfet_half_unit) or nfet_long (nfet_long_unit). The stubs reach the centres of the unit's pads, so every family routes alike.

NMOS and passive tiles sit in a ptap ring on VSS. PMOS tiles sit in an ntap ring inside one n-well that covers the ring with 0.18 um to spare, on the well net given (VDD by default). A pair or mirror whose well is on S, as the input pair's is on the tail, joins its ring to the lowest source track and has no separate rail pin.

In the quad, A (M3) fingers take the lower-left and upper-right quadrants and B (M4) fingers the other two. That placement is a convention of the generator, not a checked rule: the own checks ask for a common centroid and the right facing, so a checkerboard (A B A B over B A B A), which is also a valid common centroid, would pass them. Every finger has DA on X and DB on Y. In the NMOS quad the lower row is placed at R0 and the upper row at R180, so both rows face their drains into the middle channel. In the PMOS quad every finger is mirrored in x (MY below, MX above), so that its DA half lies on the side toward which holes are deflected. Sources of A and B come out separately as SA and SB.

The pair and the mirror share one row writer. Every row holds the same sequence, so a column carries the same group in every row and the stubs that meet in a channel from above and below are on one net. Even rows are placed R0 and odd rows MX, so drains and gates of a row pair share the channel between them and the sources share the channels outside. A pair takes two rows when its A B B A groups divide evenly and one row otherwise, because a taller PMOS pair would put its middle beyond 15 um of the ntap ring (LU.3). A mirror's row spreads half of each count evenly over the left half and mirrors it onto the right, and a group with an odd count takes the middle place, so a ratio list may hold one odd count (1 : 2 : 6 becomes C B C C A C C B C). With `-rows 2` a mirror or an array holds half of every count in each of two rows alike, so every count must be even and the half row obeys the same rule (20 : 60 becomes two rows of 10 : 30, and 10 : 10 : 2 : 2 is refused). With `-sources split` each group X brings out its own source SX on a track of its own in the channel below the row. That needs one row and a well off S, and it is what the generator pair asks for (M1b's source on VSS, M2b's on Rb). An array is one group A on ports D, G and S. Dummies are placed as the units of their row (R0 or MX), so that every unit sees a channel at the row's pitch on each side, and each is strapped in metal1 to the ring side nearer to it; the right-hand dummy's strap runs across its own channel, which is on the same net.

The MiM array is the most nearly square one that holds the units, with a ring of dummy units around it. Units are placed in pairs mirrored through the centre, and a group with an odd count takes the centre unit. All bottom plates lie on one metal3 sheet (BOT). Top plates reach a metal4 track in the channel beside them, the tracks alternate B and A, and the A tracks meet on a trunk on the left and the B tracks on one on the right. A dummy's top plate is tied to BOT, so the dummies add no capacitance. At most two groups are routed. BOT lies over the substrate (26.7 fF from BOT to VSS in mim_12, against 1.45 fF from A), so BOT goes on the low-impedance node, in the MAGAMP the output, and A on the first-stage output.

In the resistor string the units stand side by side at a 2.0 um pitch and are joined at alternate ends in metal1. The joints carry plain labels N1, N2 and so on from R0, the ends come out as metal2 pins R0 and R1, and both heads of each dummy are strapped in metal1 to the ring, so the dummies sit on VSS. The bodies stand 0.59 um apart, so Magic merges the RPM implants of neighbours into one sheet.

`cue::resistor` reloads res_high_unit (`flush`) before it draws a string. Magic 8.3 (rev 629) writes a cell's `bloat-all` layers, among them RPM (86/20, grown from xhrpoly and xpc), only the first time a session writes that cell to GDS, and leaves them out afterwards. `make` writes every tile in one session, so before this reload only the first string in the catalogue kept the implant on its units. The later ones had RPM only in the parent's slivers between the units, which KLayout flagged as rpm.1a, and LVS read their bodies as res_generic_po. With the reload, strings of 1 to 24 units and of 32 units, built in one session on a clone of 279dae0 with this change, passed drc (KLayout and Magic) and lvs in `signoff run --only drc,lvs` of a scratch configuration that lists them. That configuration is not kept. The catalogue holds strings of 4, 8 and 20 units.

Pins are on the track grid of their layer (metal1 0.34 um, metal2 0.46 um, metal3 0.68 um, metal4 0.92 um, offset half a pitch from the cell origin).

## Own checks

signoff cannot judge six properties of these tiles. Extraction does not show a guard ring, LVS flattens the quad and merges its halves and swaps drain and source freely, so it cannot tell which way a finger or a unit faces, neither DRC nor LVS looks at where a pin sits or on which metal, where a matched device's centroid lies or where the dummies stand, and LVS drops shorted dummies and holds the layout only to a netlist that the same generator wrote, so a dummy of the wrong size passes it, and so does a unit of the wrong size or one drawn drain down. Six checks of our own cover the layout, and the catalogue's calls cover the netlist. `make checks` runs them on every catalogue cell, with the checks of each cell named in `tiles/catalogue.tcl`, and `make test` fails when one fails.

| Check | Holds | Cells |
|---|---|---|
| ring | every device lies inside a closed tap ring whose net carries exactly one pin, the rail of the devices' bodies: a ptap ring on VSS for nfets, an ntap ring on the well net for pfets (VDD or the tile's own S, never another net), whose channels must also sit in n-well on that net, and a ptap ring on VSS for MiM capacitors and resistors; along every side of the ring, tap contacts at most 0.34 um apart, mcon at most 0.68 um apart and an unbroken metal1 strap | all |
| orientation | in a quad, in every split-drain finger, the half that a field out of the die favours drains into X and the other into Y, the leaf's DA and DB pins are on X and Y, and the layout places as many split-drain leaves as the netlist; in any other tile, every unit of a row is placed in the same orientation, and the rows follow the row rule below | the three quads, pairs, mirrors, arrays, resistor strings |
| grid | every pin's centre lies on its layer's track grid (metal1 0.34 um, metal2 0.46 um, metal3 0.68 um, metal4 0.92 um pitch, offset half a pitch from the cell origin), and a pin on any other layer fails; with the catalogue's call, every pin is on the layer that the Tiles table gives for its procedure | all |
| centroid | the area-weighted centroids of every two matched groups coincide within 0.005 um in x and in y, and a tile with one group is held against its dummies | all but the ring wrappers |
| dummies | every row of devices (devices whose boxes overlap in y, in order of their centres in x) begins and ends in a dummy; in a MiM array every column (boxes that overlap in x) does too, as its dummies ring it; every dummy has the width, height and area of channel, top plate or body of each unit beside it in its row or column | pairs, mirrors, resistor strings, MiM arrays |
| units | every group has the count of units that the catalogue's call asks for, and every unit has the kind, W and L of the call's unit leaf (Leaves table), with L taken along its current | quads, pairs, mirrors, arrays, resistor strings, MiM arrays |
| units, direction | in a pair, mirror or array, every unit drains into the contact row that faces the channel of its row pair, the upper one in the lowest row and the lower one in the row above, as found from the nets of the diffusions on either side of its channel | pairs, mirrors, arrays |
| units, pitch | along every row, neighbouring devices, units and dummies alike, stand at one centre spacing, the least of the row, to the nm | pairs, mirrors, arrays, resistor strings, MiM arrays (rows only) |
| units, dummy turn | every MOS or resistor dummy conducts along the same axis as the unit beside it | pairs, mirrors, arrays, resistor strings |
| units, spread | in a row of N places, a group of m units leaves less than N/m places from either end of the row to the centre of its nearest unit, and less than 2N/m between the centres of two of its units in turn | pairs, mirrors |
| units, enclosure | no group's unit centres lie within another group's span while that span reaches past them on both sides in x or in y | MiM arrays |

The row rule of the orientation check is the row writer's: a unit's orientation is the transform of the leaf placement that holds it, the most common orientation of a row stands for the row (its leftmost on a tie) and every other unit of the row fails, and in a tile of transistors the second row is the first row's mirror image in y (R0 below, MX above), so that the two rows share the drain and gate channel between them. Rows of resistors and of MiM units are all placed alike. The MiM array is not judged by it, because mim_unit looks the same turned by 90 degrees.

A ring wrapper holds a single leaf, so it has no two groups and no centroid to match, and its checks are ring and grid only. An array is one device, and its centroid is held against its dummies.

The units check takes its groups from the nets that the catalogue's call names (the Nets rule below), not from the instance names of the generated netlist, and its sizes from the leaf table, so a unit that the generator drew and listed wrongly in both views still fails. Its rules are exact to the nm. A quad has no pitch rule, because each finger holds two channels, and the direction of its fingers is the orientation check's. The pitch of a MiM array is held along its rows only, since the middle channel between its rows holds two tracks when the channels are odd in number. A resistor has no direction, and a MiM plate is square, so neither has a direction or a dummy turn. The spread rule judges pairs and mirrors, and not the quad, whose A fingers take two whole quadrants by design. Every row of the catalogue passes it, and a row whose groups are laid out one after another fails it (2 : 5 drawn A B B B B B A, where the plan gives B A B B B A B).

Each procedure asks for a set of checks, and a catalogue cell whose list lacks one of them fails under the name `catalogue`, so a cell with an empty list fails too, whatever its files hold:

| Procedure | Checks it asks for |
|---|---|
| `cue::quad` | ring, orientation, grid, centroid, units |
| `cue::abba`, `cue::mirror`, `cue::array`, `cue::resistor` | ring, orientation, grid, centroid, dummies, units |
| `cue::mim` | ring, grid, centroid, dummies, units |
| `cue::wrap` | ring, grid |

`make checks` also holds the catalogue to the sign-off's cell list: every catalogue cell must be in `library.cells` (or a `[[cell]]`) of `signoff/tiles.toml`, so that drc, lvs, pex and lef judge it, and every cell that the configuration lists, or names in a spec, a bench or a drc, lvs, pex or lef fault, must be a catalogue cell. `checks/signoff_cells.py` reads the configuration and its includes with Python's tomllib and prints the cells. A file it cannot read fails the check, and so does a fault that names neither a check nor a command, a check that signoff does not have in its own spelling (`DRC:quad_nfet_4` for `drc:quad_nfet_4`), or a drawn check whose colon is followed by no cell.

The ring's sides are found from its hole, the nearest tap edge in each direction from the middle of the devices it holds. Each side runs from one end of its tap to the other, and a corner piece belongs to both of its sides. Along a side, the widest stretch not covered by a tap contact, from an outer corner to the first contact or between two contacts, may be 0.34 um, one contact pitch; the leaves leave 0.17 um between contacts and 0.205 um beside a corner. The same holds for mcon on the ring's net with 0.68 um, two pitches, since a segment holds an mcon on every other contact (the leaves leave 0.51 um, and 0.545 um beside a corner), and for the metal1 strap with no gap at all. The ring is then tied to its rail along its whole length and not through one side.

Every catalogue cell's netlist is also held to the call that draws it in `tiles/catalogue.tcl`, before any check judges it (`checks/catalogue.tcl`). What the call asks for comes from its own arguments and the tile rules above, not from the generated netlist:

- Units. `cue::quad 1` asks for 2 A and 2 B fingers (A holds two quadrants), `cue::abba nfet 4` for 4 units a side, `cue::mirror pfet {1 2 6} S` for A 1, B 2 and C 6, `cue::mim mim_12 {12}` for 12 A units, `cue::resistor res_high_4 4` for 4 units and `cue::wrap` for one leaf. The netlist's top-level instances are counted by group from their names.
- Dummies. Two for each row of a pair, a mirror or an array, one at each end: a pair takes two rows when its A B B A groups divide evenly and one otherwise (4 for `cue::abba nfet 4`, 2 for `cue::abba nfet 6`), a mirror or an array the rows its call gives (2 for `cue::mirror pfet {1 2 6} S`, 4 for `cue::mirror pfet {20 60} VDD -rows 2`). A resistor string has 2. A MiM array of N units is the most nearly square array of exactly N, in a ring of dummies one unit wide (18 for 12 units in 3 x 4). A quad and a ring wrapper have none.
- Nets. Every unit of a group must sit on the nets that the call names for that group, so all units of one group share their nets: a pair's A on gate GA and diffusions DA and S, B on GB, DB and S; a mirror's group X on the shared gate G and DX and S, or SX where its call splits the sources; an array's units on D, G and S; a quad's two halves on X and Y with gate G and source SA (A) or SB (B); a MiM unit of group X from top plate X to BOT; a ring wrapper's leaf on its own port names. The body is on the call's rail: VSS for the nfet families, VDD for pfet, or S where the call puts the well on S. Units are compared at the kit devices below them, with gate and body fixed and drain and source in either order; the two halves of a split leaf are alike there, and the orientation check tells them apart in a quad. Every terminal of a MOS dummy is on the rail, so a dummy whose gate alone is on a signal net fails; a MiM dummy has both plates on BOT, and a resistor dummy both heads and body on VSS. The units of a resistor string must join end to end into one string from R0 to R1, on VSS.

A cell whose units, dummies or nets differ fails every check named for it, and so does a call that names no known procedure, a count that is not a whole number above zero, a device family not named above, a well on another rail, a pair with an odd count a side, a row count other than one or two, an unknown option, or split sources in an array or with the well on S. The layout is then held to the netlist by kind and by group as below.

Magic loads the tile with the leaves on its search path and saves a flat copy (`checks/flatten.tcl`). The judging is plain Tcl on that copy (`checks/run.tcl`). Conductors connect where they share an edge or area, as in Magic, and a ring is closed when the space outside it cannot reach a channel, so a 5 nm gap opens it and so do two pieces that meet only at a corner. Electrons that run from source to drain are pushed by a field out of the die to the left of their travel, so with the drain up the favoured half of an nfet finger is the left one. Holes are pushed to the right, and the check takes the carrier from the quad's netlist.

The centroid check takes its groups from the netlist's instance names. X<GROUP><n> (one uppercase letter, then a number) is a unit of device GROUP and XDUMMY<n> is a dummy. A layout device is one touching set of rects of its body types:

| Kind | Magic types | Weight | Terminals |
|---|---|---|---|
| nfet, pfet | nmos, pmos | gate area | the channel's own net (the gate) and the two diffusion pieces that abut it |
| MiM | mimcap, mimcapcontact | top-plate area | the top plate's net and the metal3 under it |
| resistor | ppolyres (xhrpoly) | body area | the two contact heads (xpolycontact) that it touches |

A terminal is named by the plain labels on its net, since every internal net of a tile is labelled. Each device takes the group of the netlist devices with the same kind and terminal nets (drain and source in either order). A device that matches no group or more than one fails, and so does a count per group that differs from the netlist. The comparison uses cross-multiplied whole-number moments. It is exact and gives the same figure whichever group is named A.

Before judging, each check holds the layout to the tile's own netlist: the pins must equal the ports, and the devices of each kind must equal the netlist's in number, with at least one device. A Magic message about a file it could not read in full ("couldn't be read", "Creating new cell", "format error", "Malformed", "Unrecognized layer", "error"), a line that either reader cannot place, or any Tcl error fails the check. Magic skips a malformed rect line without a word, and drops a rect whose corners are inverted, so the layout and every leaf it uses are also read line by line before the flat copy is judged. That reader takes runs of blanks between the numbers of a line as one, as Magic does, and refuses a rect with inverted corners or no area, naming the file and line. It reads each leaf from the file that Magic says it read ("Cell X read from path P"), and a leaf that Magic read from outside the leaf folders given, or from no file, fails. Magic's save records in a tile's `use` lines the absolute folder of its leaves, and Magic reads a leaf from that folder before its search path, so the build drops those folders: a tile loads its leaves from the folders that the check gives (`leaf/` of the tree that runs it, or `-leaves`), and a copy of the tree, such as a fault's, judges its own leaves.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run signoff/tiles.toml` or `signoff run signoff/magamp.toml` applies to a copy of the project before it rebuilds the tiles.

| Fault | Patch | Caught by |
|---|---|---|
| cut_diff_spacing | the split finger's notch cut to 0.20 um | drc:quad_nfet_4 |
| uncross_drains | both halves of every A finger on X and of every B finger on Y, in the layout only | lvs:quad_nfet_4 |
| drop_guard_ring | no tap pieces in any ring, the rail pin kept | the ring check (LVS and Magic's LU.2 fail as well) |
| open_guard_ring | one segment of the upper side left out (`ring_missing_segment.patch`) | the ring check alone, since DRC and LVS pass |
| mirror_finger | the first finger of every quad placed mirrored in x, its nets unchanged | the orientation check alone, since DRC and LVS pass |
| pfet_quad_electron_side | the PMOS quad placed as the NMOS one, so every finger's DA half lies on the electrons' side | the orientation check alone |
| pin_off_grid | the quads' Y pin drawn 5 nm above its grid point | the grid check |
| shift_pair_pattern | every row of the ABBA pairs rotated by one unit, netlist alike (`abba_shift_finger.patch`) | the centroid check (11.460 um in x on both pairs) |
| row_dummies_left | both dummies of a one-row tile at its left end, netlist unchanged | the dummy check on both mirrors |
| row_missing_dummy | the right-hand dummy of every pair's and mirror's lower row left out, netlist alike | the catalogue's dummy count on every pair and mirror (the dummy check too, when judged without the call) |
| dummy_on_signal | the lower row's left-hand dummy of every pair and mirror tied to DA, netlist alike | the catalogue's net rule |
| group_gate_swap | the A units of every pair's first column on GB, netlist alike | the catalogue's net rule |
| catalogue_unlisted | a cell abba_nfet_8 added to the catalogue and not to `signoff/tiles.toml` | the sign-off list check |
| catalogue_no_checks | res_high_4 in the catalogue with no checks | the check list of its procedure |
| short_dummy | nfet_dummy (L = 4 um) at the row ends of the nfet_long family instead of nfet_long_dummy, netlist alike | the dummy check's shape rule on mirror_nfet_long_1_4, since DRC and LVS pass |
| reversed_unit | one of OP1's tail units in mirror_nfet_2_5 placed MX, drain down, its stubs moved to meet its pads | the orientation check alone |
| wrap_pin_metal1 | the D pin of ring_nfet_long_unit drawn on metal1 at a metal1 track, with no via to metal2 | the grid check's pin-layer rule alone |
| half_width_pair | abba_nfet_4's B units drawn and listed as nfet_half_unit (W = 2 um) in their slots (`abba_half_b.patch`) | the units check's size rule, and the centroid check as drawn |
| turned_leaf_unit | a leaf nfet_unit_turned, nfet_unit with its D and S labels exchanged, for one of OP1's tail units in mirror_nfet_2_5, placed R0 like its row, in layout and netlist | the units check's direction rule alone |
| fixed_bias (magamp) | magamp_top's VBP on a diode of the 32 pfet units of mirror_pfet_10_10_2_10 fed by a fixed 15.93 uA (3.2 times the generator's 4.977 uA at tt and 27 C) instead of magamp_bias, in the netlist, since a bench must hold magamp_top | spec:drift on the schematic (2768.6 to 2781.7 ppm/C over the corners, against about 2780 in the hand analysis, in `signoff run signoff/magamp.toml` at 8ff6b4f) |
| quad_mirrored (magamp) | magamp_core's quad placed MY in layout/magamp_core.tcl, its netlist unchanged; the routes follow the pins, and drc and lvs pass it | the block's quad check (`make checks BLOCKS=magamp_core`), every finger's favoured half on Y |
| quarter_miller (magamp) | Cc of magamp_core cut from 12 mim_unit to 3, on a mim_3 tile that the patch adds to the catalogue, in the netlist only, so lvs of magamp_core fails in that copy as well | spec:phase_margin on the schematic (29.6 degrees at ff_cold, 40.0 at ff_hot, in `signoff run signoff/magamp.toml` at 13df851) |

The faults caught by the own checks run `make checks` on the patched copy. Where the patch changes the drawing of some procedures only, the command judges only the layouts of the cells that those procedures draw (`make checks PROCEDURES=...`). Every catalogue cell's check list and the sign-off's cell list are still judged, and a procedure that draws no catalogue cell fails the command. The narrowing follows what each patch can reach, not which cells happen to show the fault:

| Fault | Patched code | Layouts judged |
|---|---|---|
| drop_guard_ring, open_guard_ring | `cue::ring`, which every tile calls | every catalogue cell |
| mirror_finger, pfet_quad_electron_side | the quad's plan in tiles/plan.tcl | `cue::quad` |
| pin_off_grid | `cue::pin` for a pin named Y, which only the quads have | `cue::quad` |
| shift_pair_pattern | the ABBA plan in tiles/plan.tcl | `cue::abba` |
| row_dummies_left, row_missing_dummy, dummy_on_signal, group_gate_swap | the row writer in tiles/matched.tcl and the row netlist in tiles/plan.tcl, used by pairs, mirrors and arrays | `cue::abba`, `cue::mirror`, `cue::array` |
| catalogue_unlisted | the catalogue, which gains a pair | `cue::abba` |
| catalogue_no_checks | the catalogue, whose resistor string loses its checks | `cue::resistor` |
| short_dummy, reversed_unit, half_width_pair, turned_leaf_unit | the row writer in tiles/matched.tcl (and for short_dummy and half_width_pair the row netlist in tiles/plan.tcl; turned_leaf_unit adds a leaf that only its cell uses) | `cue::abba`, `cue::mirror`, `cue::array` |
| wrap_pin_metal1 | `cue::wrap` | `cue::wrap` |

A patch that reached further than its row says would go unseen in the cells left out, so a new patch of shared code such as `cue::pin` or `cue::ring` is run on every cell unless its row argues otherwise.

The other patches in `tests/faults/` are cases of the own-check suites (`tests/ring.test`, `tests/orientation.test`, `tests/grid.test`, `tests/centroid.test`, `tests/dummies.test`, `tests/catalogue.test`, `tests/inputs.test`), which apply them to a copy of `tiles/` and `leaf/` in the same way. Among them, `quad_shift_row.patch` shifts the quad's upper row by one finger, netlist alike, and must fail the centroid check by 6.000 um in x, and `abba_one_row.patch` draws every pair in one row, a dummy at each end, two dummies short of the call. `unit_flip_x.patch` places one unit of abba_nfet_4's upper row flipped in x (R180 in an MX row), and `rows_alike.patch` places the upper row of array_nfet_12 as its lower row (R0); both must fail the orientation check. `tests/units.test` applies six more, each of which must fail a rule of the units check: `pair_b_reversed.patch` (every B unit of the pairs drain down, direction), `row_right_dummy_out.patch` (the right-hand dummy of every row a pitch further out, pitch), `dummy_r90.patch` (the square dummies turned a quarter, dummy turn), `mirror_bunched.patch` (mirror rows built by integer division, spread), `mim_enclosed.patch` (A's MiM pairs dealt first, enclosure) and `mirror_outer_a.patch` (the outer A units of mirror_nfet_4_4 0.34 um further out, pitch).

## Catalogue

| Cell | Content | Pins | Area (um^2) |
|---|---|---|---|
| quad_nfet_4 | MAGAMP quad, one finger a quadrant | X, Y, G, SA, SB, VSS | 300.56 |
| quad_nfet_8 | two fingers a quadrant | X, Y, G, SA, SB, VSS | 530.06 |
| quad_pfet_4 | PMOS counterpart of quad_nfet_4 | X, Y, G, SA, SB, VDD | 304.40 |
| abba_nfet_4 | 4 + 4 nfet_unit, two rows of A B B A | DA, DB, GA, GB, S, VSS | 657.17 |
| abba_pfet_8 | 8 + 8 pfet_unit, two rows of A B B A A B B A, well and ring on S | DA, DB, GA, GB, S | 1067.80 |
| mirror_nfet_4_4 | 4 : 4 nfet_unit, A B A B B A B A | DA, DB, G, S, VSS | 645.04 |
| mirror_pfet_1_2_6 | 1 : 2 : 6 pfet_unit, well and ring on S | DA, DB, DC, G, S | 801.51 |
| mim_12 | Miller capacitor, 12 units in a 4 x 3 array and a ring of 18 dummies | A, BOT, VSS | 1420.70 |
| mim_2_2 | 2 : 2 checkerboard and a ring of 12 dummies | A, B, BOT, VSS | 877.94 |
| mim_8_8 | 8 : 8 checkerboard and a ring of 20 dummies | A, B, BOT, VSS | 1753.10 |
| res_high_4 | Rb, four res_high_unit in series (37.8 kOhm at tt, 27 C) and two dummies | R0, R1, VSS | 694.04 |
| ring_nfet_unit, ring_nfet_split, ring_nfet_dummy | one nfet leaf in a ring on VSS | the leaf's ports, VSS | 61.94 |
| ring_pfet_unit, ring_pfet_split, ring_pfet_dummy | one pfet leaf in a ring on VDD | the leaf's ports, VDD | 63.68 |
| abba_pfet_4 | 4 + 4 pfet_unit, two rows of A B B A, well and ring on S | DA, DB, GA, GB, S | 663.25 |
| abba_nfet_half_2 | 2 + 2 nfet_half_unit, one row of A B B A | DA, DB, GA, GB, S, VSS | 305.32 |
| array_nfet_12 | 12 nfet_unit in two rows of 6 | D, G, S, VSS | 780.18 |
| mirror_pfet_20_60 | 20 : 60 pfet_unit in two rows of 10 : 30 | DA, DB, G, S, VDD | 4280.90 |
| mirror_pfet_12_12 | 12 : 12 pfet_unit in two rows of 6 : 6 | DA, DB, G, S, VDD | 1472.50 |
| mirror_pfet_10_10_2_1 | 10 : 10 : 2 : 1 pfet_unit in one row | DA, DB, DC, DD, G, S, VDD | 1769.20 |
| mirror_pfet_10_10_2_10 | 10 : 10 : 2 : 10 pfet_unit in one row, the generator's vbp mirror with MD of 10 units | DA, DB, DC, DD, G, S, VDD | 2392.46 |
| mirror_nfet_2_5 | 2 : 5 nfet_unit, B A B B B A B | DA, DB, G, S, VSS | 587.43 |
| mirror_nfet_long_1_4 | 1 : 4 nfet_long_unit, B B A B B, a source for each group | DA, DB, G, SA, SB, VSS | 1163.30 |
| mim_4 | 4 units in a 2 x 2 array and a ring of 12 dummies | A, BOT, VSS | 799.19 |
| ring_nfet_half_unit, ring_nfet_half_dummy | one half-width nfet leaf in a ring on VSS | the leaf's ports, VSS | 51.23 |
| ring_nfet_long_unit, ring_nfet_long_dummy | one long nfet leaf in a ring on VSS | the leaf's ports, VSS | 179.67 |
| ring_pfet_narrow | pfet_narrow in a ring on VDD | D, G, S, VDD | 89.47 |
| res_high_8 | eight res_high_unit in series and two dummies | R0, R1, VSS | 1080.1 |
| res_high_20 | twenty res_high_unit in series and two dummies | R0, R1, VSS | 2173.9 |

The areas are figures of `signoff run signoff/tiles.toml` (report.json): those of the first seventeen cells at commit 2b24a27, which ended SIGNOFF PASS, and those of the cells below them at commit 3caef91, except mirror_pfet_10_10_2_10 and ring_pfet_narrow, which come from the run at commit 30ed262 (SIGNOFF PASS), mirror_nfet_long_1_4, which grew with the 19 um leaf and comes from the run on the tree of commit 17b18f1 (SIGNOFF PASS), and res_high_8 and res_high_20, which come from the run at commit 47dbffa (SIGNOFF PASS). They include the implant around the ring, so they are slightly larger than the LEF size (14.42 x 47.06 um for res_high_4).

## MAGAMP devices

Every device of magamp_core and magamp_bias, in the sizes of doc/hand_analysis.md, has a catalogue cell. The block netlists instance these cells, one instance each unless a count is given, and join the ports as below.

| Block | Device | Size | Cell | Units |
|---|---|---|---|---|
| magamp_core | M1, M2, input pair | 16/4 a side, n-well on the tail | abba_pfet_4 | 4 pfet_unit a side (A = M1, B = M2) |
| magamp_core | M3, M4, split-drain quad | 2 fingers of two 2/4 halves each | quad_nfet_4 | 2 nfet_split each (A = M3, B = M4) |
| magamp_core | M5, tail, and M7, second-stage load | 80/4 and 240/4 on vbp | mirror_pfet_20_60 | 20 and 60 pfet_unit (A = M5, B = M7) |
| magamp_core | M6, second stage | 48/4 | array_nfet_12 | 12 nfet_unit |
| magamp_core | Cc | 0.64 pF at tt | mim_12 | 12 mim_unit, BOT on OUT |
| magamp_bias | M1b and M2b | 4/19 and 16/19, sources apart (M2b's to Rb) | mirror_nfet_long_1_4 | 1 and 4 nfet_long_unit (A = M1b, B = M2b) |
| magamp_bias | M3b, M4b, MB's feed and MD | 40/4, 40/4, 8/4 and 40/4 on vbp | mirror_pfet_10_10_2_10 | 10, 10, 2 and 10 pfet_unit (A to D in that order, DD joined to G) |
| magamp_bias | Rb | 37.96 kOhm at tt | res_high_4 | 4 res_high_unit |
| magamp_bias | OP1 pair | 4/4 a side | abba_nfet_half_2 | 2 nfet_half_unit a side |
| magamp_bias | OP1 load | 48/4 a side | mirror_pfet_12_12 | 12 pfet_unit a side (A on the diode side) |
| magamp_bias | MB and OP1's tail | 8/4 diode and 20/4 | mirror_nfet_2_5 | 2 and 5 nfet_unit (A = MB, DA joined to G) |
| magamp_bias | MN, level shifter | 4/19 | ring_nfet_long_unit | 1 nfet_long_unit |
| magamp_bias | start-up pull-up | three 0.42/19 in series, gates on VSS | ring_pfet_narrow | 3 instances of 1 pfet_narrow |
| magamp_bias | start-up sense on M1b's gate | 4/19 | ring_nfet_long_unit | 1 nfet_long_unit |
| magamp_bias | start-up pull-down on vbp | 4/4 | ring_nfet_unit | 1 nfet_unit |
| magamp_bias | generator compensation, Rz between M1b's and M2b's drains | 75.9 kOhm at tt | res_high_4 | 2 instances in series |
| magamp_bias | generator compensation, Cz from OP1's output to VSS | 1.27 pF at tt | mim_12 | 2 instances, BOT on VSS |

Two sizes changed against the architecture so that the tiles can hold them (doc/hand_analysis.md, Size changes for the tiles): OP1's pair is built of two half-width units a side, because a common-centroid pair needs A B B A, and MB and its feed take two units each, because a mirror row holds one odd count and OP1's tail of 5 shares a tile with MB. Every budget still holds at every corner.

The generator differs from the architecture in four more places, all set while its netlist was written (doc/hand_analysis.md, Generator as built): MD has 10 units and MN is M1b's size, so that the level shifter has no second state at high current; Rz and Cz compensate the loop; the start-up sense is a long device, so that the branch lets go of vbp only near the operating point; and M1b, M2b and their leaf are 19 um long, the length that the sizing picks once M2b is fitted as the unit that the tile repeats.

## MAGAMP blocks

The block netlists are hand-written SPICE in design/. Every instance is a catalogue cell, and each block file includes build/spice/magamp_tiles.spice, which `make` (target `blocks`) writes from the tile netlists with each subcircuit once (design/tiles.tcl).

| Cell | Pins | Content |
|---|---|---|
| magamp_bias | VDD, VSS, VBP | beta multiplier, OP1, level shifter, compensation, start-up |
| magamp_core | VDD, VSS, VSSQ, INP, INN, OUT, VBP | input pair, quad (SA and SB on VSSQ), tail and load mirror, second stage, Cc |
| magamp_top | VDD, VSS, VSSQ, INP, INN, OUT | magamp_bias and magamp_core |

The benches run magamp_top in the closed-loop set-up of the specification (R1 = 10 kOhm from INN to a reference at 0.11 - VDD/20, which puts OUT near mid-supply, R2 = 100 kOhm from OUT to INN, INP at 0.10 V, 5 pF on OUT, VSSQ to VSS through a 0 V source).

| Bench | Prints | Row |
|---|---|---|
| benches/supply.sp | idd_ua, the current from VDD | supply_current |
| benches/startup.sp | ibias_error_pct, the largest error of the bias current (half the quad's current) 100 us after a 10 us and a 10 ms supply ramp, with and without 1 GOhm from OP1's output to VSS; an ngspice error when the DC bias current is under 2 uA | startup |
| benches/bias_loop.sp with benches/bias_loop.tcl | phase_margin_deg and gain_margin_db of the generator's loop, by Middlebrook's voltage and current injection at MN's gate | bias_phase_margin, bias_gain_margin |
| benches/loopgain.sp | dc_gain_db, the probe's DC loop gain plus 20 log10(11), and phase_margin_deg, by Middlebrook's voltage and current injection between OUT and R2; also the loop's crossing_hz and the amplifier's unity-gain frequency ugf_hz (the loop gain times 11); an ngspice error when the loop's phase at 1 Hz lies more than 90 degrees from zero | dc_gain, phase_margin |
| benches/noise.sp | vn_uvrms, the input-referred noise from 1 Hz to 100 kHz, and vn_1k_uvrms from 1 kHz to 100 kHz, with R1 and R2 noiseless (`noisy=0`); the density at 10 Hz, 1 kHz and 100 kHz, and the whole density in noise_density.txt of the run folder | noise |
| benches/psrr.sp | psrr_1k_db, the output from INP over the output from VDD at 1 kHz, which in the closed loop equals the open-loop ratio Ad / Avdd; also psrr_1hz_db and both closed-loop gains | psrr (stretch) |
| benches/field.sp | drift_ppm, the box figure (Smax - Smin) / (\|S(27 C)\| x 85 C) of the output's field sensitivity S over 0 to 85 C in steps of 1 C at the corner's process, supply and passives, and field_mv_per_t, S at 27 C with its sign; also S at 0, 55 and 85 C, S referred to INP (over 11) and Iq at 27 C | drift, drift_stretch (stretch) |
| benches/offset.sp | vos_mv, OUT's departure from VDD / 2 over the closed-loop gain of 11, signed as a source in series with INP, one mismatch sample a run; an ngspice error when 1 mV more on INP moves OUT by less than 10 mV | offset_sigma (40 samples at tt) |

The field bench adds the architecture's field model in the bench only, a behavioural source that draws 0.03 B (T / 300 K)^-1.5 Iq / 2 out of X of the core and delivers it into Y, with Iq read through the 0 V source on VSSQ. One DC sweep of the temperature from 85 down to 0 C runs inside a sweep of B over -0.1 and +0.1 T, so that the offset cancels and every step starts from the last solution. Swept upwards, the first point at ss_hot needed true gmin stepping. The bench runs at `reltol=1e-6`, because the output difference is a small difference of two large values, and the offset bench uses the same tolerances. A field out of the die lowers OUT (-68.87 mV/T at tt), so it acts as a fall of INP.

The field and offset benches are held to a stand-in (tests/cases/benches/field_stub.spice), whose core has X and Y on 1 kOhm each, an amplifier whose input is offset by a multiple of V(Y) - V(X), and a quad current with a chosen temperature law, in `tests/field.test`. The sensitivity at 0, 27, 55 and 85 C and the box figure agree with their closed forms within 0.1 % for a sensitivity falling as T^-1.5 and for one rising as T^1.5, the sign follows the stand-in's, an input offset of 20 mV leaves the sensitivity unchanged, and a core with no field response or no X and Y voids the run. The offset bench reads an offset of +2 mV and one of -3 mV within 1 uV, voids a stand-in with an open-loop gain of 105 and passes one of 115. At tt, the sensitivity of magamp_top is held to the hand analysis's 11 Vosm with the same sign within 5 %.

Each small-signal bench is held once, at tt, against a second simulation of the schematic or a hand integration (`tests/small_signal.test`, part of the suites). The second decks are in tests/cases/benches/, and `tclsh benches/decks.tcl WORK DECK CORNER` runs any of them, or a bench, on the schematic at a locked corner and prints its figures.

| Figure | Held against | Tolerance |
|---|---|---|
| dc_gain_db | the open-loop gain driven differentially at 1 Hz, with the DC point held by 1 GH from the divider to INN and the drive brought in through 1 F (openloop.sp) | 1 dB |
| phase_margin_deg | voltage injection alone between OUT and R2 (loopgain_voltage.sp), which reads 1.9 degrees high at tt (75.5 against 73.6 degrees, `tclsh benches/decks.tcl` on both decks at 3206794) because the output's own impedance at the crossing is not negligible beside R1 + R2 | 3 degrees |
| vn_uvrms, vn_1k_uvrms | the written density integrated by hand, as a power of the frequency between points | 1 % |
| psrr_1k_db | the 1 kHz part of OUT under a 1 mV, 1 kHz sine on VDD in a transient run (psrr_ripple.sp), against 1 mV times the closed-loop gain over the rejection | 3 % |

A factor of 2 in the loop gain moves the phase margin at tt by 8 to 13 degrees, so the 3-degree tolerance still refuses it. That spread comes from one run of benches/loopgain.sp at tt with two more measures, the phase where the loop gain is 6 dB above and below unity (81.7 and 60.0 degrees), a copy of the deck that is not kept. The same file runs each bench on a stand-in amplifier of known gain, poles, supply coupling and input noise (tests/cases/benches/amp_stub.spice) and holds the figures to their analytic values.

The two generator rows are the project's own. signoff prints them as stretch rows, because the locked pending list cannot hold their layout items before magamp_top is drawn, and `make loop` (part of `make test`) holds the schematic to at least 45 degrees and 10 dB at every corner. `make op` runs the operating point at every corner and holds each device meant to be saturated, the design budgets of the hand analysis and a single operating state (benches/op.tcl).

## MAGAMP layout

magamp_core is drawn by layout/magamp_core.tcl, which places five built tiles and routes them with the routing procedures of tiles/route.tcl. `make` (target `layout`, after the tiles) runs it in Magic and writes build/mag/magamp_core.mag, its GDS and LEF, and build/spice/magamp_core.spice, the LVS netlist made of the block's schematic after the tile subcircuits it instances (`tclsh design/tiles.tcl -blocks`). magamp_bias and magamp_top have no layout yet.

The tail and load mirror is 244.62 um long and spans the top of the block. Below it the input pair sits over the quad, both centred on the block's vertical axis at 122.31 um, with M6 to their left and Cc to their right. Signals run on metal3 across and metal4 up and down. Metal4 crosses the transistor tiles, which use none, and no route crosses the MiM array. Each tile keeps its own guard ring on its rail, and the pair's n-well (on TAIL) stands 1.54 um from the mirror's (on VDD).

| Instance | Tile | Devices | Lower-left corner (um) | Orientation |
|---|---|---|---|---|
| xsources | mirror_pfet_20_60 | M5 (tail), M7 (second-stage load) | (0, 38.08) | R0 |
| xpair | abba_pfet_4 | M1, M2 | (103.36, 19.04) | R0 |
| xquad | quad_nfet_4 | M3, M4 | (114.42, 0) | R0, as the tile draws it |
| xm6 | array_nfet_12 | M6 | (49.80, 0.68) | MY, pins toward the pair |
| xcc | mim_12 | Cc | (143.48, 0) | R0 |

| Pin | Layer | Centre (um) |
|---|---|---|
| VDD | metal3 | (0.34, 39.78) |
| VBP | metal3 | (0.34, 47.26) |
| OUT | metal3 | (0.34, 46.58) |
| INP | metal4 | (99.82, 54.74) |
| INN | metal4 | (100.74, 54.74) |
| VSS | metal1 | (122.23, 0.17), on a rail along the bottom that joins the rings of M6, the quad and Cc |
| VSSQ | metal3 | (113.90, 0.34), a wire of its own from SA and SB |

X, Y and TAIL carry plain labels, so that a bench can reach them by name after extraction. X and Y leave the pair's drains on metal3, turn down on metal4 beside the pair and enter the quad on metal3, each with the same two turns. The layout script holds them to the same layers and to lengths within 5 % (`cue::matched`), and prints them to build/log/layout.log: X is 33.380 um and Y 34.740 um, 4.1 % apart, the same as a hand sum of their legs from the script's coordinates (2.32 + 18.36 + 12.70 um and 3.00 + 18.36 + 13.38 um). Y reaches M6's gate on the same metal3 track and Cc's top plate through the gap between the quad and the pair.

The block is 244.62 by 55.58 um in its LEF. signoff gives `magamp_core.area_um2` as 13,627 um^2 (`signoff run signoff/magamp.toml --only drc,lvs,lef` at c0958c5), against about 7,400 um^2 of tiles. The mirror sets the block's width, so the corners below it, left of M6 and right of Cc, stay empty. drc (KLayout's deck and Magic's full rules), lvs (150 devices and 7 ports) and lef pass for it.

### Routing procedures

Each procedure takes pins by name as INSTANCE.PORT, read from the placed tile's .mag and turned with its placement, or points in nm that the block script chooses for its own tracks. A point may name the layer of a wire that ends there, so that the next wire lands on it through a via stack. Every wire is recorded under a route name as a centre line.

| Procedure | Draws | Cases in tests/route.test |
|---|---|---|
| `cue::use CELL INSTANCE X Y ?ORIENT?` | a built tile, its lower-left corner at (X, Y), placed R0, MY, MX or R180 | pin-rect-orient, pin-rect-in-magic, use-twice, use-unbuilt, use-truncated, use-turned |
| `cue::pin_rect`, `cue::end_point` | a tile pin's rectangle and centre in the block | tile-ports, end-point, pin-unknown, instance-unknown, end-garbled |
| `cue::wire ROUTE LAYER FROM TO ?WIDTH?` | a straight wire between two ends that share x or y, with a via stack at a pin on another layer | wire-pins, wire-lands, wire-in-magic, wire-no-axis, wire-narrow |
| `cue::elbow ROUTE FROM TO HORIZONTAL VERTICAL ?FIRST?` | an L-shaped wire, a via stack at its corner when its legs differ in layer | elbow-length, elbow-vias, elbow-shared-axis |
| `cue::stack X Y FROM TO` | vias and pads that join every layer from one to the other and no layer beyond | stack-one-to-three, stack-three-to-one, stack-same-layer |
| `cue::strap ROUTE LAYER FROM TO WIDTH` | a straight wire of the given width, for rails | strap-width, strap-no-width |
| `cue::block_pin NAME LAYER AT` | a labelled pin square on its layer's grid | block-pin |
| `cue::matched FIRST SECOND LIMIT`, `cue::route_length` | nothing; refuse a pair on different layers or apart by more than the limit, of the shorter | matched-inside, matched-at-limit, matched-past, matched-layers, length-unknown |

The case wire-in-magic places two tiles in Magic, joins a pin of each and reads the saved cell back through the own checks' flattener, which finds both pins on one net.

### Block checks

`make checks` judges every block in build/ after the catalogue (`make checks BLOCKS=magamp_core` judges the block alone, into build/checks/blocks.txt). The flat layout is read as for the tiles. A net is named by the block's own labels and by the tile pins on it, each read through its instance's connections in build/spice/magamp_core.spice.

| Check | Holds |
|---|---|
| grid | every pin of the block on its layer's track grid, and the block's lower-left corner at the origin |
| rails | every device lies in a closed tap ring whose net carries the name of its body's rail and no other: the body of its tile's MOS, or the net on a MiM tile's VSS port. A pfet also sits in n-well on that rail, so the pair's ring and well must be on TAIL |
| quad | in every quad tile as placed, every finger's favoured half drains into the block net on the quad's X port and the other half into the net on its Y port. A rotation passes and a mirror fails |
| mim | no metal3 that the block draws itself lies over a MiM array (the span of its capacitor layers), except inside the MiM tile's own pin squares, where OUT lands on the bottom plate |
| pair | the block's own wiring on X and Y crosses no device |

The rings' contacts and straps are the tiles' own ring check's. tests/blocks.test judges the built block and copies of it: the quad mirrored in x or in y (every finger fails) and turned by 180 degrees (passes), the quad's X and Y exchanged in the netlist, the quad's body and the pair's well moved onto other nets in the netlist, a ring with a gap of one unit, metal3 that ends on the MiM array's edge (passes) and 10 nm past it (fails), X wiring that ends on the edge of a pfet (passes) and 10 nm over it (fails), and a missing layout, netlist or quad.

## Hand analysis

The MAGAMP's sizes and its predicted figures come from a hand analysis in Tcl (analysis/), written up with its results in doc/hand_analysis.md.

| File | Content |
|---|---|
| analysis/design.tcl | the device table of magamp_core and magamp_bias |
| analysis/kit_fit.tcl | an ngspice jig that fits k, Vt, gm, gds, gate capacitance and noise (1 Hz and 1 kHz to 100 kHz) of every device at its own operating point, and Rb and the MiM unit, at every locked corner |
| analysis/kit.txt | the fit, generated by `tclsh analysis/kit_fit.tcl` (`make kit`) |
| analysis/magamp.tcl | Equations 1 to 3, the predicted sensitivity law and drifts, the sizing and the budgets at every corner, with the amplifier's unity-gain frequency, its noise from 1 kHz and its supply rejection at 1 kHz as predictions without a limit |

The sizing recomputes every size from the fit and fails when the design table holds another, and `make analysis` fails when the committed fit differs from a fresh one. After a change to the design table, run `make kit` and then `make analysis`. The predicted drift is 1029 to 1208 ppm/C over the corners, which meets the specification's 1500 ppm/C but misses our own 20 % margin (1200 ppm/C) by 8 ppm/C at ff_hot. The analysis prints that miss on every run. It has no model of the generator's loop, which `make loop` measures on the schematic.

## Studies

Each study is a Tcl script that writes its ngspice decks and runs them on the schematic at the locked corners through the benches' deck runner, with its runs under build/studies/NAME and a short report in its folder. `make studies` runs the three, and is not part of `make test`, since they print laws and gate nothing. Their fits and log readers (studies/fit.tcl) are tested in the suites (`tests/studies.test`): a known power law and box figure, a fit of two points, garbled, doubled or missing figures and ngspice errors, each refused.

| Study | Measures | Result at d9e631f | Prediction |
|---|---|---|---|
| studies/sensitivity_vs_bias | exponent of the field sensitivity in Iq at tt and 27 C, the core fed from a fixed current from 3.15 to 20 uA | Iq^0.399 over 5 to 20 uA, Iq^0.332 over 3.15 to 10 uA | Iq^0.396 (paper Iq^0.5) |
| studies/drift_vs_bare_magfet | box drift of the bare field model, the fixed bias and the compensated amplifier at every corner | 4525.6, 2769 to 2782 and 927 to 1272 ppm/C | 4526, 2777 to 2780 and 1029 to 1208 ppm/C |
| studies/bias_exponent | exponent of Ibias (half of i(Vq)) in T over 0 to 85 C at every corner | T^1.306 (ff_hot) to T^1.460 (ff_cold), T^1.402 at tt | T^1.314 to T^1.453, T^1.386 at tt |

studies/res_high_unit and studies/split_drain are the earlier studies of the resistor unit and of the split-drain shapes.

## Test time

The table gives each step of `make test` on a clean clone with an empty HOME, on an 8-core machine with nothing else running. Before, at 2c64804, the steps ran one after another, and each was timed alone in that order (`make all`, then each step's command under `date`). After, at 78581ac, the times are those that `make test` prints in a run of `.ci/run`. The steps there share the cores, so each figure is the step's wall time under that load, and the total is the whole of `.ci/run`.

| Step | 2c64804 (s) | 78581ac (s) |
|---|---|---|
| build (`make all`) | 4.6 | about 6 (not timed apart) |
| units | 956.4 | 187 |
| checks | 146.2 | 59 |
| analysis | 2.0 | 8 |
| loop | 8.9 | 58 |
| op | 15.8 | 72 |
| signoff tiles | 499.4 | 279 |
| signoff magamp | 29.2 | 107 |
| matching | 19.2 | 26 |
| total | 1681.8 (28 min) | 311 (5 min 11 s) |
| lines printed | 1,265 | 126 |

An earlier run of `.ci/run` at 88cd838, which differs from 78581ac only in how a judging process's results are read, took 219 s, and one at 5a27eb6, which changed only this file, took 299 s, so the total moves by about a minute and a half from run to run on this machine. Both runs passed 448 cases with the one listed miss, where 2c64804 passed 432.

Most of the old time went to the own checks, whose Tcl placed every label by testing it against every rect and matched every mcon and strap piece against every piece of the ring. mirror_pfet_20_60 alone took 42 s, and the catalogue's 32 cells about 145 s, which the suites repeated in four catalogue-wide cases and the tiles faults in every `make checks`. The checks now find a label's rects and a cut's ring pieces through a 2 um grid of the rects, and sort a layer by left edge without a Tcl callback. On the flat layouts of all 32 catalogue cells, a script run once against a copy of the checks with the layout and ring code of 2c64804 gave the same nets, labels and devices and the same result of every check, to the character. That script is not kept. mirror_pfet_20_60 is now judged in about 11 s on its own, which is also the time of a whole `make checks` with the cells side by side. The critical path is the tiles sign-off, whose faults wait for one clean run of every distinct fault command before they start.

The units check added about 3 s to `make checks`: three runs of the whole command gave 13.4 to 15.3 s at 3b04969 (164 checks) and 16.6 to 17.8 s at 41a170d (188 checks), one after the other on this machine with the cells side by side, each run after `make tiles`.

## Known limits

The start-up pull-up pfet_narrow is 0.42/19 rather than 0.42/20. At the ss corner, at 0, 27 and 85 C alike, the kit's bin for a pfet_01v8 of 0.42/20 (pshort_model.41) fails BSIM4's parameter check in ngspice ("Fatal: Pclm = -0.00102272 is not positive"), which stops any simulation, while 0.42/19 simulates at tt, ss and ff at 0, 27 and 85 C.

The split-drain finger is drawn as the design asks, two separate channels with field oxide between them. A field deflects electrons inside each channel but cannot move them across the notch, so to first order the finger has no field response, and the MAGAMP's sensitivity exists only in the behavioural field source of the benches. A finger with one shared channel and a drain notch was drawn in four shapes and a T-shaped channel in a fifth. KLayout's deck passes all of them, Magic's full rules refuse every one (poly.7 and poly.8 where the notch crosses the drain edge of the gate, poly.11 for the T), and Magic's extraction keeps only one drain of a three-terminal channel. The case is the listed miss `split-shared-channel` in tests/misses and is described in doc/design_review.rst.
