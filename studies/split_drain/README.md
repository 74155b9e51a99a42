# Shared-channel split drains

A split-drain MAGFET needs one channel that both drains share, so that a field can steer current from one drain to the other. The leaf nfet_split has two channels with a 0.27 um notch of field oxide between them, which has no first-order field response. This study draws five fingers with one shared channel and asks whether the kit's rules and Magic's extraction accept any of them.

| Shape | Drawing | Magic full rules | KLayout deck | Magic extraction |
|---|---|---|---|---|
| notch_stub | 0.27 um notch 0.2 um into the channel, poly stub 0.13 um past the gate edge filling the notch | poly.4, poly.7, poly.8 | clean | one device, DA to DB, w = 2, l = 4.135 |
| notch_gapped | 0.43 um notch 0.2 um into the channel, stub 0.13 um with 0.08 um to each drain | poly.7, poly.8 | clean | one device, DA to DB, w = 2, l = 4.135 |
| notch_deep | 0.27 um notch 0.5 um into the channel, no stub | poly.7, poly.8 | clean | one device, DA to DB, w = 2, l = 4 |
| notch_tall_stub | 0.43 um notch, stub 0.25 um past the gate edge | poly.7, poly.8 | clean | one device, DA to DB, w = 2, l = 4.135 |
| tee_channel | stem from the source, bar out to DA and DB | poly.11 | clean | one device, w = 2, l = 7.5 |

Magic flags poly.7 and poly.8 where the notch crosses the drain edge of the gate, because it wants drain diffusion and poly overhang on both sides of that corner. The T-shaped channel breaks poly.11 (no bends in transistors). In every shape Magic keeps two of the three diffusion terminals and drops the source, so LVS could not match such a finger either.

We keep the two-channel finger. The case stays open as the listed miss `split-shared-channel`.

## Run

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/split_drain/shapes.tcl < /dev/null
    signoff run studies/split_drain/shapes.toml --only drc

The table comes from these two commands at commit 6d59800. The first prints the extracted devices, the second the rule hits (build/signoff/shapes/report.json).
