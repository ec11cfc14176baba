# Each variant edits designs/lna_uwb/spec.tcl. "set NAME VALUE" gives an
# entry a new value, "drop NAME" removes it and "append LINE" adds a line.
set variants {
    garbled               {append "spec band_high \{5e9"}
    unknown_command       {append "exec ls"}
    text_value            {set band_low three}
    empty_value           {set supply {""}}
    missing_entry         {drop m2_width}
    missing_two           {drop band_low drop supply}
    unknown_entry         {append "designer m9_width 1e-6"}
    given_twice           {append "designer m1_finger_width 4.25e-6"}
    zero_width            {set m2_width 0}
    negative_current      {set core_current -8e-3}
    band_inverted         {set band_low 5.0e9 set band_high 3.1e9}
    fingers_not_whole     {set m2_width 241e-6}
    finger_too_wide       {set m1_finger_width 5.005e-6}
    finger_at_limit       {set m1_finger_width 5e-6}
    finger_too_narrow     {set m1_finger_width 0.145e-6}
    finger_narrow_limit   {set m1_finger_width 0.15e-6}
    off_grid              {set m1_finger_width 4.252e-6}
    replica_zero          {set replica_fingers 0}
    replica_one           {set replica_fingers 1}
    replica_three         {set replica_fingers 3}
    replica_fraction      {set replica_fingers 1.5}
    resistor_too_narrow   {set feedback_resistor_width 0.495e-6}
    resistor_at_limit     {set feedback_resistor_width 0.5e-6}
    bends_negative        {set feedback_resistor_bends -1}
    bends_too_many        {set feedback_resistor_bends 101}
    bends_at_limit        {set feedback_resistor_bends 100}
    capacitor_too_large   {set feedback_capacitor_width 75.005e-6 set feedback_capacitor_length 75e-6}
    capacitor_at_limit    {set feedback_capacitor_width 75e-6 set feedback_capacitor_length 75e-6}
    capacitor_too_small   {set feedback_capacitor_length 1.135e-6}
    capacitor_too_narrow  {set feedback_capacitor_width 1.135e-6}
    capacitor_area_small  {set feedback_capacitor_width 1.14e-6 set feedback_capacitor_length 1.14e-6}
    capacitor_side_limit  {set feedback_capacitor_width 1.14e-6 set feedback_capacitor_length 1.145e-6}
    dc_block_too_large    {set dc_block_capacitance 8.45e-12}
    dc_block_at_limit     {set dc_block_capacitance 8.4495e-12}
    downbonds_fraction    {set src_downbond_count 2.5}
    load_too_narrow       {set load_resistor_width 0.495e-6}
    buffer_too_much       {set buffer_current 4.01e-3}
    buffer_at_limit       {set buffer_current 4e-3}
    gain_garbled          {set gain_target 12.5dB}
    decoupling_zero       {set decoupling_capacitance 0}
    inductor_too_small    {set load_inductor_diameter 40e-6}
    m3_off_grid           {set m3_width 120.002e-6}
    band_moved            {set band_low 2.4e9 set band_high 4.2e9}
}
