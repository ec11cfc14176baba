.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ
.temp 27
.param vsupply=1.2
