.subckt cascode c b bcb gnd
XQ1 mid b gnd gnd npn13G2 Nx=4 le=0.9e-6 we=0.07e-6
XQ2 c bcb mid gnd npn13G2 Nx=4 le=0.9e-6 we=0.07e-6
XR1 bcb damp gnd rppd w=10e-6 l=0.5e-6 b=0
XC2 damp gnd cap_cmim w=25.77e-6 l=25.77e-6
.ends cascode
