v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @model"
template="name=XL1 model=connection_decap lvs_ignore=short"
lvs_ignore=short
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
A 4 -20 0 10 0 180 {}
A 4 0 0 10 0 180 {}
A 4 20 0 10 0 180 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=p1 dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=p2 dir=inout}
T {@name} -25 -25 0 0 0.2 0.2 {}
T {@model} -25 15 0 0 0.2 0.2 {}
