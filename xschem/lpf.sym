v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vctrl dir=inout}
L 4 -120 0 -100 0 {}
T {vctrl} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=gnd dir=inout}
L 4 -120 20 -100 20 {}
T {gnd} -95 14 0 0 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
