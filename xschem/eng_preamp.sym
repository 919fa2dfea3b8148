v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_preamp from build/netlist/eng_preamp.spice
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
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -90 -30 -70 -30 {}
L 7 -90 -10 -70 -10 {}
L 7 70 -10 90 -10 {}
L 7 70 10 90 10 {}
L 7 -90 10 -70 10 {}
L 7 -90 30 -70 30 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=inp dir=in pinnumber=1}
B 5 -92.5 -12.5 -87.5 -7.5 {name=inn dir=in pinnumber=2}
B 5 87.5 -12.5 92.5 -7.5 {name=outp dir=out pinnumber=3}
B 5 87.5 7.5 92.5 12.5 {name=outn dir=out pinnumber=4}
B 5 -92.5 7.5 -87.5 12.5 {name=cmref dir=in pinnumber=5}
B 5 -92.5 27.5 -87.5 32.5 {name=bias dir=in pinnumber=6}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout pinnumber=7}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout pinnumber=8}
T {inp} -65 -36 0 0 0.2 0.2 {}
T {inn} -65 -16 0 0 0.2 0.2 {}
T {outp} 65 -16 0 1 0.2 0.2 {}
T {outn} 65 4 0 1 0.2 0.2 {}
T {cmref} -65 4 0 0 0.2 0.2 {}
T {bias} -65 24 0 0 0.2 0.2 {}
T {vdd} 3 -47 0 0 0.2 0.2 {}
T {vss} 3 35 0 0 0.2 0.2 {}
T {@symname} -70 -68 0 0 0.25 0.25 {}
T {@name} -70 54 0 0 0.2 0.2 {}
