# cell name, the call that draws it, and the own checks that judge it
set catalogue {
    quad_nfet_4     {cue::quad 1}           {ring orientation}
    quad_nfet_8     {cue::quad 2}           {ring orientation}
    ring_nfet_unit  {cue::wrap nfet_unit}   {ring}
    ring_nfet_split {cue::wrap nfet_split}  {ring}
    ring_nfet_dummy {cue::wrap nfet_dummy}  {ring}
    mim_12          {cue::mim mim_12 {12}}  {ring}
    mim_2_2         {cue::mim mim_2_2 {2 2}} {ring}
    mim_8_8         {cue::mim mim_8_8 {8 8}} {ring}
}
