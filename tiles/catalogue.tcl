# cell name, the call that draws it, and the own checks that judge it
set catalogue {
    quad_nfet_4       {cue::quad 1}                   {ring orientation grid centroid}
    quad_nfet_8       {cue::quad 2}                   {ring orientation grid centroid}
    quad_pfet_4       {cue::quad 1 pfet}              {ring orientation grid centroid}
    ring_nfet_unit    {cue::wrap nfet_unit}           {ring grid}
    ring_nfet_split   {cue::wrap nfet_split}          {ring grid}
    ring_nfet_dummy   {cue::wrap nfet_dummy}          {ring grid}
    ring_pfet_unit    {cue::wrap pfet_unit}           {ring grid}
    ring_pfet_split   {cue::wrap pfet_split}          {ring grid}
    ring_pfet_dummy   {cue::wrap pfet_dummy}          {ring grid}
    abba_nfet_4       {cue::abba nfet 4}              {ring grid centroid dummies}
    abba_pfet_8       {cue::abba pfet 8 S}            {ring grid centroid dummies}
    mirror_nfet_4_4   {cue::mirror nfet {4 4}}        {ring grid centroid dummies}
    mirror_pfet_1_2_6 {cue::mirror pfet {1 2 6} S}    {ring grid centroid dummies}
    res_high_4        {cue::resistor res_high_4 4}    {ring grid centroid dummies}
    mim_12            {cue::mim mim_12 {12}}          {ring grid centroid dummies}
    mim_2_2           {cue::mim mim_2_2 {2 2}}        {ring grid centroid dummies}
    mim_8_8           {cue::mim mim_8_8 {8 8}}        {ring grid centroid dummies}
}
