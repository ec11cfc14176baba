# Each variant edits designs/lna_uwb/sizes.json. "replace OLD NEW" changes
# the first place where OLD stands, which is device m1 for every OLD below,
# and "cut COUNT" keeps only the first COUNT characters.
set sizes_variants {
    garbled         {cut 200}
    no_cells        {replace {"cells" :} {"cell" :}}
    no_finger_width {replace {"finger_width" : 4.25,} {}}
    text_width      {replace {"w"            : 391.0,} {"w"            : "391.0u",}}
    wide_finger     {replace {"w"            : 391.0,} {"w"            : 464.6,} replace {"finger_width" : 4.25,} {"finger_width" : 5.05,}}
    finger_sum      {replace {"ng"           : 92,} {"ng"           : 93,}}
    segments_sum    {replace {"segments"     : [20,52,20],} {"segments"     : [20,54,20],}}
    segments_count  {replace {"segments"     : [20,52,20],} {"segments"     : [40,52],}}
    segments_odd    {replace {"segments"     : [20,52,20],} {"segments"     : [21,51,20],}}
    no_segments     {replace {"segments"     : [20,52,20],} {}}
    other_model     {replace {"model"        : "sg13_lv_nmos",} {"model"        : "sg13_lv_pmos",}}
}
