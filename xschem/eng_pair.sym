v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_pair from build/netlist/eng_pair.spice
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
L 7 -90 -10 -70 -10 {}
L 7 -90 10 -70 10 {}
L 7 70 -20 90 -20 {}
L 7 70 0 90 0 {}
L 7 70 20 90 20 {}
L 7 0 -60 0 -40 {}
L 7 0 40 0 60 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=inp dir=in pinnumber=1}
B 5 -92.5 7.5 -87.5 12.5 {name=inn dir=in pinnumber=2}
B 5 87.5 -22.5 92.5 -17.5 {name=dp dir=out pinnumber=3}
B 5 87.5 -2.5 92.5 2.5 {name=dn dir=out pinnumber=4}
B 5 87.5 17.5 92.5 22.5 {name=tail dir=out pinnumber=5}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout pinnumber=6}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout pinnumber=7}
T {inp} -65 -16 0 0 0.2 0.2 {}
T {inn} -65 4 0 0 0.2 0.2 {}
T {dp} 65 -26 0 1 0.2 0.2 {}
T {dn} 65 -6 0 1 0.2 0.2 {}
T {tail} 65 14 0 1 0.2 0.2 {}
T {vdd} 3 -37 0 0 0.2 0.2 {}
T {vss} 3 25 0 0 0.2 0.2 {}
T {@symname} -70 -58 0 0 0.25 0.25 {}
T {@name} -70 44 0 0 0.2 0.2 {}
