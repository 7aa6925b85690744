ratings hand check: 0.4 V over two rppd laid either way, 2 mA into a diode-connected npn13G2
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.option savecurrents
Vr a 0 0.4
Vcc vcc 0 3.3
Iref vcc b 2m
Xcell a b 0 cell
.subckt cell a b gnd
XR1 a gnd gnd rppd w=2u l=2u b=0
XR2 gnd a gnd rppd w=4u l=2u b=0
XQ1 b b gnd gnd npn13g2 nx=2
.ends cell
.control
op
set filetype=ascii
write op.raw
.endc
.end
