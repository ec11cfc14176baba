# Each variant edits designs/lna_uwb/sizes.json. "replace OLD NEW" changes
# the first place where OLD stands, which is device m1 for every OLD below,
# and "cut COUNT" keeps only the first COUNT characters.
set sizes_variants {
    garbled         {cut 200}
    no_cells        {replace {"cells" :} {"cell" :}}
    no_finger_width {replace {"finger_width" : 4.25,} {}}
    text_width      {replace {"w"            : 399.5,} {"w"            : "399.5u",}}
    wide_finger     {replace {"w"            : 399.5,} {"w"            : 474.7,} replace {"finger_width" : 4.25,} {"finger_width" : 5.05,}}
    finger_sum      {replace {"ng"           : 94,} {"ng"           : 95,}}
    other_model     {replace {"model"        : "sg13_lv_nmos",} {"model"        : "sg13_lv_pmos",}}
}
