# cell name, then the call that draws it
set catalogue {
    quad_nfet_4     {cue::quad 1}
    quad_nfet_8     {cue::quad 2}
    ring_nfet_unit  {cue::wrap nfet_unit}
    ring_nfet_split {cue::wrap nfet_split}
    ring_nfet_dummy {cue::wrap nfet_dummy}
}
