v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_dda from build/netlist/eng_dda.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 70 -20 90 -20 {}
L 7 70 0 90 0 {}
L 7 70 20 90 20 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 0 -70 0 {}
L 7 -90 20 -70 20 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 87.5 -22.5 92.5 -17.5 {name=hpp dir=out pinnumber=1}
B 5 87.5 -2.5 92.5 2.5 {name=hpn dir=out pinnumber=2}
B 5 87.5 17.5 92.5 22.5 {name=out dir=out pinnumber=3}
B 5 -92.5 -22.5 -87.5 -17.5 {name=mid dir=in pinnumber=4}
B 5 -92.5 -2.5 -87.5 2.5 {name=gain dir=in pinnumber=5}
B 5 -92.5 17.5 -87.5 22.5 {name=ibias dir=in pinnumber=6}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout pinnumber=7}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout pinnumber=8}
T {hpp} 65 -26 0 1 0.2 0.2 {}
T {hpn} 65 -6 0 1 0.2 0.2 {}
T {out} 65 14 0 1 0.2 0.2 {}
T {mid} -65 -26 0 0 0.2 0.2 {}
T {gain} -65 -6 0 0 0.2 0.2 {}
T {ibias} -65 14 0 0 0.2 0.2 {}
T {vdd} 3 -37 0 0 0.2 0.2 {}
T {vss} 3 25 0 0 0.2 0.2 {}
T {@symname} -70 -58 0 0 0.25 0.25 {}
T {@name} -70 44 0 0 0.2 0.2 {}
