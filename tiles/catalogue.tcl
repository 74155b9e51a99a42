# cell name, the call that draws it, and the own checks that judge it
set catalogue {
    quad_nfet_4     {cue::quad 1}           {ring orientation grid centroid}
    quad_nfet_8     {cue::quad 2}           {ring orientation grid centroid}
    ring_nfet_unit  {cue::wrap nfet_unit}   {ring grid}
    ring_nfet_split {cue::wrap nfet_split}  {ring grid}
    ring_nfet_dummy {cue::wrap nfet_dummy}  {ring grid}
}
