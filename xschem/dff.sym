v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 10 -30 20 {}
L 4 -30 20 -40 30 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=clk dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} -40 -60 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {d} -35 -25 0 0 0.15 0.15 {}
T {clk} -25 15 0 0 0.15 0.15 {}
T {q} 35 -25 0 1 0.15 0.15 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 28 0 0 0.15 0.15 {}
