* cells of the ratings cases
.subckt block vcc c b gnd
XR1 vcc c gnd rppd w=21u l=10u b=0
XR2 vcc n2 gnd rppd
+ w=2e-6 l=2e-6 b=0
XQ1 c b gnd gnd npn13g2 nx=4
XQ2 n2 b gnd gnd npn13G2 Nx = 1 le=0.9e-6 we=0.07e-6 ; the schematic's spelling
.ends block
