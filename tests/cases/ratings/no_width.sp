ratings case: an rppd without w, which the kit would draw 0.5 um wide
Vcc vcc 0 3.6
Xblock vcc c b 0 block
.subckt block vcc c b gnd
XR1 vcc c gnd rppd l=10u b=0
XR2 vcc n2 gnd rppd w=2u l=2u b=0
XQ1 c b gnd gnd npn13g2 nx=4
XQ2 n2 b gnd gnd npn13g2 nx=1
.ends block
.end
