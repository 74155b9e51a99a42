# cell name, the call that draws it, and the own checks that judge it
set catalogue {
    quad_nfet_4       {cue::quad 1}                   {ring orientation grid centroid units}
    quad_nfet_8       {cue::quad 2}                   {ring orientation grid centroid units}
    quad_pfet_4       {cue::quad 1 pfet}              {ring orientation grid centroid units}
    ring_nfet_unit    {cue::wrap nfet_unit}           {ring grid}
    ring_nfet_split   {cue::wrap nfet_split}          {ring grid}
    ring_nfet_dummy   {cue::wrap nfet_dummy}          {ring grid}
    ring_pfet_unit    {cue::wrap pfet_unit}           {ring grid}
    ring_pfet_split   {cue::wrap pfet_split}          {ring grid}
    ring_pfet_dummy   {cue::wrap pfet_dummy}          {ring grid}
    abba_nfet_4       {cue::abba nfet 4}              {ring orientation grid centroid dummies units}
    abba_pfet_8       {cue::abba pfet 8 S}            {ring orientation grid centroid dummies units}
    mirror_nfet_4_4   {cue::mirror nfet {4 4}}        {ring orientation grid centroid dummies units}
    mirror_pfet_1_2_6 {cue::mirror pfet {1 2 6} S}    {ring orientation grid centroid dummies units}
    res_high_4        {cue::resistor res_high_4 4}    {ring orientation grid centroid dummies units}
    mim_12            {cue::mim mim_12 {12}}          {ring grid centroid dummies units}
    mim_2_2           {cue::mim mim_2_2 {2 2}}        {ring grid centroid dummies units}
    mim_8_8           {cue::mim mim_8_8 {8 8}}        {ring grid centroid dummies units}

    abba_pfet_4            {cue::abba pfet 4 S}                               {ring orientation grid centroid dummies units}
    array_nfet_12          {cue::array nfet 12 VSS -rows 2}                   {ring orientation grid centroid dummies units}
    mirror_pfet_20_60      {cue::mirror pfet {20 60} VDD -rows 2}             {ring orientation grid centroid dummies units}
    mirror_pfet_10_10_2_1  {cue::mirror pfet {10 10 2 1}}                     {ring orientation grid centroid dummies units}
    mirror_nfet_long_1_4   {cue::mirror nfet_long {1 4} VSS -sources split}   {ring orientation grid centroid dummies units}
    abba_nfet_half_2       {cue::abba nfet_half 2}                            {ring orientation grid centroid dummies units}
    mirror_pfet_12_12      {cue::mirror pfet {12 12} VDD -rows 2}             {ring orientation grid centroid dummies units}
    mirror_pfet_10_10_2_10 {cue::mirror pfet {10 10 2 10}}                    {ring orientation grid centroid dummies units}
    mirror_nfet_2_5        {cue::mirror nfet {2 5}}                           {ring orientation grid centroid dummies units}
    mim_4                  {cue::mim mim_4 {4}}                               {ring grid centroid dummies units}
    res_high_8             {cue::resistor res_high_8 8}                       {ring orientation grid centroid dummies units}
    res_high_20            {cue::resistor res_high_20 20}                     {ring orientation grid centroid dummies units}
    ring_nfet_half_unit    {cue::wrap nfet_half_unit}                         {ring grid}
    ring_nfet_half_dummy   {cue::wrap nfet_half_dummy}                        {ring grid}
    ring_nfet_long_unit    {cue::wrap nfet_long_unit}                         {ring grid}
    ring_nfet_long_dummy   {cue::wrap nfet_long_dummy}                        {ring grid}
    ring_pfet_narrow       {cue::wrap pfet_narrow}                            {ring grid}
}
