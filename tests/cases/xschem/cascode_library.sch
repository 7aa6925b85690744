v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 and Q2 carry a format of their own with le and we, because the kit's symbol
writes Nx only and the model card's defaults are not the PCell's} -260 -140 0 0 0.25 0.25 {}
N 20 30 20 70 {}
N 20 -30 20 -60 {lab=c}
N -20 100 -60 100 {lab=b}
N -40 0 -20 0 {}
N -140 0 -120 0 {lab=bcb}
N -160 0 -140 0 {lab=bcb}
N -140 0 -140 20 {lab=bcb}
N -140 0 -140 -40 {lab=bcb}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
le=0.9e-6
we=0.07e-6
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
le=0.9e-6
we=0.07e-6
format="@spiceprefix@name @pinlist @model Nx=@Nx le=@le we=@we"
}
C {connection.sym} -80 0 0 1 {name=XL1 model=cascode_shared_loop}
C {connection.sym} -140 60 1 0 {name=XL2 model=cascode_decap_loop}
C {connection.sym} -200 0 0 1 {name=XL3 model=cascode_branch_loop}
C {sg13g2_pr/cap_cmim.sym} -140 130 0 0 {name=C1
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 30 0 0 {name=R1
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -240 90 0 0 {name=C2
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X}
C {devices/opin.sym} 20 -60 0 0 {name=p1 lab=c}
C {devices/ipin.sym} -60 100 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -140 -40 0 0 {name=p3 lab=bcb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -140 160 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -240 120 0 0 {name=l5 sig_type=std_logic lab=gnd}
C {devices/iopin.sym} 20 130 0 0 {name=p4 lab=gnd}
