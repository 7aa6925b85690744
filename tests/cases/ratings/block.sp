ratings case: two rppd and two npn13G2 in a cell, one npn13G2 of the bench
.include block_cells.spice
.lib cornerHBT.lib hbt_typ
.option savecurrents
Vcc vcc 0 3.6
Iref vcc b 10m
XQbench b b 0 0 npn13G2 Nx=1
Xblock vcc c b 0 block
.control
op
set filetype=ascii
write op.raw
.endc
.end
