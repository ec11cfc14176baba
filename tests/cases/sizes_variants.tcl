# Each variant edits designs/lna_uwb/sizes.json. "replace OLD NEW" changes
# the first place where OLD stands, which is device m1 for the first group
# below and the named cell's device for the second, and "cut COUNT" keeps
# only the first COUNT characters.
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

    load_inductor   {replace {"model"    : "inductor2",} {"model"    : "inductor3",}}
    load_turns      {replace {"turns"    : 4,} {"turns"    : 0,}}
    load_series     {replace {"minus" : "load_mid",} {"minus" : "load_middle",}}
    buffer_drain    {replace {"model" : "rsil",} {"model" : "rppd",}}
    buffer_port     {replace {"ports"   : ["out","rf_out","vdd_buf","sink_gate","vss"],} {"ports"   : ["out","rf_out","vdd_buf","sink_gate","vss","bulk"],}}
    damped_count    {replace {"count"  : 3,} {"count"  : 2,}}
    decoupling_port {replace {"ports"   : ["supply","vss"],} {"ports"   : ["supply"],}}
    bias_unit       {replace {"l"            : 4.0,} {"l"            : 2.0,}}
    bias_drains     {replace {"d"            : "reference_drain",} {"d"            : "always_drain",}}
    bias_trim_gate  {replace {"g"            : "trim1",} {"g"            : "trim0",}}
}
