v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* eupslew_csa.sym  symbol of the charge-sensitive amplifier
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 0 -100 0 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -40 120 -40 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 40 120 40 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vcm dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=out dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=rst_n dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=pd dir=in}
B 5 117.5 37.5 122.5 42.5 {name=phi_int dir=out}
T {vdd} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 100 0 0 0.2 0.2 {hcenter=true}
T {iref} -95 -7 0 0 0.2 0.2 {}
T {vcm} -95 -47 0 0 0.2 0.2 {}
T {in} -95 -87 0 0 0.2 0.2 {}
T {out} 95 -47 0 1 0.2 0.2 {}
T {clk} -95 33 0 0 0.2 0.2 {}
T {rst_n} -95 73 0 0 0.2 0.2 {}
T {pd} -95 93 0 0 0.2 0.2 {}
T {phi_int} 95 33 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -145 0 0 0.2 0.2 {}
