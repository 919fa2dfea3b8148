v {xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_bias from build/netlist/eng_bias.spice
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
L 7 70 -60 90 -60 {}
L 7 70 -40 90 -40 {}
L 7 70 -20 90 -20 {}
L 7 70 0 90 0 {}
L 7 70 20 90 20 {}
L 7 70 40 90 40 {}
L 7 70 60 90 60 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 87.5 -62.5 92.5 -57.5 {name=ref dir=out pinnumber=1}
B 5 87.5 -42.5 92.5 -37.5 {name=cmref dir=out pinnumber=2}
B 5 87.5 -22.5 92.5 -17.5 {name=mid dir=out pinnumber=3}
B 5 87.5 -2.5 92.5 2.5 {name=hpref dir=out pinnumber=4}
B 5 87.5 17.5 92.5 22.5 {name=pre_bias dir=out pinnumber=5}
B 5 87.5 37.5 92.5 42.5 {name=hp_bias dir=out pinnumber=6}
B 5 87.5 57.5 92.5 62.5 {name=dda_bias dir=out pinnumber=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout pinnumber=9}
T {ref} 65 -66 0 1 0.2 0.2 {}
T {cmref} 65 -46 0 1 0.2 0.2 {}
T {mid} 65 -26 0 1 0.2 0.2 {}
T {hpref} 65 -6 0 1 0.2 0.2 {}
T {pre_bias} 65 14 0 1 0.2 0.2 {}
T {hp_bias} 65 34 0 1 0.2 0.2 {}
T {dda_bias} 65 54 0 1 0.2 0.2 {}
T {vdd} 3 -77 0 0 0.2 0.2 {}
T {vss} 3 65 0 0 0.2 0.2 {}
T {@symname} -70 -98 0 0 0.25 0.25 {}
T {@name} -70 84 0 0 0.2 0.2 {}
