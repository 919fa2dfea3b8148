v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_frontend from build/netlist/eng_frontend.spice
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
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
L 7 -90 -50 -70 -50 {}
L 7 -90 -30 -70 -30 {}
L 7 70 -20 90 -20 {}
L 7 70 0 90 0 {}
L 7 70 20 90 20 {}
L 7 -90 -10 -70 -10 {}
L 7 -90 10 -70 10 {}
L 7 -90 30 -70 30 {}
L 7 -90 50 -70 50 {}
L 7 0 -90 0 -70 {}
L 7 0 70 0 90 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=inp dir=in pinnumber=1}
B 5 -92.5 -32.5 -87.5 -27.5 {name=inn dir=in pinnumber=2}
B 5 87.5 -22.5 92.5 -17.5 {name=ref dir=out pinnumber=3}
B 5 87.5 -2.5 92.5 2.5 {name=out dir=out pinnumber=4}
B 5 87.5 17.5 92.5 22.5 {name=mid dir=out pinnumber=5}
B 5 -92.5 -12.5 -87.5 -7.5 {name=gain dir=in pinnumber=6}
B 5 -92.5 7.5 -87.5 12.5 {name=hpsel1 dir=in pinnumber=7}
B 5 -92.5 27.5 -87.5 32.5 {name=hpsel0 dir=in pinnumber=8}
B 5 -92.5 47.5 -87.5 52.5 {name=fast dir=in pinnumber=9}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout pinnumber=10}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout pinnumber=11}
T {inp} -65 -56 0 0 0.2 0.2 {}
T {inn} -65 -36 0 0 0.2 0.2 {}
T {ref} 65 -26 0 1 0.2 0.2 {}
T {out} 65 -6 0 1 0.2 0.2 {}
T {mid} 65 14 0 1 0.2 0.2 {}
T {gain} -65 -16 0 0 0.2 0.2 {}
T {hpsel1} -65 4 0 0 0.2 0.2 {}
T {hpsel0} -65 24 0 0 0.2 0.2 {}
T {fast} -65 44 0 0 0.2 0.2 {}
T {vdd} 3 -67 0 0 0.2 0.2 {}
T {vss} 3 55 0 0 0.2 0.2 {}
T {@symname} -70 -88 0 0 0.25 0.25 {}
T {@name} -70 74 0 0 0.2 0.2 {}
