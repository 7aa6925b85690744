v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 0 -40 0 {lab=a}
N 40 0 80 0 {}
C {microstrip.sym} 0 0 0 0 {name=XT1 model=tl_w4_l300}
C {devices/res.sym} -80 30 0 0 {name=R1 value=50 footprint=1206 device=resistor m=1}
C {devices/res.sym} 80 30 0 0 {name=R2 value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/gnd.sym} -80 60 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 80 60 0 0 {name=l4 lab=GND}
