ratings case: the cells file is not there
.include absent_cells.spice
Vcc vcc 0 3.6
Xblock vcc c b 0 block
.end
