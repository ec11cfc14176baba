# Sizing cases for the tracking test, as edits of designs/lna_uwb/spec.tcl
# in the form of spec_variants.tcl. Each sized case is simulated at every
# corner, and each case that cannot be matched must stop.
set tracking_cases {
    default      {}
    low_band     {set band_low 2.0e9 set band_high 3.2e9}
    high_band    {set band_low 4.5e9 set band_high 6.0e9}
    source_75    {set source_resistance 75}
    tight_budget {set core_current 6e-3}
}

set unmatched_cases {
    wide_band    {set band_low 2.0e9 set band_high 6.0e9}
    source_25    {set source_resistance 25}
}
