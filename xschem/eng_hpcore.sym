v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_hpcore from build/netlist/eng_hpcore.spice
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
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
L 7 -90 -60 -70 -60 {}
L 7 -90 -40 -70 -40 {}
L 7 70 -10 90 -10 {}
L 7 70 10 90 10 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 0 -70 0 {}
L 7 -90 20 -70 20 {}
L 7 -90 40 -70 40 {}
L 7 -90 60 -70 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=inp dir=in pinnumber=1}
B 5 -92.5 -42.5 -87.5 -37.5 {name=inn dir=in pinnumber=2}
B 5 87.5 -12.5 92.5 -7.5 {name=hpp dir=out pinnumber=3}
B 5 87.5 7.5 92.5 12.5 {name=hpn dir=out pinnumber=4}
B 5 -92.5 -22.5 -87.5 -17.5 {name=hpref dir=in pinnumber=5}
B 5 -92.5 -2.5 -87.5 2.5 {name=hpsel1 dir=in pinnumber=6}
B 5 -92.5 17.5 -87.5 22.5 {name=hpsel0 dir=in pinnumber=7}
B 5 -92.5 37.5 -87.5 42.5 {name=fast dir=in pinnumber=8}
B 5 -92.5 57.5 -87.5 62.5 {name=ibias dir=in pinnumber=9}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=10}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=11}
T {inp} -65 -66 0 0 0.2 0.2 {}
T {inn} -65 -46 0 0 0.2 0.2 {}
T {hpp} 65 -16 0 1 0.2 0.2 {}
T {hpn} 65 4 0 1 0.2 0.2 {}
T {hpref} -65 -26 0 0 0.2 0.2 {}
T {hpsel1} -65 -6 0 0 0.2 0.2 {}
T {hpsel0} -65 14 0 0 0.2 0.2 {}
T {fast} -65 34 0 0 0.2 0.2 {}
T {ibias} -65 54 0 0 0.2 0.2 {}
T {vdd} 3 -77 0 0 0.2 0.2 {}
T {vss} 3 65 0 0 0.2 0.2 {}
T {@symname} -70 -98 0 0 0.25 0.25 {}
T {@name} -70 84 0 0 0.2 0.2 {}
