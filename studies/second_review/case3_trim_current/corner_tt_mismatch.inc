.lib cornerMOSlv.lib mos_tt_mismatch
