.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 85
.param vsupply=1.14
