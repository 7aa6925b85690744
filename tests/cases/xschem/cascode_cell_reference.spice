* cascode_cell with its connections shorted, as the kit's symbols write the devices
XQ1 mid b gnd gnd npn13G2 Nx=4
XQ2 c bcb mid gnd npn13G2 Nx=4
XC1 bcb gnd cap_cmim w=25.77e-6 l=25.77e-6 m=1
XR1 bcb damp gnd rppd w=10e-6 l=0.5e-6 m=1 b=0
XC2 damp gnd cap_cmim w=25.77e-6 l=25.77e-6 m=1
.end
