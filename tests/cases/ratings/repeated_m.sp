ratings case: an npn13G2 multiplied with m instead of repeated
Vcc vcc 0 3.6
Xblock vcc c b 0 block
.subckt block vcc c b gnd
XR1 vcc c gnd rppd w=21u l=10u b=0
XR2 vcc n2 gnd rppd w=2u l=2u b=0
XQ1 c b gnd gnd npn13g2 nx=2 m=2
XQ2 n2 b gnd gnd npn13g2 nx=1
.ends block
.end
