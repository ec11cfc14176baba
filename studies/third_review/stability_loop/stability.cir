stability loop study of lna_uwb
.include corner.inc
.include package.spice
.include ../../../models/inductor2.lib
.include cells.spice
.include bench.inc
.end
